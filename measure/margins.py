# ----------------------------------------------------------------------------
# margins.py    saturation margins found by net, schematic or extracted
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "margins.sp"

# block, its instance in ls_amplifier, devices watched
WATCHED = [
    ("ls_gain", "xgain", ["XSINKL", "XSINKR", "XNCASL", "XNCASR", "XFLOATNL", "XTAIL", "XTAILCAS",
                          "XPSRCL", "XPSRCR", "XPCASL", "XPCASR", "XFLOATPL"]),
    ("ls_output", "xout", ["XFLOATP", "XFLOATN"]),
]
LEAVES = ["ls_reference", "ls_bias", "ls_gain", "ls_output", "ls_network"]
AMPLIFIER = "ls_amplifier"
COPIES = {"xdutl": "0.5", "xduth": "1.1"}
MOS = re.compile(r"sg13_lv_[np]mos", re.I)
ANY = re.compile(r"\S+")


class MarginError(Exception):
    pass


def statements(text):
    """Netlist lines without comments, continuations joined."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(text, kinds=MOS):
    """{name: [(instance, nodes, model)]} of the X devices of each subcircuit
    whose model or subcircuit name fits kinds, the MOS devices by default."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if plain and kinds.fullmatch(plain[-1]):
                current.append((words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower()))
    return found


def ports(text):
    """{name: [ports]} of each subcircuit."""
    found = {}
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            found[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return found


def wiring(amplifier, leaves):
    """{instance: {port: net}} of every block that ls_amplifier places, from
    the text of ip/ls_amplifier.spice and that of the leaf schematics."""
    block_ports = ports(leaves)
    found = {}
    for instance, nets, block in subcircuits(amplifier, ANY).get(AMPLIFIER, []):
        if block not in block_ports:
            raise MarginError(f"{AMPLIFIER} places {block} as {instance}, which has no schematic")
        if len(nets) != len(block_ports[block]):
            raise MarginError(f"{instance} wires {len(nets)} nets to the "
                              f"{len(block_ports[block])} ports of {block}")
        found[instance] = dict(zip(block_ports[block], nets))
    return found


def flatten(device, connections, instance):
    """The device as the flat ls_amplifier holds it: a port of its block
    becomes the amplifier net wired to it, an inner net instance_net."""
    name, nodes, model = device
    return name, [connections.get(node, f"{instance}_{node}") for node in nodes], model


def is_flat(netlist):
    """True when the netlist's ls_amplifier holds transistors of its own."""
    return bool(netlist.get(AMPLIFIER))


def missing_levels(simulated, schematics):
    """Schematics of the levels that the simulated netlist lacks, since the
    configuration does not list them; their devices join simulated. A flat
    ls_amplifier already holds the four leaves under it, so only ls_network
    can be missing then."""
    added = []
    for block in ["ls_network"] if is_flat(simulated) else LEAVES:
        if block not in simulated:
            added.append(ROOT / "ip" / f"{block}.spice")
            simulated[block] = schematics[block]
    if AMPLIFIER not in simulated:
        added.append(ROOT / "ip" / f"{AMPLIFIER}.spice")
    return added


def matches(reference, simulated):
    """Simulated instances with the reference's model and gate, and its drain and source in either order."""
    _, (drain, gate, source, *_), model = reference
    return [name for name, (d, g, s, *_), kind in simulated
            if kind == model and g == gate and {d, s} == {drain, source} and d != s]


def probes(schematics, netlist, connections=None):
    """[(figure, [ngspice expressions])] for every watched device, searched
    in the flat ls_amplifier when the netlist has one (connections from
    wiring() then map the nets), else in the block's own subcircuit."""
    flat = is_flat(netlist)
    found = []
    for block, instance, names in WATCHED:
        reference = {device[0]: device for device in schematics.get(block, [])}
        if flat:
            if instance not in (connections or {}):
                raise MarginError(f"{AMPLIFIER} places no {instance}")
            where, path = AMPLIFIER, "xamp"
        else:
            if block not in netlist:
                raise MarginError(f"{block} is not in the simulated netlist")
            where, path = block, f"xamp.{instance}"
        for name in names:
            if name.lower() not in reference:
                raise MarginError(f"{name} is not in the schematic of {block}")
            device = reference[name.lower()]
            if flat:
                device = flatten(device, connections[instance], instance)
            hits = matches(device, netlist[where])
            if not hits:
                raise MarginError(f"no device of {where} matches {name} of {block}")
            model = device[2]
            expressions = [f"1e3*(@n.{copy}.{path}.{hit}.n{model}[vds]"
                           f" - @n.{copy}.{path}.{hit}.n{model}[vdss])"
                           for copy in COPIES for hit in hits]
            found.append((f"margin_{name[1:].lower()}_mv", expressions))
    return found


def control_lines(found):
    lines = []
    for figure, expressions in found:
        lines.append(f"let {figure} = {expressions[0]}")
        lines += [f"let {figure} = min({figure}, {expression})" for expression in expressions[1:]]
        lines.append(f'echo "{figure} = $&{figure}"')
    figures = [figure for figure, _ in found]
    lines.append(f"let margin_min_mv = {figures[0]}")
    lines += [f"let margin_min_mv = min(margin_min_mv, {figure})" for figure in figures[1:]]
    lines.append('echo "margin_min_mv = $&margin_min_mv"')
    return lines


def deck(template, header, netlists, found):
    """The bench deck with absolute includes, the corner's header and the probes."""
    text = template.replace(".include ../", f".include {ROOT}/")
    title, rest = text.split("\n", 1)
    rest = rest.replace("* probes\n", "\n".join(control_lines(found)) + "\n")
    includes = "".join(f".include {path}\n" for path in [header, *netlists])
    return f"{title}\n{includes}{rest}"


def figures(log):
    """{name: value} of the 'name = number' lines; a missing or garbled margin is an error."""
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        try:
            values[name] = float(value)
        except ValueError:
            raise MarginError(f"{name} printed as {value}") from None
        if math.isnan(values[name]):
            raise MarginError(f"{name} is not a number")
    if "margin_min_mv" not in values:
        raise MarginError("ngspice printed no margin_min_mv")
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    leaves = "\n".join((ROOT / "ip" / f"{block}.spice").read_text() for block in LEAVES)
    schematics = subcircuits(leaves)
    connections = wiring((ROOT / "ip" / f"{AMPLIFIER}.spice").read_text(), leaves)
    simulated = subcircuits(netlist_path.read_text())

    netlists = [netlist_path, *missing_levels(simulated, schematics)]
    found = probes(schematics, simulated, connections)
    path = folder / "margins.sp"
    path.write_text(deck(DECK.read_text(), os.environ["SIGNOFF_HEADER"], netlists, found))
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "margins.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^error", run.stdout + run.stderr):
        raise MarginError(f"ngspice failed, see {folder / 'margins.log'}")
    for name, value in figures(run.stdout).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MarginError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
