# ----------------------------------------------------------------------------
# test_measure_noise.py    noise figures on known spectra and contributions
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import noise, wrdata

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
FREQUENCY = np.logspace(1, 7, 121)
WHITE = 50e-9


# ----------------------------------------------------------------------------
# Spectra and contributions
# ----------------------------------------------------------------------------

def spectrum(density, frequency=FREQUENCY):
    return {"frequency": frequency, "onoise_spectrum": np.broadcast_to(density, frequency.shape)}


def white_rms(density, low=10.0, high=10e6):
    return density * math.sqrt(high - low)


def sources(network, other, total=None):
    """Integrated-plot print of ngspice, with one network unit and one MOS."""
    if total is None:
        total = math.sqrt(network ** 2 + other ** 2)
    body = network * math.sqrt(0.98)
    ends = network * math.sqrt(0.01)
    flicker = other * math.sqrt(0.5)
    lines = [
        "inoise_total = 1.0e-03",
        "inoise_total_n.xdutl.xnet.x0.nr1 = 6.8e-05",
        f"onoise_total = {total:.10e}",
        # the OSDI devices' own entries do not match their generators
        f"onoise_total_n.xdutl.xnet.x0.nr1 = {5 * network:.10e}",
        "onoise_total_n.xdutl.xnet.x0.nr1_body 1/f noise = 0.0000000000e+00",
        f"onoise_total_n.xdutl.xnet.x0.nr1_body thermal noise = {body:.10e}",
        "onoise_total_n.xdutl.xnet.x0.nr1_end 1 parasitic shot noise = 0.0000000000e+00",
        f"onoise_total_n.xdutl.xnet.x0.nr1_end 1 resistance thermal noise = {ends:.10e}",
        f"onoise_total_n.xdutl.xnet.x0.nr1_end 2 resistance thermal noise = {ends:.10e}",
        "onoise_total_n.xdutl.xnet.x5.nr1 = 0.0000000000e+00",
        "onoise_total_n.xdutl.xnet.x5.nr1_body thermal noise = 0.0000000000e+00",
        f"onoise_total_n.xdutl.xamp.xgain.x0.nsg13_lv_pmos = {9 * other:.10e}",
        # this MOS model names two generators alike
        f"onoise_total_n.xdutl.xamp.xgain.x0.nsg13_lv_pmos_flicker = {flicker:.10e}",
        f"onoise_total_n.xdutl.xamp.xgain.x0.nsg13_lv_pmos_flicker = {flicker:.10e}",
        "onoise_total_r.xdutl.xnet.rfloat0 = 1.0e-13",
        "onoise_total_r.xdutl.xnet.rfloat0_thermal = 1.0e-13",
    ]
    return "\n".join(lines) + "\n"


def entries(tmp_path, text):
    (tmp_path / "sources.txt").write_text(text)
    return noise.read_sources(tmp_path / "sources.txt")


def write_copy(folder, copy, density, network, other, frequency=FREQUENCY, total=None):
    data = spectrum(density, frequency)
    wrdata.write(folder / f"noise_{copy}.txt", data)
    if total is None:
        total = math.sqrt(noise.integrated_power(data["frequency"], data["onoise_spectrum"],
                                                 *noise.BAND_HZ))
    scale = total / math.hypot(network, other)
    (folder / f"noise_{copy}_sources.txt").write_text(
        sources(network * scale, other * scale, total))


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def test_white_noise_over_the_band():
    power = noise.integrated_power(FREQUENCY, np.full(121, WHITE), 10.0, 10e6)
    assert math.sqrt(power) == pytest.approx(white_rms(WHITE), rel=1e-9, abs=0)


def test_band_edges_between_points():
    power = noise.integrated_power(FREQUENCY, np.full(121, WHITE), 15.0, 3.3e6)
    assert math.sqrt(power) == pytest.approx(white_rms(WHITE, 15.0, 3.3e6), rel=1e-9, abs=0)


def test_flicker_noise_over_the_band():
    # density squared A/f integrates to A ln(high/low)
    constant = 1e-12
    density = np.sqrt(constant / FREQUENCY)
    power = noise.integrated_power(FREQUENCY, density, 10.0, 10e6)
    assert power == pytest.approx(constant * math.log(1e6), rel=1e-9, abs=0)


def test_spot_density_log_log():
    density = 1e-6 / np.sqrt(FREQUENCY)
    for spot in (1e3, 2.5e4, 1e6):
        assert noise.density_at(FREQUENCY, density, spot) == pytest.approx(
            1e-6 / math.sqrt(spot), rel=1e-9, abs=0)


def test_sensed_figures_are_twice_the_output(tmp_path):
    total = white_rms(WHITE)
    result = noise.copy_figures(spectrum(WHITE),
                                entries(tmp_path, sources(0.6 * total, 0.8 * total)))
    assert result["noise_rms_uv"] == pytest.approx(2 * total * 1e6, rel=1e-9)
    assert result["noise_1k_nv"] == pytest.approx(2 * WHITE * 1e9, rel=1e-9)
    assert result["noise_1meg_nv"] == pytest.approx(100.0, rel=1e-9)
    assert result["noise_rms_uv"] != pytest.approx(total * 1e6, rel=0.1)
    assert result["noise_rms_uv"] != pytest.approx(4 * total * 1e6, rel=0.1)
    assert result["network_noise_share_pct"] == pytest.approx(36.0, rel=1e-6)


def test_swapped_frequency_order_raises():
    with pytest.raises(wrdata.DataError, match="rising"):
        noise.integrated_power(FREQUENCY[::-1], np.full(121, WHITE), 10.0, 10e6)
    with pytest.raises(wrdata.DataError, match="rising"):
        noise.density_at(FREQUENCY[::-1], np.full(121, WHITE), 1e3)


def test_swapped_band_raises():
    with pytest.raises(wrdata.DataError, match="low to high"):
        noise.integrated_power(FREQUENCY, np.full(121, WHITE), 10e6, 10.0)


@pytest.mark.parametrize("low, high", [(1.0, 10e6), (10.0, 20e6)])
def test_band_outside_sweep_raises(low, high):
    with pytest.raises(wrdata.DataError, match="outside the sweep"):
        noise.integrated_power(FREQUENCY, np.full(121, WHITE), low, high)


def test_zero_density_raises():
    density = np.full(121, WHITE)
    density[40] = 0.0
    with pytest.raises(wrdata.DataError, match="positive"):
        noise.integrated_power(FREQUENCY, density, 10.0, 10e6)


# ----------------------------------------------------------------------------
# Contributions
# ----------------------------------------------------------------------------

def test_network_share_from_generators(tmp_path):
    total, share, units = noise.network_share(entries(tmp_path, sources(3e-5, 4e-5)))
    assert total == pytest.approx(5e-5, rel=1e-9, abs=0)
    assert share == pytest.approx(0.36, rel=1e-6)
    assert units == 1


def test_generators_go_to_the_longest_device_name():
    parts = [("onoise_total", 5.0),
             ("onoise_total_r.xdutl.xnet.rx", 3.0), ("onoise_total_r.xdutl.xnet.rx_thermal", 3.0),
             ("onoise_total_r.xdutl.xnet.rx_2", 4.0), ("onoise_total_r.xdutl.xnet.rx_2_thermal", 4.0)]
    total, generators = noise.contributions(parts)
    assert total == 5.0
    assert generators == [("r.xdutl.xnet.rx", 9.0), ("r.xdutl.xnet.rx_2", 16.0)]


def test_network_share_without_pattern_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "NETWORK", re.compile(r"^n\..*\.xnetwork\."))
    with pytest.raises(wrdata.DataError, match="no network device"):
        noise.network_share(entries(tmp_path, sources(3e-5, 4e-5)))


def test_silent_network_raises(tmp_path):
    with pytest.raises(wrdata.DataError, match="make no noise"):
        noise.network_share(entries(tmp_path, sources(0.0, 4e-5)))


def test_contributions_not_adding_up_raise(tmp_path):
    with pytest.raises(wrdata.DataError, match="add up"):
        noise.network_share(entries(tmp_path, sources(3e-5, 4e-5, total=1e-4)))


@pytest.mark.parametrize("kind, edit, reason", [
    ("no total", lambda text: text.replace("onoise_total = ", "onoise_sum = "), "0 times"),
    ("total twice", lambda text: text + "onoise_total = 1e-5\n", "2 times"),
    ("totals only", lambda text: "onoise_total = 1e-5\n", "no per-device"),
])
def test_incomplete_contributions_raise(tmp_path, kind, edit, reason):
    with pytest.raises(wrdata.DataError, match=reason):
        noise.network_share(entries(tmp_path, edit(sources(3e-5, 4e-5))))


@pytest.mark.parametrize("kind, text, reason", [
    ("empty", "", "empty"),
    ("no equals", "onoise_total 1e-5\n", "not 'name = value'"),
    ("no name", " = 1e-5\n", "not 'name = value'"),
    ("word", "onoise_total = high\n", "non-number"),
    ("nan", "onoise_total = nan\n", "NaN or inf"),
    ("table", "Index   frequency       onoise_spectrum\n", "not 'name = value'"),
])
def test_garbled_sources_raise(tmp_path, kind, text, reason):
    with pytest.raises(wrdata.DataError, match=reason):
        entries(tmp_path, text)


# ----------------------------------------------------------------------------
# Both copies
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("noisier", ["low", "high"])
def test_worst_copy_either_way(tmp_path, noisier):
    quieter = "high" if noisier == "low" else "low"
    write_copy(tmp_path, noisier, 2 * WHITE, 1.0, 3.0)
    write_copy(tmp_path, quieter, WHITE, 3.0, 1.0)
    result = dict(noise.measure(tmp_path))
    assert result["noise_rms_uv"] == pytest.approx(4 * white_rms(WHITE) * 1e6, rel=1e-6)
    assert result["noise_100k_nv"] == pytest.approx(4 * WHITE * 1e9, rel=1e-6)
    assert result["network_noise_share_pct"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("peaked", ["low", "high"])
def test_worst_spot_taken_per_frequency(tmp_path, peaked):
    # one copy is noisier at 1 kHz, the other at 1 MHz
    flicker = WHITE * np.sqrt(1 + 1e4 / FREQUENCY)
    rising = WHITE * np.sqrt(1 + FREQUENCY / 1e5)
    other = "high" if peaked == "low" else "low"
    write_copy(tmp_path, peaked, flicker, 1.0, 1.0)
    write_copy(tmp_path, other, rising, 1.0, 1.0)
    result = dict(noise.measure(tmp_path))
    assert result["noise_1k_nv"] == pytest.approx(2e9 * WHITE * math.sqrt(11), rel=1e-6)
    assert result["noise_1meg_nv"] == pytest.approx(2e9 * WHITE * math.sqrt(11), rel=1e-6)
    assert result["noise_10k_nv"] == pytest.approx(2e9 * WHITE * math.sqrt(2), rel=1e-6)


def test_spectrum_not_matching_total_raises(tmp_path):
    write_copy(tmp_path, "low", WHITE, 1.0, 1.0)
    write_copy(tmp_path, "high", WHITE, 1.0, 1.0, total=2 * white_rms(WHITE))
    with pytest.raises(wrdata.DataError, match="copy high: integral"):
        noise.measure(tmp_path)


def test_sweep_short_of_the_band_raises(tmp_path):
    write_copy(tmp_path, "low", WHITE, 1.0, 1.0)
    short = np.logspace(2, 7, 101)
    write_copy(tmp_path, "high", WHITE, 1.0, 1.0, frequency=short, total=1e-4)
    with pytest.raises(wrdata.DataError, match="outside the sweep"):
        noise.measure(tmp_path)


def test_missing_copy_raises(tmp_path):
    write_copy(tmp_path, "low", WHITE, 1.0, 1.0)
    with pytest.raises(wrdata.DataError, match="noise_high.txt"):
        noise.measure(tmp_path)


def test_missing_sources_raise(tmp_path):
    write_copy(tmp_path, "low", WHITE, 1.0, 1.0)
    write_copy(tmp_path, "high", WHITE, 1.0, 1.0)
    (tmp_path / "noise_high_sources.txt").unlink()
    with pytest.raises(wrdata.DataError, match="noise_high_sources.txt"):
        noise.measure(tmp_path)


def test_cli_prints_figures(tmp_path, capsys):
    write_copy(tmp_path, "low", WHITE, 1.0, 1.0)
    write_copy(tmp_path, "high", WHITE, 1.0, 1.0)
    assert noise.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["noise_1k_nv", "noise_10k_nv", "noise_100k_nv", "noise_1meg_nv",
                             "noise_rms_uv", "network_noise_share_pct", "network_units",
                             "band_low_hz", "band_high_mhz"]
    assert float(printed["network_noise_share_pct"]) == pytest.approx(50.0, rel=1e-5)


def test_cli_prints_nothing_on_failure(tmp_path, capsys):
    write_copy(tmp_path, "low", WHITE, 1.0, 1.0)
    assert noise.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "noise_high.txt" in captured.err


# ----------------------------------------------------------------------------
# The bench's control block on ideal difference amplifiers
# ----------------------------------------------------------------------------
# Each copy is an ideal VCVS with ngspice resistors in Xnet and one more
# resistor, outside the network, in series with the + input. The output
# noise power is 4kT[(R1||R2)(1 + R4/R3)^2 + R4^2/R3 + R4] from the network
# and 4kT Rextra (1 + R4/R3)^2 from the extra resistor.

def ideal_copy(scale, extra):
    r1, r2 = 100e3 * scale, 50e3 * scale
    network = (r1 * r2 / (r1 + r2)) * 2.25 + r2 * r2 / r1 + r2
    return network, extra * 2.25


def bench_deck(control):
    lines = ["* noise bench control block on ideal difference amplifiers",
             ".subckt network sp sn vr out inp inn scale=1",
             "R1 sp inp {100k*scale}", "R2 inp vr {50k*scale}",
             "R3 sn inn {100k*scale}", "R4 inn out {50k*scale}",
             ".ends network",
             ".subckt diffamp sp sn vr out scale=1 extra=1",
             "Xnet sp sn vr out inp inn network scale={scale}",
             "Rextra inp plus {extra}",
             "Eamp out 0 plus inn 1e6",
             ".ends diffamp"]
    for copy, scale, extra in (("l", 1, 50e3), ("h", 2, 200e3)):
        lines += [f"Vsp{copy} sp{copy} 0 dc 0.5 ac 1",
                  f"Xdut{copy} sp{copy} 0 0 out{copy} diffamp scale={scale} extra={extra}"]
    lines += ["Itst 0 unit dc 0 ac 1", "Runit unit 0 25k",
              "Bkelvin kelvin 0 v=temper+273.15",
              "Viref iref 0 0", "Riref iref 0 1k",
              control, ".end", ""]
    return "\n".join(lines)


def test_bench_control_block(tmp_path, monkeypatch):
    text = (ROOT / "benches" / "noise.sp").read_text()
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert control, "noise.sp has no control block"
    (tmp_path / "noise.sp").write_text(bench_deck(control.group(0)))
    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert float(printed["unit_kohm"]) == pytest.approx(25.0, rel=1e-5)
    assert float(printed["thermal_ratio"]) == pytest.approx(1.0, abs=1e-5)

    # plain resistors stand for the kit's units here
    monkeypatch.setattr(noise, "NETWORK", re.compile(r"^r\..*\.xnet\."))
    result = dict(noise.measure(tmp_path))
    network, extra = ideal_copy(2, 200e3)
    density = math.sqrt(4 * BOLTZMANN * KELVIN * (network + extra))
    assert result["noise_1k_nv"] == pytest.approx(2e9 * density, rel=1e-4)
    assert result["noise_rms_uv"] == pytest.approx(2e6 * white_rms(density), rel=1e-4)
    low_network, low_extra = ideal_copy(1, 50e3)
    share = min(network / (network + extra), low_network / (low_network + low_extra))
    assert result["network_noise_share_pct"] == pytest.approx(100 * share, rel=1e-4)
    assert result["network_units"] == 4
