# ----------------------------------------------------------------------------
# fit.py    model bench, fit and check at one corner
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.wrdata import DataError, columns, constant, format_figures, read
from model import fitting
from model.fitting import FitError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LEAVES = ["ls_reference", "ls_bias", "ls_gain", "ls_output", "ls_network"]
AMPLIFIER = "ls_amplifier"

# network and fit point
BETA = 100e3 / 150e3                 # R3 / (R3 + R4)
VO0  = 0.5                           # OUT at SENSE_P = 0.8 V, V
ROUT = 10.0                          # ohm, small against the load
CIN_AT_CROSSOVER = 1.0               # input read at the loop crossover

# supply-coupling band and bound
SUPPLY_BAND_HZ  = (1e3, 10e6)
SUPPLY_BOUND_DB = 3.0
FLAT_HZ         = 1e15               # supply zero and pole of a flat supply path

# outputs at the operating point, V
# A failed operating point turns silently into a transient one, so every run
# must show the amplifier at its ideal output before its data are used.
OP_OUTPUTS     = {"op_out_o_v": 0.5, "op_out_l_v": 0.35, "op_out_m_v": 0.5, "op_out_h_v": 0.65}
OP_STEP_OUTPUT = 0.35
OP_TOLERANCE_V = 5e-3

# runs of benches/model_start.sp: SENSE_P's six levels, V, from ngspice's own
# operating point at the first; the transistors must start at VREF + SENSE_P / 2
START_RUNS = {
    "low":  (0.5, 1.0, 0.5, 0.6, 1.1, 0.6),
    "high": (1.1, 0.6, 1.1, 1.0, 0.5, 1.0),
    "rail": (0.0, 1.1, 0.6, 1.1, 1.0, 0.5),
}
VREF_V = 0.1

# DC loads on OUT of the open-loop copy, A
# They span the output current of a slewing 0.25 V step into the load
# capacitance, in both directions.
LOAD_CURRENTS_A = (-50e-6, 50e-6)
LOAD_MARK       = "{iload}"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def settle_step(text):
    """The settle bench's step lines and its transient line."""
    marks = re.search(r"(?ms)^\* ---- step[^\n]*\n(.*?)^\* ---- end of step\s*$", text)
    if not marks:
        raise BenchError("benches/settle.sp has no step marks")
    transient = re.findall(r"(?m)^tran .*$", text)
    if len(transient) != 1:
        raise BenchError("benches/settle.sp needs exactly one tran line")
    return marks.group(1), transient[0]


def deck(template, header, includes, amplifier, step=None, levels=None):
    """A deck from a bench template: the corner's header, the netlists and
    the amplifier's lines, if any; for the step deck, the settle bench's
    step; for the start deck, its levels."""
    text = template.replace(".include ../", f".include {ROOT}/")
    title, rest = text.split("\n", 1)
    if "* amplifier\n" not in rest:
        raise BenchError("a model bench deck has no amplifier line")
    rest = rest.replace("* amplifier\n", amplifier, 1)
    if step is not None:
        lines, transient = step
        if "* step\n" not in rest or "* transient\n" not in rest:
            raise BenchError("benches/model_step.sp has no step or transient line")
        rest = rest.replace("* step\n", lines, 1).replace("* transient\n", transient + "\n", 1)
    if levels is not None:
        if "* levels\n" not in rest:
            raise BenchError("benches/model_start.sp has no levels line")
        values = " ".join(f"level{k}={value:g}" for k, value in enumerate(levels))
        rest = rest.replace("* levels\n", f".param {values}\n", 1)
    head = "".join(f".include {path}\n" for path in [header, *includes])
    return f"{title}\n{head}{rest}"


def load_probe(text):
    """The model_ac.sp deck with a 0 V source that reads the current OUT of
    copy o sources, printed as op_iout_o_a, and a DC load on that OUT of
    LOAD_MARK amperes."""
    amplifier = "Xampo vddo 0 inpo_a inno_a outo eno ls_amplifier\n"
    echo = 'echo "op_out_h_v = $&op_out_h_v"\n'
    if amplifier not in text or echo not in text:
        raise BenchError("benches/model_ac.sp has no copy o or no output echo to extend")
    text = text.replace(amplifier, amplifier.replace(" outo ", " outo_a ")
                        + "Vouto outo_a outo 0\n"
                        + f"Iloado outo 0 dc {LOAD_MARK}\n")
    return text.replace(echo, echo + "let op_iout_o_a = i(Vouto)\n"
                        + 'echo "op_iout_o_a = $&op_iout_o_a"\n')


def model_card(parameters):
    """The ls_amplifier subcircuit as the Verilog-A model with these parameters."""
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return (f".model ls_amplifier_fit ls_amplifier_model {values}\n"
            ".subckt ls_amplifier VDD VSS INP INN OUT EN\n"
            "Namp VDD VSS INP INN OUT ls_amplifier_fit\n"
            ".ends ls_amplifier\n")


def printed(log, names):
    """{name: value} of 'name = number' lines in an ngspice log."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(found) != 1:
            raise BenchError(f"ngspice printed {name} {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} printed as {found[0]}") from None
    return values


def ngspice(folder, name, text):
    """Run one deck in folder and return its log; an error or an aborted
    analysis fails the run."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if (run.returncode != 0 or re.search(r"(?im)^\s*error", log)
            or re.search(r"(?i)interrupted|aborted|too small", log)):
        raise BenchError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    return log


def simulate(folder, name, text, data):
    """Run one deck in folder; return its log and the data file it wrote."""
    target = folder / data
    if target.exists():
        target.unlink()
    log = ngspice(folder, name, text)
    try:
        data = read(target)
    except DataError as error:
        raise BenchError(f"{name}: {error}") from None
    # kept under the run's own name, for reading after the run
    target.replace(folder / f"{name}.txt")
    return log, data


def check_outputs(log, expected, view):
    for name, value in printed(log, expected).items():
        if abs(value - expected[name]) > OP_TOLERANCE_V:
            raise BenchError(f"{view}: {name} is {value:.4f} V, not {expected[name]} V "
                             "(operating point failed or amplifier mis-biased)")


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def defined(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def without_subcircuit(text, name):
    """The netlist less the definition of one subcircuit."""
    kept, inside = [], False
    for line in text.splitlines(keepends=True):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif inside and head == ".ends":
            inside = False
            continue
        if not inside:
            kept.append(line)
    return "".join(kept)


def missing_schematics(text):
    """Schematics of the blocks that a netlist lacks, since the configuration
    does not list them. A netlist with ls_amplifier (the flat extraction)
    already holds the four leaves under it, so at most ls_network is added."""
    present = defined(text)
    blocks = ["ls_network"] if AMPLIFIER in present else LEAVES
    return [ROOT / "ip" / f"{block}.spice" for block in blocks if block not in present]


def model_netlist(netlist, folder):
    """The netlist for runs of the fitted model: a copy without its own
    ls_amplifier in folder, where it has one.

    ngspice keeps the first of two definitions of a subcircuit and only
    warns in its log. The netlist comes before the card, so its ls_amplifier
    would stand in for the model.
    """
    text = netlist.read_text()
    if AMPLIFIER not in defined(text):
        return netlist
    copy = folder / "cells_without_amplifier.spice"
    copy.write_text(without_subcircuit(text, AMPLIFIER))
    return copy


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Corner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header = folder, header
        self.templates = {name: (BENCHES / f"model_{name}.sp").read_text()
                          for name in ("ac", "dc", "step", "start")}
        self.templates["ac"] = load_probe(self.templates["ac"])
        self.step = settle_step((BENCHES / "settle.sp").read_text())
        text = netlist.read_text()
        self.netlists = [netlist, *missing_schematics(text)]
        self.model_netlists = [model_netlist(netlist, folder), *self.netlists[1:]]

        # transistors: the netlist's own ls_amplifier, else its schematic
        self.transistor_lines = ("" if AMPLIFIER in defined(text)
                                 else f".include {ROOT}/ip/{AMPLIFIER}.spice\n")

    def run(self, bench, view, card=None, load=0.0, levels=None):
        """One run of a bench on the transistors, or on the model's card; the
        AC bench with a DC load of load amperes on OUT of its copy o, the
        start bench with its levels."""
        step = self.step if bench == "step" else None
        template = self.templates[bench].replace(LOAD_MARK, f"{load:.9g}")
        if card is None:
            text = deck(template, self.header, self.netlists, self.transistor_lines, step, levels)
        else:
            text = deck(template, self.header, self.model_netlists, card, step, levels)
        return simulate(self.folder, f"{bench}_{view}", text, f"model_{bench}.txt")


def transistor_runs(corner):
    log, ac = corner.run("ac", "transistors")
    check_outputs(log, OP_OUTPUTS, "transistors")
    iq = printed(log, ["op_iout_o_a"])["op_iout_o_a"]
    _, dc = corner.run("dc", "transistors")
    log, step = corner.run("step", "transistors")
    check_outputs(log, {"op_out_v": OP_STEP_OUTPUT}, "transistors")
    return ac, dc, step, iq


def load_fit(corner, wide, iq):
    """kq and kw of the pole pair from open-loop runs of the transistors
    with DC loads on OUT, and the pair of each run."""
    currents, q0, f0 = [iq], [wide["q0"]], [wide["f0_hz"]]
    for k, load in enumerate(LOAD_CURRENTS_A):
        log, ac = corner.run("ac", f"transistors_load{k + 1}", load=load)
        check_outputs(log, OP_OUTPUTS, f"transistors with {load * 1e6:g} uA on OUT")
        frequency, aol = columns(ac, "frequency", complex_names=("aol",))
        loop = fitting.open_loop(frequency, aol, BETA)
        pair = fitting.wide_loop(frequency, aol, loop)
        currents.append(printed(log, ["op_iout_o_a"])["op_iout_o_a"])
        q0.append(pair["q0"])
        f0.append(pair["f0_hz"])
    found = fitting.load_dependence(currents, q0, f0, iq)
    return dict(found, iq=iq, currents=currents, q0=q0, f0=f0)


def fit(ac, dc, step, vdd):
    """The model's parameters from the transistor runs, and the fit's own figures."""
    frequency, aol, i_p, i_n, v_p, v_n = columns(
        ac, "frequency", complex_names=("aol", "iinp", "iinn", "vinp", "vinn"))
    loop = fitting.open_loop(frequency, aol, BETA)
    wide = fitting.wide_loop(frequency, aol, loop)
    ccm, cdif = fitting.input_capacitance(frequency, i_p, i_n, v_p, v_n,
                                          CIN_AT_CROSSOVER * loop["crossover_hz"])
    vd, out = columns(dc, "vd", "out")
    limits = fitting.dc_transfer(vd, out, vdd, VO0)
    time, out, stim = columns(step, "time", "out", "stim")
    rise, fall = fitting.slew_rates(time, out, stim)
    core = fitting.model_parameters(loop["a0"], wide["fp1_hz"], limits["vos"], limits, vdd, VO0)
    parameters = {
        "a0": core["a0"], "fp1": core["fp1"], "fp2": wide["fp2_hz"], "fz": wide["fz_hz"],
        "fp3": wide["fp2_hz"], "f0": wide["f0_hz"], "q0": wide["q0"],
        "kq": 0.0, "kw": 0.0, "iq": 0.0, "sr_rise": rise,
        "sr_fall": fall, "vos": core["vos"], "vo0": VO0,
        "dhi": limits["dhi"], "dlo": limits["dlo"], "shi": limits["shi"], "slo": limits["slo"],
        "kr": 0.0, "taur": 1e-7, "vsup": vdd, "kin": 0.0, "kout": 0.0, "fzs": FLAT_HZ, "fps": FLAT_HZ,
        "rout": ROUT, "ccm": ccm, "cdif": cdif,
    }
    return parameters, dict(loop, wide=wide), limits


def supply_fit(corner, parameters, measured):
    """kin, kout and the supply path's zero and pole, from three runs of the
    model: with no supply term, with kin = 1 and with a flat kout = 1."""
    frequency = measured["frequency"]
    runs = []
    for kin, kout in [(0.0, 0.0), (1.0, 0.0), (0.0, 1.0)]:
        trial = dict(parameters, kin=kin, kout=kout, fzs=FLAT_HZ, fps=FLAT_HZ)
        _, ac = corner.run("ac", f"model_kin{kin:g}_kout{kout:g}", model_card(trial))
        if not np.array_equal(ac["frequency"], frequency):
            raise BenchError("the model's AC sweep differs from the transistors'")
        runs.append(ac["psr_m"])
    return fitting.supply_coupling(frequency, measured["psr_m"], *runs, SUPPLY_BAND_HZ)


def recovery_fit(corner, parameters, step):
    """kr and taur from the transistors' rising edges, by runs of the model's step."""
    grids = fitting.recovery_grids(step["time"], step["out"], step["stim"])

    def residual(kr, taur):
        card = model_card(dict(parameters, kr=kr, taur=taur))
        _, trial = corner.run("step", "model_recovery", card)
        return fitting.recovery_residual(grids, trial["time"], trial["out"])

    return fitting.recovery(residual)


def start_comparison(corner, card):
    """Figures of the start runs: each of START_RUNS on the transistors and
    on the model, compared at the operating point, at the end of every level
    and in the settling time of every edge."""
    figures, level_errors, settle_errors = [], [], []
    for name, levels in START_RUNS.items():
        runs = {}
        for view, lines in (("transistors", None), ("model", card)):
            log, data = corner.run("start", f"{name}_{view}", lines, levels=levels)
            if lines is None:
                check_outputs(log, {"op_out_v": VREF_V + levels[0] / 2}, f"transistors, start {name}")
            runs[view] = printed(log, ["op_out_v"])["op_out_v"], data
        (op_t, ref), (op_m, mod) = runs["transistors"], runs["model"]
        band = constant(ref["band"], "band")
        reference = fitting.edge_times(ref["time"], ref["out"], ref["stim"], band)
        model = fitting.followed_times(mod["time"], mod["out"], mod["stim"], band)
        worst, _ = fitting.settle_error(reference, model)
        ends = [abs(np.interp(when, mod["time"], mod["out"]) - out)
                for when, out in fitting.level_ends(ref["time"], ref["out"], ref["stim"])]
        level = max(abs(op_m - op_t), *ends)
        figures += [(f"start_{name}_transistor_op_v", op_t), (f"start_{name}_model_op_v", op_m)]
        for (edge, t_ref), (_, t_model) in zip(reference, model):
            edge = edge[len("settle_"):-len("_us")]
            figures += [(f"start_{name}_transistor_{edge}_us", t_ref * 1e6),
                        (f"start_{name}_model_{edge}_us", t_model * 1e6)]
        figures += [(f"start_{name}_level_error_mv", level * 1e3),
                    (f"start_{name}_settle_error_pct", worst)]
        level_errors.append(level)
        settle_errors.append(worst)
    figures += [("start_level_error_mv", max(level_errors) * 1e3),
                ("start_settle_error_pct", max(settle_errors))]
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = Corner(folder, os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"]))

    ac, dc, step, iq = transistor_runs(corner)
    parameters, loop, limits = fit(ac, dc, step, vdd)
    load = load_fit(corner, loop["wide"], iq)
    parameters.update(kq=load["kq"], kw=load["kw"], iq=iq)
    supply = supply_fit(corner, parameters, ac)
    parameters.update(kin=supply["kin"], kout=supply["kout"], fzs=supply["fzs_hz"],
                      fps=supply["fps_hz"])
    kr, taur, recovery_rms = recovery_fit(corner, parameters, step)
    parameters.update(kr=kr, taur=taur)
    card = model_card(parameters)
    (folder / "ls_amplifier_fit.spice").write_text(card)

    # the fitted model on the same sweep and the same step
    log, model_ac = corner.run("ac", "model", card)
    check_outputs(log, OP_OUTPUTS, "model")
    frequency = ac["frequency"]
    levels = ("psr_l", "psr_m", "psr_h")
    psr_error = fitting.worst_band_error_db(frequency, [model_ac[name] for name in levels],
                                            [ac[name] for name in levels], SUPPLY_BAND_HZ)
    log, model_step = corner.run("step", "model", card)
    check_outputs(log, {"op_out_v": OP_STEP_OUTPUT}, "model")
    _, model_dc = corner.run("dc", "model", card)
    own = fitting.dc_transfer(*columns(model_dc, "vd", "out"), vdd, VO0)
    band = constant(step["band"], "band")
    reference = fitting.edge_times(step["time"], step["out"], step["stim"], band)
    model = fitting.edge_times(model_step["time"], model_step["out"], model_step["stim"], band)
    worst, errors = fitting.settle_error(reference, model)

    figures = [
        ("a0_at_hz", ac["frequency"][0]),
        ("transistor_a0_db", 20 * np.log10(loop["a0"])),
        ("a0_db", 20 * np.log10(parameters["a0"])),
        ("fp1_hz", parameters["fp1"]),
        ("fp2_mhz", parameters["fp2"] / 1e6),
        ("fz_mhz", parameters["fz"] / 1e6),
        ("fp3_mhz", parameters["fp3"] / 1e6),
        ("f0_mhz", parameters["f0"] / 1e6),
        ("q0", parameters["q0"]),
        ("iq_ua", iq * 1e6),
        ("kq_per_ma", parameters["kq"] * 1e-3),
        ("kw_per_ma", parameters["kw"] * 1e-3),
        ("load_fit_rms", load["fit_rms"]),
        ("gbw_mhz", parameters["a0"] * parameters["fp1"] / 1e6),
        ("open_loop_fit_rms_db", loop["fit_rms_db"]),
        ("resonance_peak_mhz", loop["wide"]["peak_hz"] / 1e6),
        ("wide_band_mhz", loop["wide"]["band_hz"] / 1e6),
        ("wide_fit_rms_db", loop["wide"]["fit_rms_db"]),
        ("wide_fit_crossover_band_rms_db", loop["wide"]["crossover_band_rms_db"]),
        ("slew_window_ns", fitting.SLEW_WINDOW_S * 1e9),
        ("sr_rise_v_per_us", parameters["sr_rise"] / 1e6),
        ("sr_fall_v_per_us", parameters["sr_fall"] / 1e6),
        ("recovery_window_low", fitting.RECOVERY_WINDOW[0]),
        ("recovery_window_high", fitting.RECOVERY_WINDOW[1]),
        ("kr", parameters["kr"]),
        ("taur_ns", parameters["taur"] * 1e9),
        ("recovery_fit_rms", recovery_rms),
        ("vos_at_out_v", VO0),
        ("transistor_vos_uv", limits["vos"] * 1e6),
        ("vos_uv", parameters["vos"] * 1e6),
        ("dhi_mv", parameters["dhi"] * 1e3),
        ("dlo_mv", parameters["dlo"] * 1e3),
        ("shi_mv", parameters["shi"] * 1e3),
        ("slo_mv", parameters["slo"] * 1e3),
        ("model_vos_uv", own["vos"] * 1e6),
        ("model_dhi_mv", own["dhi"] * 1e3),
        ("model_dlo_mv", own["dlo"] * 1e3),
        ("cin_at_mhz", CIN_AT_CROSSOVER * loop["crossover_hz"] / 1e6),
        ("ccm_pf", parameters["ccm"] * 1e12),
        ("cdif_pf", parameters["cdif"] * 1e12),
        ("kin", parameters["kin"]),
        ("kout", parameters["kout"]),
        ("fzs_mhz", parameters["fzs"] / 1e6),
        ("fps_mhz", parameters["fps"] / 1e6),
        ("supply_fit_rms_db", supply["fit_rms_db"]),
        ("supply_band_low_khz", SUPPLY_BAND_HZ[0] / 1e3),
        ("supply_band_high_mhz", SUPPLY_BAND_HZ[1] / 1e6),
        ("supply_error_db", psr_error),
        ("supply_bound_db", SUPPLY_BOUND_DB),
    ]
    for k, (current, q0, f0) in enumerate(zip(load["currents"], load["q0"], load["f0"])):
        figures += [(f"load{k}_iout_ua", current * 1e6), (f"load{k}_q0", q0),
                    (f"load{k}_f0_mhz", f0 / 1e6)]
    for (name, t_ref), (_, t_model) in zip(reference, model):
        figures.append((name.replace("settle_", "transistor_"), t_ref * 1e6))
        figures.append((name.replace("settle_", "model_"), t_model * 1e6))
    figures += [(f"error_{name[len('settle_'):-len('_us')]}_pct", value) for name, value in errors]
    figures.append(("settle_error_pct", worst))
    figures += start_comparison(corner, card)
    print("\n".join(format_figures(figures)))
    if psr_error > SUPPLY_BOUND_DB:
        raise BenchError(f"the model's supply coupling is {psr_error:.2f} dB off the transistors' "
                         f"in {SUPPLY_BAND_HZ[0]:g} to {SUPPLY_BAND_HZ[1]:g} Hz, "
                         f"beyond {SUPPLY_BOUND_DB} dB")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, DataError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
