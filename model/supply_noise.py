# ----------------------------------------------------------------------------
# supply_noise.py    output error under supply noise, model and transistors
# ----------------------------------------------------------------------------

import datetime
import math
import re
import shutil
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.wrdata import DataError, columns, read
from model.fit import AMPLIFIER, BenchError, defined, model_netlist, ngspice, printed

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lantern_sense.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")
STRETCH_CORNER = "typical"
OUTPUT = ROOT / "build" / "supply-noise"
FIT = OUTPUT / "fit"
RUNS = OUTPUT / "run"
RESULTS = OUTPUT / "results.txt"

# Disturbance on VDD: band-limited white noise, added to the corner's vdd
SEED         = 1
BAND_HZ      = (1e3, 10e6)
LEVEL_RMS    = 10e-3            # V, RMS of the samples
# ngspice searches a PWL from its first point at every time step, so a run
# grows with the square of the point count: 20 ns keeps a 2 ms record to
# about 2.5 minutes.
SAMPLE_TIME  = 20e-9            # s, PWL point spacing and largest time step
RECORD       = 2e-3             # s, model records at every corner
STRETCH      = 50e-6            # s, first part of the record, transistors and model
RMS_TOLERANCE   = 0.01          # relative
BAND_SHARE_MIN  = 0.999         # share of the power inside BAND_HZ

# Operating conditions
SENSE_LEVELS = (0.5, 1.1)       # V, SENSE_P with SENSE_N at 0 V
SENSE_N      = 0.0
# Largest DC error at the operating point, referred to the sensed voltage,
# which shows a biased amplifier, V
QUIET_TOLERANCE = 5e-3
# Largest relative error of the simulated VDD against the PWL's own RMS
SUPPLY_CHECK = 0.02

JOBS = 3


class SupplyNoiseError(Exception):
    pass


# ============================================================================
# Disturbance
# ============================================================================

def disturbance(seed, count, sample_time, band, rms):
    """count samples of white noise limited to band, at exactly rms.

    The record is periodic in count samples: Gaussian white noise from
    numpy's default_rng(seed) is cleared outside band in its discrete
    Fourier transform and scaled.
    """
    if count < 4 or sample_time <= 0 or rms <= 0:
        raise SupplyNoiseError("a disturbance needs four samples or more, a positive step and level")
    low, high = band
    nyquist = 0.5 / sample_time
    if not 0 < low < high <= nyquist:
        raise SupplyNoiseError(f"band {low:g} to {high:g} Hz does not fit below {nyquist:g} Hz")
    white = np.random.default_rng(seed).standard_normal(count)
    spectrum = np.fft.rfft(white)
    frequency = np.fft.rfftfreq(count, sample_time)
    spectrum[(frequency < low) | (frequency > high)] = 0
    shaped = np.fft.irfft(spectrum, n=count)
    level = math.sqrt(np.mean(shaped ** 2))
    if level == 0:
        raise SupplyNoiseError("the band holds no frequency of the record")
    return shaped * (rms / level)


def band_share(samples, sample_time, band):
    """Share of the record's power (without DC) that lies inside band."""
    samples = _finite("disturbance", samples)
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[0] = 0
    # one-sided: every bin but DC and Nyquist stands for two
    power[1:] *= 2
    if len(samples) % 2 == 0:
        power[-1] /= 2
    total = power.sum()
    if total == 0:
        raise SupplyNoiseError("the disturbance holds no power")
    frequency = np.fft.rfftfreq(len(samples), sample_time)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(power[inside].sum() / total)


def check_disturbance(samples, sample_time, band, rms, tolerance=RMS_TOLERANCE,
                      share_min=BAND_SHARE_MIN):
    """Return (RMS, band share) of the record, or raise when either is off."""
    samples = _finite("disturbance", samples)
    level = math.sqrt(np.mean(samples ** 2))
    if abs(level - rms) > tolerance * rms:
        raise SupplyNoiseError(f"the disturbance is {level * 1e3:.4g} mV RMS, "
                               f"not {rms * 1e3:.4g} mV within {tolerance:.0%}")
    share = band_share(samples, sample_time, band)
    if share < share_min:
        raise SupplyNoiseError(f"only {share:.4f} of the disturbance's power lies in "
                               f"{band[0]:g} to {band[1]:g} Hz")
    return level, share


def interpolated_rms(samples):
    """RMS of the piecewise-linear waveform through the samples."""
    samples = _finite("disturbance", samples)
    if len(samples) < 2:
        raise SupplyNoiseError("a waveform needs two samples or more")
    first, second = samples[:-1], samples[1:]
    return math.sqrt(np.mean((first ** 2 + first * second + second ** 2) / 3))


def pwl_source(name, node, offset, samples, sample_time):
    """A voltage source from node to ground: offset at the operating point,
    offset + samples in a transient."""
    samples = _finite("disturbance", samples)
    points = [f"{index * sample_time:.9e} {offset + value:.9f}"
              for index, value in enumerate(samples)]
    lines = [f"{name} {node} 0 dc {offset:.9g} pwl("]
    for start in range(0, len(points), 4):
        lines.append("+ " + "  ".join(points[start:start + 4]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# ============================================================================
# Error statistics
# ============================================================================

def sensed_error(out, vref, sense_p, sense_n):
    """Output error referred to the sensed voltage."""
    return 2 * (np.asarray(out, dtype=float) - (vref + (sense_p - sense_n) / 2))


def error_statistics(time, error):
    """(RMS, peak) of error over time; the RMS is weighted by time, since
    the simulator's steps are not uniform."""
    time = _finite("time", time)
    error = _finite("error", error)
    if time.ndim != 1 or time.shape != error.shape or len(time) < 2:
        raise SupplyNoiseError("time and error need two points or more, of equal length")
    _check_rising("time", time)
    square = error ** 2
    mean_square = np.sum((square[1:] + square[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0])
    return math.sqrt(mean_square), float(np.max(np.abs(error)))


def difference(time_a, a, time_b, b, spacing):
    """(grid, a - b) on a uniform grid over the span that both cover."""
    for name, time in (("first time", time_a), ("second time", time_b)):
        _check_rising(name, _finite(name, time))
    start = max(time_a[0], time_b[0])
    stop = min(time_a[-1], time_b[-1])
    if stop - start < 2 * spacing:
        raise SupplyNoiseError("the two records barely overlap")
    grid = start + spacing * np.arange(int(math.floor((stop - start) / spacing + 1e-9)) + 1)
    return grid, np.interp(grid, time_a, a) - np.interp(grid, time_b, b)


def worst(rows, key):
    """The row with the largest magnitude of key."""
    if not rows:
        raise SupplyNoiseError("no result to pick the worst from")
    return max(rows, key=lambda row: abs(row[key]))


def _check_rising(name, time):
    # ngspice can step a few attoseconds past a breakpoint, which the printed
    # time does not resolve, so a repeated time is let through with no weight
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise SupplyNoiseError(f"{name} does not rise")


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SupplyNoiseError(f"{name} is empty or holds NaN or inf")
    return values


# ============================================================================
# Inputs of the model bench
# ============================================================================

def header_values(text):
    """{vdd, vref, rsource, rload, cload, temp} of a corner's header."""
    values = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text):
        values[name.lower()] = value
    temp = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    if len(temp) == 1:
        values["temp"] = temp[0]
    parsed = {}
    for name in ("vdd", "vref", "rsource", "rload", "cload", "temp"):
        if name not in values:
            raise SupplyNoiseError(f"the header sets no {name}")
        try:
            parsed[name] = float(values[name])
        except ValueError:
            raise SupplyNoiseError(f"the header sets {name} to {values[name]}") from None
        if not math.isfinite(parsed[name]):
            raise SupplyNoiseError(f"the header sets {name} to {values[name]}")
    if not re.search(r"(?im)^\.lib\s", text):
        raise SupplyNoiseError("the header loads no model library")
    return parsed


def check_card(text):
    """Raise unless text defines ls_amplifier as the Verilog-A model."""
    if not re.search(r"(?im)^\.model\s+\S+\s+ls_amplifier_model\s", text):
        raise SupplyNoiseError("the fitted card has no ls_amplifier_model line")
    if not re.search(r"(?im)^\.subckt\s+ls_amplifier\s+VDD\s+VSS\s+INP\s+INN\s+OUT\s+EN\s*$", text):
        raise SupplyNoiseError("the fitted card defines no ls_amplifier VDD VSS INP INN OUT EN")
    if not re.search(r"(?im)^\.ends\b", text):
        raise SupplyNoiseError("the fitted card's subcircuit has no end")


def check_cells(text, blocks):
    present = defined(text)
    missing = [block for block in blocks if block.lower() not in present]
    if missing:
        raise SupplyNoiseError(f"the netlists hold no {', '.join(missing)}")


def netlists(corner, view):
    """Files that define ls_network and ls_amplifier for one view. The
    transistors are the flat ls_amplifier of the cells where they hold one,
    else the extracted leaves under ip/ls_amplifier.spice."""
    if view == "model":
        return [corner.network, corner.card]
    text = corner.cells.read_text()
    if AMPLIFIER in defined(text):
        return [corner.cells]
    check_cells(text, ["ls_reference", "ls_bias", "ls_gain", "ls_output"])
    return [corner.cells, ROOT / "ip" / f"{AMPLIFIER}.spice"]


def printed_figures(log, names, source="the model bench"):
    """{name: value} of 'name = number' lines, each printed exactly once."""
    try:
        return printed(log, names)
    except BenchError as error:
        raise SupplyNoiseError(f"{source}: {error}") from None


class Corner:
    """The files that the model bench left for one corner."""

    def __init__(self, name):
        self.name = name
        self.folder = FIT / "spec" / "model" / name
        paths = {"header": self.folder / "header.spice", "cells": self.folder / "cells.spice",
                 "card": self.folder / "ls_amplifier_fit.spice",
                 "log": self.folder / "command.log", "init": FIT / "spice" / ".spiceinit"}
        for path in paths.values():
            if not path.is_file():
                raise SupplyNoiseError(f"{name}: the model bench left no {path.relative_to(ROOT)}")
        self.header, self.cells, self.card, self.init = (
            paths["header"], paths["cells"], paths["card"], paths["init"])
        self.values = header_values(self.header.read_text())
        check_card(self.card.read_text())
        check_cells(self.cells.read_text(), ["ls_network"])
        self.network = model_netlist(self.cells, self.folder)
        figures = printed_figures(paths["log"].read_text(),
                                  ["supply_error_db", "supply_bound_db", "settle_error_pct"])
        if figures["supply_error_db"] > figures["supply_bound_db"]:
            raise SupplyNoiseError(f"{name}: the model's supply coupling is "
                                   f"{figures['supply_error_db']:.2f} dB off the transistors'")
        if not re.search(r"(?im)^osdi\s.*ls_amplifier_model\.osdi", self.init.read_text()):
            raise SupplyNoiseError("the bench's .spiceinit loads no ls_amplifier_model.osdi")


def fit_models():
    if FIT.exists():
        shutil.rmtree(FIT)
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS),
               "-j", str(JOBS), "--out", str(FIT.relative_to(ROOT))]
    print("$ " + " ".join(command), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUTPUT / "fit.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SupplyNoiseError(f"the model bench failed, see {OUTPUT / 'fit.log'}")
    return {name: Corner(name) for name in CORNERS}


# ============================================================================
# Decks
# ============================================================================

COPY = """\
Rsp{tag} sp{tag}   sense_p{tag} {{rsource}}
Rsn{tag} sn        sense_n{tag} {{rsource}}
Rvr{tag} vr        vref{tag}    {{rsource}}
Rl{tag}  out{tag}  0            {{rload}}
Cl{tag}  out{tag}  0            {{cload}}
Ren{tag} VDD       en{tag}      {{rsource}}
Xdut{tag} VDD 0 sense_p{tag} sense_n{tag} vref{tag} out{tag} en{tag} lantern_sense
"""


def deck(title, corner, view, stop, data):
    """One copy at each SENSE_P level on the disturbed VDD. The operating
    point takes the source's dc value, the transient its PWL."""
    tags = range(1, len(SENSE_LEVELS) + 1)
    lines = [f"* {title}", f".include {corner.header}"]
    lines += [f".include {path}" for path in netlists(corner, view)]
    lines += [f".include {ROOT / 'ip' / 'lantern_sense.spice'}",
              ".include disturbance.inc",
              "",
              "* sources"]
    lines += [f"Vsp{tag} sp{tag} 0 {level}" for tag, level in zip(tags, SENSE_LEVELS)]
    lines += [f"Vsn sn 0 {SENSE_N}", "Vvr vr 0 {vref}", ""]
    lines += [COPY.format(tag=tag) for tag in tags]
    lines += [".control", "set num_threads=1", "op"]
    for tag in tags:
        lines += [f"let quiet{tag} = v(out{tag})", f"print quiet{tag}"]
    lines += ["save v(VDD) " + " ".join(f"v(out{tag})" for tag in tags),
              # the largest step is the PWL's own sample time
              f"tran {SAMPLE_TIME:.6g} {stop:.6g} 0 {SAMPLE_TIME:.6g}",
              "let supply = v(VDD)"]
    lines += [f"let out{tag} = v(out{tag})" for tag in tags]
    lines += ["set numdgt=15", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} supply " + " ".join(f"out{tag}" for tag in tags),
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, text, samples, corner):
    """Run one deck in its own folder; return its columns and quiet outputs."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # ngspice reads .spiceinit from its working folder: the kit's models and
    # the project's model come from the one that signoff wrote
    shutil.copy(corner.init, folder / ".spiceinit")
    (folder / "disturbance.inc").write_text(
        pwl_source("Vdd", "VDD", corner.values["vdd"], samples, SAMPLE_TIME))
    data = folder / f"{name}.txt"
    started = clock.monotonic()
    try:
        log = ngspice(folder, name, text)
    except BenchError as error:
        raise SupplyNoiseError(str(error)) from None
    seconds = clock.monotonic() - started
    tags = [str(tag) for tag in range(1, len(SENSE_LEVELS) + 1)]
    quiet = printed_figures(log, [f"quiet{tag}" for tag in tags], f"{folder.name}/{name}")
    try:
        values = columns(read(data), "time", "supply", *[f"out{tag}" for tag in tags])
    except DataError as error:
        raise SupplyNoiseError(f"{name}: {error}") from None
    result = dict(zip(["time", "supply"] + tags, values))
    result.update({tag: (result[tag], quiet[f"quiet{tag}"]) for tag in tags})
    return result, seconds


# ============================================================================
# Evaluation
# ============================================================================

def evaluate(result, corner, samples, stop):
    """Rows of DC error, RMS and peak at each level; raise on a dead run."""
    time = result["time"]
    if time[0] != 0 or abs(time[-1] - stop) > 1e-3 * SAMPLE_TIME:
        raise SupplyNoiseError(f"{corner.name}: the run covers {time[0]:g} to {time[-1]:g} s, "
                               f"not 0 to {stop:g} s")
    if np.max(np.diff(time)) > SAMPLE_TIME * (1 + 1e-6):
        raise SupplyNoiseError(f"{corner.name}: a time step exceeds the sample time")

    # the disturbance that reached the circuit
    supply = result["supply"] - corner.values["vdd"]
    applied, _ = error_statistics(time, supply)
    expected = interpolated_rms(samples)
    if abs(applied - expected) > SUPPLY_CHECK * expected:
        raise SupplyNoiseError(f"{corner.name}: VDD carries {applied * 1e3:.4g} mV RMS, "
                               f"not {expected * 1e3:.4g} mV")

    rows = []
    for tag, level in enumerate(SENSE_LEVELS, start=1):
        out, quiet = result[str(tag)]
        dc = float(sensed_error(quiet, corner.values["vref"], level, SENSE_N))
        if abs(dc) > QUIET_TOLERANCE:
            raise SupplyNoiseError(f"{corner.name}: the operating point at SENSE_P = {level} V "
                                   f"is {dc * 1e3:.3g} mV off (amplifier not biased)")
        error = sensed_error(out, corner.values["vref"], level, SENSE_N) - dc
        rms, peak = error_statistics(time, error)
        rows.append({"corner": corner.name, "sense": level, "dc": dc, "rms": rms, "peak": peak,
                     "time": time, "error": error})
    return rows, applied


def run_record(corner, samples):
    folder = RUNS / corner.name
    text = deck(f"supply_noise_{corner.name}.sp    {RECORD * 1e3:g} ms of supply noise, fitted model",
                corner, "model", RECORD, "record.txt")
    result, seconds = simulate(folder, "record", text, samples, corner)
    rows, applied = evaluate(result, corner, samples, RECORD)
    return rows, applied, seconds


def run_stretch(corner, samples, view):
    count = int(round(STRETCH / SAMPLE_TIME))
    stretch = samples[:count + 1]
    text = deck(f"supply_noise_stretch_{view}.sp    first {STRETCH * 1e6:g} us of the record, {view}",
                corner, view, STRETCH, "stretch.txt")
    result, seconds = simulate(RUNS / f"stretch_{view}", "stretch", text, stretch, corner)
    rows, _ = evaluate(result, corner, stretch, STRETCH)
    return rows, seconds


# ============================================================================
# Report
# ============================================================================

def report(samples, share, records, applied, comparison, seconds):
    low, high = BAND_HZ
    lines = [
        "Supply-noise error of lantern-sense, referred to the sensed voltage",
        f"run {datetime.datetime.now().strftime('%Y-%m-%d %H:%M')}",
        "",
        "Disturbance on VDD, added to each corner's vdd:",
        f"  band-limited white noise, {low / 1e3:g} kHz to {high / 1e6:g} MHz, "
        f"{LEVEL_RMS * 1e3:g} mV RMS of the samples",
        f"  numpy default_rng({SEED}), shaped in the frequency domain, "
        f"{share:.6f} of its power in band",
        f"  {len(samples)} samples every {SAMPLE_TIME * 1e9:g} ns, {RECORD * 1e3:g} ms record, "
        f"periodic; the PWL between samples holds {interpolated_rms(np.append(samples, samples[0])) * 1e3:.3f} mV RMS",
        f"  time step at most {SAMPLE_TIME * 1e9:g} ns, the PWL's sample time",
        "",
        "Error = 2 (OUT - (VREF + (SENSE_P - SENSE_N) / 2)) with the sources' values, less the",
        "DC error of the same deck's operating point at the corner's vdd. Source impedances",
        "50 ohm, VREF 0.1 V, SENSE_N 0 V, load 20 pF parallel 10 kohm.",
        "",
        f"Fitted model, {RECORD * 1e3:g} ms records:",
        "",
        f"{'corner':<11} {'SENSE_P':>8} {'VDD noise':>10} {'DC error':>9} {'RMS':>8} {'peak':>8}",
        f"{'':<11} {'V':>8} {'mV RMS':>10} {'mV':>9} {'mV':>8} {'mV':>8}",
    ]
    for row in records:
        lines.append(f"{row['corner']:<11} {row['sense']:>8.2f} {applied[row['corner']] * 1e3:>10.3f} "
                     f"{row['dc'] * 1e3:>9.4f} {row['rms'] * 1e3:>8.3f} {row['peak'] * 1e3:>8.3f}")
    by_rms, by_peak = worst(records, "rms"), worst(records, "peak")
    lines += [
        "",
        f"Worst RMS {by_rms['rms'] * 1e3:.3f} mV ({by_rms['corner']}, SENSE_P = {by_rms['sense']} V), "
        f"worst peak {by_peak['peak'] * 1e3:.3f} mV ({by_peak['corner']}, SENSE_P = {by_peak['sense']} V).",
        "",
        f"Transistors against the model at {STRETCH_CORNER}, first {STRETCH * 1e6:g} us of the same record:",
        "",
        f"{'SENSE_P':>8} {'transistors':>19} {'model':>19} {'difference':>11}",
        f"{'V':>8} {'RMS mV':>9} {'peak mV':>9} {'RMS mV':>9} {'peak mV':>9} {'RMS mV':>11}",
    ]
    for transistors, model, difference_rms in comparison:
        lines.append(f"{transistors['sense']:>8.2f} {transistors['rms'] * 1e3:>9.3f} "
                     f"{transistors['peak'] * 1e3:>9.3f} {model['rms'] * 1e3:>9.3f} "
                     f"{model['peak'] * 1e3:>9.3f} {difference_rms * 1e3:>11.3f}")
    lines += ["", "Run times, s: " + ", ".join(f"{name} {value:.0f}" for name, value in seconds.items())]
    return "\n".join(lines) + "\n"


def main():
    started = clock.monotonic()
    OUTPUT.mkdir(parents=True, exist_ok=True)
    if RESULTS.exists():
        RESULTS.unlink()

    # disturbance
    count = int(round(RECORD / SAMPLE_TIME))
    samples = disturbance(SEED, count, SAMPLE_TIME, BAND_HZ, LEVEL_RMS)
    _, share = check_disturbance(samples, SAMPLE_TIME, BAND_HZ, LEVEL_RMS)
    # the last point repeats the first, closing the periodic record
    record = np.append(samples, samples[0])

    # fitted models
    corners = fit_models()
    seconds = {"fit": clock.monotonic() - started}

    # model records, then the stretch on both views
    stretch = corners[STRETCH_CORNER]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        record_runs = {name: pool.submit(run_record, corner, record) for name, corner in corners.items()}
        transistor_run = pool.submit(run_stretch, stretch, record, "transistors")
        model_run = pool.submit(run_stretch, stretch, record, "model")
        records, applied = [], {}
        for name, future in record_runs.items():
            rows, applied[name], seconds[f"record {name}"] = future.result()
            records += rows
        stretch_rows = {}
        for view, future in (("transistors", transistor_run), ("model", model_run)):
            stretch_rows[view], seconds[f"stretch {view}"] = future.result()

    comparison = []
    for transistors, model in zip(stretch_rows["transistors"], stretch_rows["model"]):
        _, gap = difference(transistors["time"], transistors["error"], model["time"], model["error"],
                            SAMPLE_TIME / 4)
        comparison.append((transistors, model, math.sqrt(np.mean(gap ** 2))))

    seconds["total"] = clock.monotonic() - started
    text = report(samples, share, records, applied, comparison, seconds)
    RESULTS.write_text(text)
    print(text, end="")
    print(f"written to {RESULTS.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (SupplyNoiseError, DataError, OSError) as error:
        print(f"supply-noise: {error}", file=sys.stderr)
        sys.exit(1)
