# ----------------------------------------------------------------------------
# curves.py    datasheet performance curves from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import contextlib
import csv
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

# The project's root goes on the path before the measure imports, because
# Python puts doc/ there when the script is run by its path
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import loop, settle, transfer
from measure.wrdata import DataError, columns, constant, read

USAGE = ("curves.py [RUN] [OUTPUT] [--mismatch RUN], reading "
         "RUN/spec/BENCH/CORNER[_NAME_VALUE...][_sample_N]/ as signoff run and signoff sim leave it")

LIMITS = ROOT / "signoff" / "lantern_sense.limits.toml"

# picture size and type
WIDTH_IN   = 6.4
HEIGHT_IN  = 4.0
DPI        = 100
FONT_PT    = 7.5
CAPTION_PT = 6.5

# caption at the foot of the picture: wrapped to the picture's width (at a
# generous 0.62 em for a character of the caption's font), with the plots
# raised above as many lines as it takes (matplotlib's line pitch is 1.2 em)
CAPTION_X_IN    = 0.064
CAPTION_Y_IN    = 0.04
CAPTION_GAP_IN  = 0.04
CAPTION_LEADING = 1.25
CAPTION_CHARS   = int((WIDTH_IN - 2 * CAPTION_X_IN) * 72 / (0.62 * CAPTION_PT))

# conditions and windows of the curves
SENSED_RANGE    = {"sense_low": 0.5, "sense_high": 1.1}
GROUNDS_V       = (0.0, 0.05, -0.05)
LEVELS          = 7
LOOP_AT         = {"sense": 0.5}
OPEN_LOOP_HZ    = (1.0, 1e9)
LOOP_HZ         = (10.0, 1e9)
SUPPLY_BAND_HZ  = (1e3, 10e6)
MISMATCH_CORNER = "slow_cold"
MISMATCH_ROW    = "transfer_mismatch"
STEP_BEFORE_S   = 0.1e-6
STEP_AFTER_S    = 1.4e-6

# run folder name: corner, then NAME_VALUE pairs, then the sample
PAIR   = re.compile(r"_([A-Za-z]\w*?)_([-+]?\d[\d.]*(?:e[-+]?\d+)?)(?=_|$)")
SAMPLE = re.compile(r"_sample_(\d+)$")
FIGURE = re.compile(r"(\w+) = (\S+)")


class CurveError(Exception):
    pass


@contextlib.contextmanager
def reading(path):
    try:
        yield
    except (DataError, ValueError) as error:
        text = str(error)
        raise CurveError(text if str(path) in text else f"{path}: {text}") from None


# ============================================================================
# Run folders
# ============================================================================

def corner_names():
    try:
        with open(LIMITS, "rb") as handle:
            return [corner["name"] for corner in tomllib.load(handle)["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CurveError(f"cannot read the corners from {LIMITS}: {error}") from None


def parse_folder(name, corners):
    """(corner, conditions, sample) of a run folder's name, or None."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            break
    else:
        return None
    rest = name[len(corner):]
    sample = None
    if match := SAMPLE.search(rest):
        sample, rest = int(match[1]), rest[:match.start()]
    conditions = {}
    position = 0
    for pair in PAIR.finditer(rest):
        if pair.start() != position:
            return None
        conditions[pair[1]] = float(pair[2])
        position = pair.end()
    if position != len(rest):
        return None
    return corner, conditions, sample


def bench_folders(run, bench, corners, corner, wanted=None):
    """{sample: folder} of one bench at one corner under the wanted conditions."""
    base = run / "spec" / bench
    if not base.is_dir():
        raise CurveError(f"{base} is missing, so the run did not simulate bench {bench}")
    found = {}
    for path in sorted(base.iterdir()):
        parsed = parse_folder(path.name, corners) if path.is_dir() else None
        if parsed is None or parsed[0] != corner:
            continue
        _, conditions, sample = parsed
        if all(conditions.get(name) == value for name, value in (wanted or {}).items()):
            if sample in found:
                raise CurveError(f"{found[sample]} and {path} both match {corner} "
                                 f"{describe(wanted)}, so the run is ambiguous")
            found[sample] = path
    if not found:
        raise CurveError(f"{base} has no folder for {corner} {describe(wanted)}")
    return found


def nominal_folder(run, bench, corners, corner, wanted=None):
    folders = bench_folders(run, bench, corners, corner, wanted)
    if None not in folders:
        raise CurveError(f"{run / 'spec' / bench} has only mismatch samples for {corner}")
    return folders[None]


def describe(conditions):
    return " ".join(f"{name}={value:g}" for name, value in (conditions or {}).items())


def view(run):
    """'extracted', or 'schematic' where the run's table says so."""
    path = run / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None
    if not rows or "netlist" not in rows[0]:
        raise CurveError(f"{path} has no rows or no netlist column")
    return "schematic" if any(row["netlist"] == "schematic" for row in rows) else "extracted"


def shown(path):
    try:
        return Path(path).resolve().relative_to(Path.cwd()).as_posix()
    except ValueError:
        return Path(path).resolve().as_posix()


# ============================================================================
# Data
# ============================================================================

def load(path, *names, complex_names=()):
    with reading(path):
        return columns(read(path), *names, complex_names=complex_names)


def sweep(path, frequency, band):
    if np.any(np.diff(frequency) <= 0):
        raise CurveError(f"{path}: frequency does not rise")
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise CurveError(f"{path} sweeps {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {band[0]:g} to {band[1]:g} Hz")


def printed(path):
    """{name: [values]} of a log that holds only 'name = number' lines."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE.fullmatch(line)
        if not match:
            raise CurveError(f"{path} line {number} is not 'name = number': {line}")
        try:
            value = float(match[2])
        except ValueError:
            raise CurveError(f"{path} line {number} holds a non-number: {line}") from None
        if not math.isfinite(value):
            raise CurveError(f"{path} line {number} is not finite: {line}")
        figures.setdefault(match[1], []).append(value)
    return figures


def single(figures, name, path):
    values = figures.get(name, [])
    if len(values) != 1:
        raise CurveError(f"{path} prints {name} {len(values)} times, not once")
    return values[0]


def transfer_levels(run, corners):
    """Per corner: sensed voltage, remote ground and error of every level."""
    levels = {}
    for corner in corners:
        path = nominal_folder(run, "transfer", corners, corner, SENSED_RANGE) / "transfer.txt"
        with reading(path):
            data = read(path)
            figures = dict(transfer.measure(data))
            _, _, sense_p, sense_n = columns(data, "time", "out", "sp", "sn")
            # the level ends exactly as measure.transfer reads them
            ends = [last for _, last, _ in transfer.segments(sense_p, sense_n)]
        names = [f"error_{number}_mv" for number in range(1, len(ends) + 1)]
        if any(name not in figures for name in names):
            raise CurveError(f"{path}: measure.transfer gave fewer errors than levels")
        sensed, ground = sense_p[ends] - sense_n[ends], sense_n[ends]
        for offset in GROUNDS_V:
            chosen = sensed[np.isclose(ground, offset)]
            if (len(chosen) != LEVELS or not np.isclose(chosen.min(), SENSED_RANGE["sense_low"])
                    or not np.isclose(chosen.max(), SENSED_RANGE["sense_high"])):
                raise CurveError(f"{path} holds {len(chosen)} levels at SENSE_N = {offset:g} V, "
                                 f"not {LEVELS} from {describe(SENSED_RANGE)}")
        levels[corner] = (sensed, ground, np.array([figures[name] for name in names]))
    return levels


def open_loop(run, corners):
    curves = {}
    for corner in corners:
        path = nominal_folder(run, "model", corners, corner) / "ac_transistors.txt"
        frequency, gain = load(path, "frequency", complex_names=("aol",))
        sweep(path, frequency, OPEN_LOOP_HZ)
        curves[corner] = (frequency, gain)
    return curves


def loop_gain(run, corners):
    curves = {}
    for corner in corners:
        path = nominal_folder(run, "loop", corners, corner, LOOP_AT) / "loop.txt"
        frequency, tv, ti = load(path, "frequency", complex_names=("tv", "ti"))
        sweep(path, frequency, LOOP_HZ)
        with reading(path):
            gain = loop.loop_gain(tv, ti)
            figures = dict(loop.margin(frequency, gain))
        curves[corner] = (frequency, gain, figures["crossover_mhz"] * 1e6, figures["pm_deg"])
    return curves


def steps(run, corners):
    """Per corner and view: time, out and settling time of the first rising edge."""
    curves = {}
    for corner in corners:
        folder = nominal_folder(run, "model", corners, corner)
        for name, label in (("transistors", "extracted"), ("model", "model")):
            path = folder / f"step_{name}.txt"
            time, out, stim, band = load(path, "time", "out", "stim", "band")
            with reading(path):
                rising = [(first, last) for first, last, step in settle.segments(stim) if step[0] > 0]
                if not rising:
                    raise CurveError(f"{path} has no rising edge")
                first, last = rising[0]
                window = slice(first, last + 1)
                seconds, _ = settle.settling_time(time[window], out[window], constant(band, "band"))
            if time[last] < time[first] + STEP_AFTER_S:
                raise CurveError(f"{path} ends the first rising edge before {STEP_AFTER_S * 1e6:g} us")
            curves[corner, label] = (time - time[first], out, seconds)
    return curves


def supply(run, corners):
    curves = {}
    for corner in corners:
        folder = nominal_folder(run, "model", corners, corner)
        traces = {}
        for name, label in (("transistors", "extracted"), ("model", "model")):
            path = folder / f"ac_{name}.txt"
            frequency, coupling = load(path, "frequency", complex_names=("psr_m",))
            sweep(path, frequency, SUPPLY_BAND_HZ)
            band = (frequency >= SUPPLY_BAND_HZ[0]) & (frequency <= SUPPLY_BAND_HZ[1])
            if not np.all(np.abs(coupling[band]) > 0):
                raise CurveError(f"{path}: psr_m is zero in the band")
            traces[label] = (frequency[band], -20 * np.log10(np.abs(coupling[band])))
        curves[corner] = traces
    return curves


def mismatch(run, corners):
    """Signed worst error of every sample, the count within the limit and the limit."""
    folders = bench_folders(run, "transfer", corners, MISMATCH_CORNER, SENSED_RANGE)
    samples = sorted(number for number in folders if number is not None)
    if len(samples) < 2 or samples != list(range(1, len(samples) + 1)):
        raise CurveError(f"{run / 'spec' / 'transfer'} holds samples {samples} at {MISMATCH_CORNER}, "
                         "not a full mismatch run")
    conditions = parse_folder(folders[samples[0]].name, corners)[1]
    if "error_max" not in conditions:
        raise CurveError(f"{folders[samples[0]]} carries no error_max condition")
    limit_mv = conditions["error_max"] * 1e3

    errors, within = [], 0
    for number in samples:
        path = folders[number] / "post.log"
        figures = printed(path)
        worst = single(figures, "error_mv", path)
        within += int(single(figures, "within", path))
        levels = [value for name, values in figures.items()
                  if re.fullmatch(r"error_\d+_mv", name) for value in values]
        if not levels:
            raise CurveError(f"{path} prints no level errors")
        signed = max(levels, key=abs)
        if not math.isclose(abs(signed), worst, rel_tol=1e-4):
            raise CurveError(f"{path}: error_mv {worst:g} is not the largest level error {signed:g}")
        errors.append(signed)

    # the row's own yield must agree with the samples read here
    table = run / "spec" / "values.csv"
    try:
        with open(table, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == MISMATCH_ROW]
    except OSError as error:
        raise CurveError(f"cannot read {table}: {error.strerror}") from None
    if len(rows) != 1 or f"of {len(samples)} samples" not in rows[0]["where"]:
        raise CurveError(f"{table} has no single {MISMATCH_ROW} row over {len(samples)} samples")
    if not math.isclose(float(rows[0]["value"]), within / len(samples), abs_tol=1e-6):
        raise CurveError(f"{table} gives {MISMATCH_ROW} = {rows[0]['value']}, "
                         f"the sample logs {within} of {len(samples)}")
    return np.array(errors), within, limit_mv


# ============================================================================
# Drawing
# ============================================================================

def figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": FONT_PT, "axes.titlesize": FONT_PT,
                         "legend.fontsize": FONT_PT - 1})
    fig, axes = plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI,
                             layout="constrained", squeeze=False, **options)
    return fig, axes


def add_caption(fig, caption):
    """Write the caption, wrapped, at the foot of the figure and keep the plots above it."""
    lines = textwrap.wrap(caption, CAPTION_CHARS)
    width, height = fig.get_size_inches()
    text = fig.text(CAPTION_X_IN / width, CAPTION_Y_IN / height, "\n".join(lines),
                    fontsize=CAPTION_PT, color="0.3", ha="left", va="bottom")
    foot = CAPTION_Y_IN + len(lines) * CAPTION_LEADING * CAPTION_PT / 72 + CAPTION_GAP_IN
    fig.get_layout_engine().set(rect=(0, foot / height, 1, 1 - foot / height))
    return text


def save(fig, title, caption, path):
    fig.suptitle(title, fontsize=FONT_PT + 1.5)
    add_caption(fig, caption)
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    print(path)


def colour(corners, corner):
    return f"C{corners.index(corner)}"


def draw_transfer(levels, corners, caption, path):
    fig, axes = figure()
    axis = axes[0, 0]
    for corner in corners:
        sensed, ground, error = levels[corner]
        grounded = np.isclose(ground, 0.0)
        order = np.argsort(sensed[grounded])
        axis.plot(sensed[grounded][order], error[grounded][order], "-o", markersize=3,
                  color=colour(corners, corner), label=f"{corner}, SENSE_N = 0")
        for offset, marker in ((0.05, "^"), (-0.05, "v")):
            chosen = np.isclose(ground, offset)
            axis.plot(sensed[chosen], error[chosen], marker, markersize=3, linestyle="none",
                      color=colour(corners, corner), alpha=0.6)
    axis.plot([], [], "^", color="0.4", linestyle="none", label="SENSE_N = +50 mV")
    axis.plot([], [], "v", color="0.4", linestyle="none", label="SENSE_N = -50 mV")
    axis.set_xlabel("sensed voltage SENSE_P - SENSE_N (V)")
    axis.set_ylabel("transfer error, referred to sensed (mV)")
    axis.grid(alpha=0.3)
    axis.legend(ncols=2)
    save(fig, "Transfer error against sensed voltage", caption, path)


def draw_bode(curves, corners, caption, title, magnitude_label, path, crossover=False):
    fig, axes = figure(2, 1, sharex=True)
    top, bottom = axes[0, 0], axes[1, 0]
    for corner in corners:
        frequency, gain = curves[corner][:2]
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360 * np.round(phase[0] / 360)
        label = corner
        if crossover:
            crossing, margin = curves[corner][2:]
            label = f"{corner}, {crossing / 1e6:.2f} MHz, PM {margin:.1f} deg"
            lag = np.interp(np.log(crossing), np.log(frequency), phase)
            top.plot(crossing, 0, "o", markersize=4, color=colour(corners, corner))
            bottom.plot(crossing, lag, "o", markersize=4, color=colour(corners, corner))
        top.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour(corners, corner), label=label)
        bottom.semilogx(frequency, phase, color=colour(corners, corner))
    if crossover:
        top.axhline(0, color="0.5", linewidth=0.7)
        bottom.axhline(-180, color="0.5", linewidth=0.7)
    top.set_ylabel(magnitude_label)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    top.legend()
    save(fig, title, caption, path)


def draw_step(curves, corners, caption, path):
    fig, axes = figure(1, len(corners), sharey=True)
    for axis, corner in zip(axes[0], corners):
        for label, style in (("extracted", "-"), ("model", "--")):
            time, out, seconds = curves[corner, label]
            window = (time >= -STEP_BEFORE_S) & (time <= STEP_AFTER_S)
            axis.plot(time[window] * 1e6, out[window], style, color=colour(corners, corner),
                      label=f"{label}, {seconds * 1e6:.2f} us")
        axis.set_title(corner)
        axis.set_xlabel("time from edge (us)")
        axis.grid(alpha=0.3)
        axis.legend(loc="lower right")
    axes[0, 0].set_ylabel("OUT (V)")
    save(fig, "First rising 0.25 V step, settled to 1 mV", caption, path)


def draw_supply(curves, corners, caption, path):
    fig, axes = figure()
    axis = axes[0, 0]
    for corner in corners:
        for label, style in (("extracted", "-"), ("model", "--")):
            frequency, rejection = curves[corner][label]
            axis.semilogx(frequency, rejection, style, color=colour(corners, corner),
                          label=f"{corner}, {label}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection, VDD to OUT (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(ncols=3)
    save(fig, "Supply rejection at SENSE_P = 0.8 V", caption, path)


def draw_mismatch(errors, within, limit_mv, caption, path):
    fig, axes = figure()
    axis = axes[0, 0]
    reach = max(limit_mv, np.abs(errors).max()) * 1.1
    axis.hist(errors, bins=np.linspace(-reach, reach, 41), color="C1", edgecolor="white")
    for side in (-limit_mv, limit_mv):
        axis.axvline(side, color="0.3", linestyle="--", linewidth=0.8)
    axis.set_xlabel("worst transfer error of the sample, referred to sensed (mV)")
    axis.set_ylabel("samples")
    axis.grid(alpha=0.3)
    worst = errors[np.argmax(np.abs(errors))]
    axis.set_title(f"{within} of {len(errors)} within {limit_mv:g} mV, worst {worst:.2f} mV, "
                   f"mean {errors.mean():.2f} mV, sigma {errors.std(ddof=1):.2f} mV")
    save(fig, f"Transfer error over {len(errors)} mismatch samples", caption, path)


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(usage=USAGE)
    parser.add_argument("run", nargs="?", default="build/signoff/lantern_sense",
                        help="run folder (default build/signoff/lantern_sense)")
    parser.add_argument("output", nargs="?", default="doc", help="folder of the PNGs (default doc)")
    parser.add_argument("--mismatch", help="run folder of the mismatch samples (default: RUN)")
    args = parser.parse_args(argv)
    run = Path(args.run)
    samples_run = Path(args.mismatch or args.run)
    output = Path(args.output)

    # every data file is read before anything is drawn
    try:
        if not run.is_dir():
            raise CurveError(f"run folder {run} is missing")
        corners = corner_names()
        corner_list = " ".join(corners)
        extracted = view(run)
        data = {
            "transfer": transfer_levels(run, corners),
            "open_loop": open_loop(run, corners),
            "loop_gain": loop_gain(run, corners),
            "step": steps(run, corners),
            "supply": supply(run, corners),
            "mismatch": mismatch(samples_run, corners),
        }
        samples_view = view(samples_run)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1

    output.mkdir(parents=True, exist_ok=True)
    source = f"drawn by doc/curves.py from {shown(run)}"
    draw_transfer(data["transfer"], corners,
                  f"{source}, transfer bench, {corner_list}, {extracted}",
                  output / "curve_transfer.png")
    draw_bode(data["open_loop"], corners,
              f"{source}, model bench (ac_transistors, aol), {corner_list}, {extracted}",
              "Open-loop gain, loaded, SENSE_P = 0.8 V", "gain (dB)",
              output / "curve_open_loop.png")
    draw_bode(data["loop_gain"], corners,
              f"{source}, loop bench, {corner_list}, {extracted}",
              "Loop gain at SENSE_P = 0.5 V, crossover marked", "loop gain (dB)",
              output / "curve_loop_gain.png", crossover=True)
    draw_step(data["step"], corners,
              f"{source}, model bench (settle bench step), {corner_list}, "
              f"{extracted} (solid) and model (dashed)",
              output / "curve_step.png")
    draw_supply(data["supply"], corners,
                f"{source}, model bench (ac, psr_m), {corner_list}, "
                f"{extracted} (solid) and model (dashed)",
                output / "curve_supply.png")
    draw_mismatch(*data["mismatch"],
                  f"drawn by doc/curves.py from {shown(samples_run)}, transfer bench, {MISMATCH_CORNER}, "
                  f"{len(data['mismatch'][0])} samples, {samples_view}",
                  output / "curve_mismatch.png")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
