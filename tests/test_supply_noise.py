# ----------------------------------------------------------------------------
# test_supply_noise.py    supply disturbance and error statistics
# ----------------------------------------------------------------------------

import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from model import fit, supply_noise
from model.supply_noise import SupplyNoiseError

SAMPLE_TIME = 20e-9
COUNT       = 20000
BAND        = (1e3, 10e6)
LEVEL       = 10e-3


@pytest.fixture(scope="module")
def record():
    return supply_noise.disturbance(7, COUNT, SAMPLE_TIME, BAND, LEVEL)


# ----------------------------------------------------------------------------
# Disturbance
# ----------------------------------------------------------------------------

def test_disturbance_has_the_stated_level_and_band(record):
    level, share = supply_noise.check_disturbance(record, SAMPLE_TIME, BAND, LEVEL)
    assert abs(level - LEVEL) <= 0.01 * LEVEL
    assert share >= 0.999
    assert abs(np.mean(record)) < 1e-6 * LEVEL


def test_twice_the_level_fails(record):
    with pytest.raises(SupplyNoiseError, match="RMS"):
        supply_noise.check_disturbance(2 * record, SAMPLE_TIME, BAND, LEVEL)
    with pytest.raises(SupplyNoiseError, match="RMS"):
        supply_noise.check_disturbance(record / 2, SAMPLE_TIME, BAND, LEVEL)


def test_power_outside_the_band_fails(record):
    time = SAMPLE_TIME * np.arange(COUNT)
    tone = math.sqrt(2) * LEVEL * np.sin(2 * math.pi * 20e6 * time)
    mixed = (record + tone) / math.sqrt(2)
    assert supply_noise.band_share(mixed, SAMPLE_TIME, BAND) < 0.6
    with pytest.raises(SupplyNoiseError, match="power"):
        supply_noise.check_disturbance(mixed, SAMPLE_TIME, BAND, LEVEL)


def test_band_share_of_known_tones():
    time = SAMPLE_TIME * np.arange(COUNT)
    inside = np.sin(2 * math.pi * 1e6 * time)
    outside = np.sin(2 * math.pi * 15e6 * time)
    assert supply_noise.band_share(inside, SAMPLE_TIME, BAND) == pytest.approx(1.0)
    assert supply_noise.band_share(outside, SAMPLE_TIME, BAND) == pytest.approx(0.0, abs=1e-12)
    assert supply_noise.band_share(inside + outside, SAMPLE_TIME, BAND) == pytest.approx(0.5)


def test_same_seed_same_record_other_seed_other_record(record):
    again = supply_noise.disturbance(7, COUNT, SAMPLE_TIME, BAND, LEVEL)
    other = supply_noise.disturbance(8, COUNT, SAMPLE_TIME, BAND, LEVEL)
    assert np.array_equal(record, again)
    assert not np.allclose(record, other)


@pytest.mark.parametrize("count, band, level", [
    (COUNT, (1e3, 30e6), LEVEL),         # above Nyquist
    (COUNT, (10e6, 1e3), LEVEL),         # reversed
    (COUNT, (1e3, 10e6), 0.0),
    (2, (1e3, 10e6), LEVEL),
])
def test_disturbance_refuses_bad_settings(count, band, level):
    with pytest.raises(SupplyNoiseError):
        supply_noise.disturbance(7, count, SAMPLE_TIME, band, level)


def test_interpolated_rms_of_a_ramp_and_of_alternating_samples():
    # a straight line from -1 to 1 holds 1/sqrt(3) RMS
    assert supply_noise.interpolated_rms(np.array([-1.0, 1.0])) == pytest.approx(1 / math.sqrt(3))
    # +1, -1, +1: two triangles of the same RMS
    assert supply_noise.interpolated_rms(np.array([1.0, -1.0, 1.0])) == pytest.approx(1 / math.sqrt(3))
    assert supply_noise.interpolated_rms(np.ones(5)) == pytest.approx(1.0)


def test_pwl_source_lists_every_sample_at_its_time():
    text = supply_noise.pwl_source("Vdd", "VDD", 1.2, np.array([0.0, 0.01, -0.02, 0.005, 0.0]), 20e-9)
    assert text.startswith("Vdd VDD 0 dc 1.2 pwl(\n")
    assert text.rstrip().endswith("+ )")
    body = [line[1:] for line in text.splitlines()[1:-1]]
    numbers = [float(value) for value in " ".join(body).split()]
    assert numbers[0::2] == pytest.approx([0, 20e-9, 40e-9, 60e-9, 80e-9])
    assert numbers[1::2] == pytest.approx([1.2, 1.21, 1.18, 1.205, 1.2])


def test_pwl_source_refuses_nan():
    with pytest.raises(SupplyNoiseError):
        supply_noise.pwl_source("Vdd", "VDD", 1.2, np.array([0.0, np.nan]), 20e-9)


# ----------------------------------------------------------------------------
# Error statistics
# ----------------------------------------------------------------------------

def test_sine_error_statistics():
    amplitude = 3e-3
    time = np.linspace(0, 10e-6, 20001)
    rms, peak = supply_noise.error_statistics(time, amplitude * np.sin(2 * math.pi * 1e6 * time))
    assert rms == pytest.approx(amplitude / math.sqrt(2), rel=1e-4)
    assert peak == pytest.approx(amplitude, rel=1e-6)


def test_statistics_weight_uneven_steps_by_time():
    # one long step at 1 and many short ones at 0
    time = np.concatenate([[0.0, 1.0, 1.0 + 1e-9], 1.0 + 1e-9 + 1e-6 * np.arange(1, 1001)])
    error = np.concatenate([[1.0, 1.0], np.zeros(1001)])
    rms, peak = supply_noise.error_statistics(time, error)
    assert rms == pytest.approx(math.sqrt((1.0 + 0.5e-9) / time[-1]), rel=1e-6)
    assert peak == 1.0


def test_statistics_give_a_repeated_time_no_weight():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    rms, peak = supply_noise.error_statistics(time, np.array([1.0, 1.0, -1.0, -1.0]))
    assert rms == pytest.approx(1.0)
    assert peak == 1.0


def test_sensed_error_of_an_ideal_and_an_offset_output():
    out = np.array([0.35, 0.65])
    sense = np.array([0.5, 1.1])
    assert supply_noise.sensed_error(out, 0.1, sense, 0.0) == pytest.approx([0, 0], abs=1e-15)
    assert supply_noise.sensed_error(out + 1e-3, 0.1, sense, 0.0) == pytest.approx([2e-3, 2e-3])


@pytest.mark.parametrize("time, error", [
    (np.array([0.0]), np.array([1.0])),
    (np.array([0.0, 1.0, 0.5]), np.zeros(3)),
    (np.array([1.0, 1.0]), np.zeros(2)),
    (np.array([0.0, 1.0]), np.array([0.0, np.nan])),
    (np.array([0.0, 1.0, 2.0]), np.zeros(2)),
])
def test_statistics_refuse_garbled_records(time, error):
    with pytest.raises(SupplyNoiseError):
        supply_noise.error_statistics(time, error)


def test_difference_on_a_common_grid():
    time_a = np.linspace(0, 1e-6, 101)
    time_b = np.linspace(0, 1e-6, 37)
    grid, gap = supply_noise.difference(time_a, 2 * time_a, time_b, time_b, 1e-8)
    assert grid[0] == 0 and grid[-1] == pytest.approx(1e-6)
    assert gap == pytest.approx(grid, abs=1e-15)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_larger_magnitude_in_either_order(order):
    rows = [{"name": "small", "rms": 1e-3}, {"name": "large", "rms": -4e-3}]
    rows = [rows[index] for index in order]
    assert supply_noise.worst(rows, "rms")["name"] == "large"


def test_worst_of_nothing_fails():
    with pytest.raises(SupplyNoiseError):
        supply_noise.worst([], "rms")


# ----------------------------------------------------------------------------
# Inputs of the model bench
# ----------------------------------------------------------------------------

HEADER = """\
* typical
.lib /kit/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.param vref=0.1
.param rsource=50
.param rload=10000.0
.param cload=2e-11
"""

CARD = """\
.model ls_amplifier_fit ls_amplifier_model a0=12972 fp1=164.7
.subckt ls_amplifier VDD VSS INP INN OUT EN
Namp VDD VSS INP INN OUT ls_amplifier_fit
.ends ls_amplifier
"""


def test_header_values_are_read():
    values = supply_noise.header_values(HEADER)
    assert values == {"vdd": 1.2, "vref": 0.1, "rsource": 50, "rload": 1e4, "cload": 2e-11, "temp": 27}


@pytest.mark.parametrize("text", [
    HEADER.replace(".param vdd=1.2\n", ""),
    HEADER.replace("vdd=1.2", "vdd=one"),
    HEADER.replace(".temp 27\n", ""),
    HEADER.replace(".lib", "* lib"),
    "",
])
def test_missing_or_garbled_header_fails(text):
    with pytest.raises(SupplyNoiseError):
        supply_noise.header_values(text)


def test_card_is_accepted():
    supply_noise.check_card(CARD)


@pytest.mark.parametrize("text", [
    CARD.replace("ls_amplifier_model", "ls_other"),
    CARD.replace(".subckt ls_amplifier", ".subckt ls_gain"),
    CARD.replace(".ends ls_amplifier\n", ""),
    "",
])
def test_missing_or_garbled_card_fails(text):
    with pytest.raises(SupplyNoiseError):
        supply_noise.check_card(text)


def test_cells_without_the_network_fail():
    supply_noise.check_cells(".subckt ls_network SENSE_P SENSE_N VREF OUT INP INN VSS\n", ["ls_network"])
    with pytest.raises(SupplyNoiseError, match="ls_network"):
        supply_noise.check_cells(".subckt ls_gain VDD VSS\n", ["ls_network"])


FLAT_CELLS = """\
.subckt ls_amplifier VDD VSS INP INN OUT EN
X0 OUT gn VSS VSS sg13_lv_nmos w=1.3u l=0.5u
.ends ls_amplifier
.subckt ls_network SENSE_P SENSE_N VREF OUT INP INN VSS
.ends ls_network
"""

LEAF_CELLS = "".join(f".subckt {block} VDD VSS\n.ends {block}\n" for block in
                     ["ls_reference", "ls_bias", "ls_gain", "ls_output", "ls_network"])


def corner_files(folder, cells):
    (folder / "cells.spice").write_text(cells)
    (folder / "ls_amplifier_fit.spice").write_text(CARD)
    corner = SimpleNamespace(cells=folder / "cells.spice", card=folder / "ls_amplifier_fit.spice")
    corner.network = fit.model_netlist(corner.cells, folder)
    return corner


def definitions(paths):
    text = "".join(path.read_text() for path in paths)
    return len(re.findall(r"(?im)^\.subckt\s+ls_amplifier\s", text))


def test_flat_cells_are_the_transistors_and_leave_the_model_alone(tmp_path):
    corner = corner_files(tmp_path, FLAT_CELLS)
    assert supply_noise.netlists(corner, "transistors") == [corner.cells]
    model = supply_noise.netlists(corner, "model")
    assert model == [corner.network, corner.card]
    assert definitions(model) == 1
    assert "ls_network" in corner.network.read_text()


def test_leaf_cells_run_under_the_amplifier_schematic(tmp_path):
    corner = corner_files(tmp_path, LEAF_CELLS)
    transistors = supply_noise.netlists(corner, "transistors")
    assert transistors == [corner.cells, supply_noise.ROOT / "ip" / "ls_amplifier.spice"]
    assert supply_noise.netlists(corner, "model") == [corner.cells, corner.card]


def test_leaf_cells_without_a_leaf_fail(tmp_path):
    corner = corner_files(tmp_path, LEAF_CELLS.replace(".subckt ls_gain", ".subckt ls_other"))
    with pytest.raises(SupplyNoiseError, match="ls_gain"):
        supply_noise.netlists(corner, "transistors")


def test_deck_includes_the_view_netlists_after_the_header(tmp_path):
    corner = corner_files(tmp_path, FLAT_CELLS)
    corner.header = tmp_path / "header.spice"
    text = supply_noise.deck("title", corner, "model", 1e-6, "record.txt")
    includes = [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes == [str(corner.header), str(corner.network), str(corner.card),
                        str(supply_noise.ROOT / "ip" / "lantern_sense.spice"), "disturbance.inc"]


def test_printed_figures_need_exactly_one_number():
    log = "supply_error_db = 0.38\nsupply_bound_db = 3\n"
    assert supply_noise.printed_figures(log, ["supply_error_db"]) == {"supply_error_db": 0.38}
    with pytest.raises(SupplyNoiseError, match="0 times"):
        supply_noise.printed_figures(log, ["settle_error_pct"])
    with pytest.raises(SupplyNoiseError, match="2 times"):
        supply_noise.printed_figures(log + log, ["supply_error_db"])
    with pytest.raises(SupplyNoiseError, match="as"):
        supply_noise.printed_figures("supply_error_db = nan-ish\n", ["supply_error_db"])
