# ----------------------------------------------------------------------------
# lc_unchopped.py    offset of the devices between CH2 and CH2L
# ----------------------------------------------------------------------------
# Command bench: a copy of lc_gain carries a gate source on every device
# between CH2 and CH2L, and each device in turn is offset by one sigma of
# its threshold, in both held phases. The mean of the two phases is the
# device's unchopped share, referred to the shunt.

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.margins import statements

ROOT = Path(__file__).resolve().parent.parent
HELD = ROOT / "benches" / "lc_held.spice"
GAIN = 25

# devices between CH2 and CH2L, by their instance name in lc_gain
DEVICES = ["XPCASL", "XPCASR", "XFLOATPL", "XFLOATNL", "XNCASL", "XNCASR",
           "XAUXL", "XAUXR", "XLDL", "XLDR"]
PELGROM = re.compile(r"(?im)^\.param\s+sg13g2_lv_(nmos|pmos)_delvto_mm\s*=\s*(\S+)")
SIZE = re.compile(r"(?i)\b(w|l)\s*=\s*([0-9.eE+-]+)u\b")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist copy
# ----------------------------------------------------------------------------

def subcircuit(text, name):
    lines = statements(text)
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise BenchError(f"the netlist defines {name} {len(starts)} times")
    for end in range(starts[0], len(lines)):
        if re.match(r"(?i)\.ends\b", lines[end]):
            return lines[starts[0]:end + 1]
    raise BenchError(f"{name} has no .ends")


def pelgrom(kit_text):
    """Threshold mismatch coefficients of the kit, V um."""
    found = {kind.lower(): float(value) for kind, value in PELGROM.findall(kit_text)}
    if set(found) != {"nmos", "pmos"}:
        raise BenchError("the kit's sg13_lv threshold mismatch coefficients were not found")
    return found


def offset_copy(lines, coefficients):
    """lc_gain_offset: lc_gain with a gate source on each watched device.
    Returns its lines and {device: sigma in V}."""
    sigma = {}
    body = []
    for line in lines[1:-1]:
        fields = line.split(";")[0].split()
        if fields and fields[0].upper() in DEVICES:
            device = fields[0].upper()
            kind = re.search(r"sg13_lv_(nmos|pmos)", line, re.I)
            sizes = dict((key.lower(), float(value)) for key, value in SIZE.findall(line))
            if kind is None or set(sizes) != {"w", "l"}:
                raise BenchError(f"cannot read the type and size of {device}")
            sigma[device] = coefficients[kind.group(1).lower()] / math.sqrt(sizes["w"] * sizes["l"])
            gate = fields[2]
            fields[2] = f"gate_{device}"
            body.append(" ".join(fields))
            body.append(f"Voffset_{device} gate_{device} {gate} {{offset_{device.lower()}}}")
        else:
            body.append(line)
    missing = set(DEVICES) - set(sigma)
    if missing:
        raise BenchError(f"lc_gain has no {', '.join(sorted(missing))}")
    header = lines[0].split()
    header[1] = "lc_gain_offset"
    header += [f"offset_{device.lower()}=0" for device in DEVICES]
    return [" ".join(header)] + body + [".ends lc_gain_offset"], sigma


def held_copy():
    """lc_held_offset: the held-phase wiring around lc_gain_offset."""
    lines = subcircuit(HELD.read_text(), "lc_held")
    passed = " ".join(f"offset_{device.lower()}={{offset_{device.lower()}}}" for device in DEVICES)
    result = []
    for line in lines:
        if re.match(r"(?i)\.subckt\s+lc_held\s", line):
            line = line.replace("lc_held", "lc_held_offset", 1) + " " + " ".join(
                f"offset_{device.lower()}=0" for device in DEVICES)
        elif re.match(r"(?i)\.ends", line):
            line = ".ends lc_held_offset"
        elif re.search(r"\blc_gain\s*$", line):
            line = re.sub(r"\blc_gain\s*$", f"lc_gain_offset {passed}", line)
        result.append(line)
    if not any("lc_gain_offset" in line for line in result[1:-1]):
        raise BenchError("lc_held places no lc_gain")
    return result


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def copies(sigma):
    """(name, crossed, device or None) of every copy."""
    found = []
    for device in [None] + DEVICES:
        for crossed in (0, 1):
            found.append((f"{(device or 'base').lower()}_{crossed}", crossed, device))
    return found


def deck(header, netlist, gain_copy, held, sigma):
    lines = ["* unchopped offsets, one sigma each", f".include {header}", f".include {netlist}"]
    lines += gain_copy + held
    lines += ["Vsn sn 0 {common_mode}", "Vsp sp 0 {common_mode}", "Vref vr 0 {vref}",
              "Vdd VDD 0 {vdd}"]
    for name, crossed, device in copies(sigma):
        offset = f" offset_{device.lower()}={sigma[device]:.6g}" if device else ""
        lines += [f"Rsp_{name} sp shunt_p_{name} 1", f"Rsn_{name} sn shunt_n_{name} 1",
                  f"Rvr_{name} vr vref_{name} 1", f"Rl_{name} out_{name} 0 {{rload}}",
                  f"Xnet_{name} shunt_p_{name} shunt_n_{name} vref_{name} out_{name} "
                  f"inp_{name} inn_{name} 0 lc_network",
                  f"Xamp_{name} VDD 0 inp_{name} inn_{name} out_{name} lc_held_offset "
                  f"crossed={crossed}{offset}"]
    # reference current, on a replica of XR1 in ls_reference
    lines += ["Eiref iref_copy 0 xamp_base_0.xref.degeneration 0 1", "Viref iref_copy iref_top 0",
              "Xiref iref_top 0 0 rppd w=2u l=128u b=0"]
    lines += [".control", "set num_threads=1", "op", "let iref_ua = abs(i(Viref))*1e6",
              'echo "iref_ua = $&iref_ua"']
    lines += [f'echo "out_{name} = $&v(out_{name})"' for name, _, _ in copies(sigma)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def outputs(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^out_{name} = (\S+)\s*$", log)
        if len(found) != 1:
            raise BenchError(f"ngspice printed out_{name} {len(found)} times")
        values[name] = float(found[0])
    return values


def measure(values, sigma):
    """(figures, sigma at the shunt) from the outputs of every copy."""
    figures = []
    total = 0.0
    for device in DEVICES:
        shift = [values[f"{device.lower()}_{crossed}"] - values[f"base_{crossed}"]
                 for crossed in (0, 1)]
        error = (shift[0] + shift[1]) / 2 / GAIN
        figures += [(f"sigma_{device.lower()}_mv", sigma[device] * 1e3),
                    (f"error_{device.lower()}_uv", error * 1e6)]
        total += error ** 2
    return figures + [("sigma_uv", math.sqrt(total) * 1e6)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

    gain_copy, sigma = offset_copy(subcircuit(netlist.read_text(), "lc_gain"),
                                   pelgrom(kit.read_text()))
    text = deck(header, netlist, gain_copy, held_copy(), sigma)
    (folder / "lc_unchopped.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "lc_unchopped.sp"], cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "lc_unchopped.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise BenchError(f"ngspice failed, see {folder / 'lc_unchopped.log'}")
    values = outputs(log, [name for name, _, _ in copies(sigma)])
    iref = re.findall(r"(?m)^iref_ua = (\S+)\s*$", log)
    if len(iref) != 1:
        raise BenchError("ngspice printed no reference current")
    print(f"iref_ua = {float(iref[0]):.6g}")
    for name, value in measure(values, sigma):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"lc_unchopped: {error}", file=sys.stderr)
        sys.exit(1)
