# ---------------------------------------------------------------------------
# nodeset.py  nodeset files of vthref for the swept benches
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CELL     = "vthref"
INSTANCE = "xdut"
NETLIST  = ROOT / "views" / "sky130A" / "vthref.spice"
NETS     = ROOT / "benches" / "vthref_nodeset.inc"
TAKE     = ROOT / "benches" / "vthref_nodeset_take.inc"
TRIM     = re.compile(r"trim\d+")
MOS      = re.compile(r"[np](fet|mos)", re.IGNORECASE)
RAILS    = {"0", "gnd"}
COMMAND  = "python3 benches/nodeset.py"
PROBE    = re.compile(rf"(?<![\w.@]){INSTANCE}\.[a-z0-9_]+(?:\.[a-z0-9_]+)*", re.IGNORECASE)


class NodesetError(Exception):
    pass


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NodesetError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def positional(line):
    return [word for word in line.lower().split() if "=" not in word]


def subcircuits(text):
    """Pins and body lines of each subcircuit, by lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = positional(line)
        if words[0] == ".subckt":
            if current is not None:
                raise NodesetError(f"subcircuit {current} has no .ends")
            if len(words) < 2:
                raise NodesetError(f"unnamed subcircuit: {line}")
            current = words[1]
            if current in found:
                raise NodesetError(f"subcircuit {current} is defined twice")
            found[current] = {"pins": words[2:], "body": []}
        elif words[0] == ".ends":
            if current is None:
                raise NodesetError(".ends without .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            found[current]["body"].append(words)
    if current is not None:
        raise NodesetError(f"subcircuit {current} has no .ends")
    return found


def placed_devices(cells, top=CELL, instance=INSTANCE):
    """Kit devices under the top cell, with their nets named as ngspice names them.

    A net inside the top cell comes back as INSTANCE.NET, a pin of the top
    cell as the bare pin name and ground as None. Each device is a dict:
    kind "mos" has nets drain, gate, source and body, any other its nets in
    order; cell and words are the subcircuit and the line that hold it, and
    path is the instance path of that subcircuit (INSTANCE for the top cell).
    """
    if top not in cells:
        raise NodesetError(f"no .subckt {top} in the netlist")
    found = []

    def walk(name, path, outside, depth):
        if depth > 20:
            raise NodesetError(f"subcircuits under {top} nest too deep")

        def net(word):
            if word in RAILS:
                return None
            return outside[word] if word in outside else f"{path}.{word}"

        for words in cells[name]["body"]:
            element = words[0]
            if element.startswith("x"):
                model, nets = words[-1], [net(word) for word in words[1:-1]]
                if model in cells:
                    pins = cells[model]["pins"]
                    if len(pins) != len(nets):
                        raise NodesetError(f"{element} in {name} has {len(nets)} nets, "
                                           f"{model} has {len(pins)} pins")
                    walk(model, f"{path}.{element}", dict(zip(pins, nets)), depth + 1)
                    continue
                kind = "mos" if MOS.search(model) and len(nets) == 4 else "other"
            elif element.startswith("m") and len(words) >= 6:
                kind, model, nets = "mos", words[5], [net(word) for word in words[1:5]]
            elif element[0] in "rcldvi" and len(words) >= 3:
                kind, model, nets = "other", None, [net(word) for word in words[1:3]]
            else:
                raise NodesetError(f"{name}: element {element} is not read here")
            found.append({"kind": kind, "nets": nets, "cell": name, "path": path,
                          "words": words, "model": model})

    walk(top, instance, {pin: pin for pin in cells[top]["pins"]}, 0)
    return found


def devices(cells, top=CELL, instance=INSTANCE):
    """Kind and nets of each device under the top cell (see placed_devices)."""
    return [(device["kind"], device["nets"])
            for device in placed_devices(cells, top, instance)]


# ---------------------------------------------------------------------------
# Nets to hold
# ---------------------------------------------------------------------------

def stack_nets(found):
    """Nets that join two channels and touch nothing else."""
    roles = {}
    for kind, nets in found:
        names = ("channel", "gate", "channel", "body") if kind == "mos" else ("other",) * len(nets)
        for net, role in zip(nets, names):
            roles.setdefault(net, []).append(role)
    return {net for net, found_roles in roles.items() if found_roles == ["channel", "channel"]}


def code_nets(found, trims):
    """Nets that the trim code alone sets.

    Every channel on such a net is gated by a trim pin or by another such
    net, and nothing but gates touches it otherwise.
    """
    driven = set()
    while True:
        drivers = {}
        for kind, nets in found:
            if kind == "mos":
                drain, gate, source, _ = nets
                for net in (drain, source):
                    drivers.setdefault(net, []).append(gate in trims or gate in driven)
            else:
                for net in nets:
                    drivers.setdefault(net, []).append(False)
        grown = {net for net, coded in drivers.items() if net not in trims and all(coded)}
        if grown == driven:
            return driven
        driven = grown


def held_nets(text, top=CELL, instance=INSTANCE):
    """Nets inside the top cell that the swept benches hold by nodeset.

    Nets within a stack are left out: they follow the supply in a supply
    sweep and carry no label once laid out. So are the nets that the trim
    code sets, because the tc search takes its nodeset at code 0 and then
    moves them across the supply.
    """
    cells = subcircuits(text)
    found = devices(cells, top, instance)
    trims = {pin for pin in cells[top]["pins"] if TRIM.fullmatch(pin)}
    left_out = stack_nets(found) | code_nets(found, trims)
    held = []
    for _, nets in found:
        for net in nets:
            if net and net.startswith(f"{instance}.") and net not in left_out and net not in held:
                held.append(net)
    if not held:
        raise NodesetError(f"no net inside {top} is left to hold")
    return held


def parameter(net, instance=INSTANCE):
    return "ns_" + net[len(instance) + 1:].replace(".", "_")


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def source_name(netlist):
    try:
        return Path(netlist).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return Path(netlist).name


def nets_file(held, netlist):
    names = [parameter(net) for net in held]
    if len(set(names)) != len(names):
        raise NodesetError("two nets give the same parameter name")
    lines = [f"* {NETS.name}  nodesets of the nets of {CELL}",
             f"* generated by {COMMAND} from {source_name(netlist)}",
             "* Each nodeset sits on a node of its own, which nodeset_ohms ties to",
             "* the net. The tie is 1e15 ohm while the solution is taken, so that",
             f"* the nodesets hold nothing yet, and 1 ohm once {TAKE.name}",
             "* has set them. ngspice stops at a .nodeset with a parameter on a",
             "* node that the netlist under test lacks, and the tie gives such a",
             "* net a node. The 1e15 ohm to ground keeps each pair defined and",
             "* loads the net by 1 fS.", "",
             ".param nodeset_ohms=1e15"]
    lines += [f".param {name}=0" for name in names]
    lines.append("")
    for net, name in zip(held, names):
        node = name.replace("ns_", "nsn_", 1)
        lines += [f"r{name} {net} {node} {{nodeset_ohms}}", f"r{node} {node} 0 1e15",
                  f".nodeset v({node})={{{name}}}"]
    return "\n".join(lines) + "\n"


def take_file(held, netlist):
    lines = [f"* {TAKE.name}  solution of the last analysis as the nodeset",
             f"* generated by {COMMAND} from {source_name(netlist)}",
             "* The circuit takes the new nodesets at the next reset."]
    lines += [f"alterparam {parameter(net)} = $&{net}" for net in held]
    lines.append("alterparam nodeset_ohms = 1")
    return "\n".join(lines) + "\n"


def stale_files(netlist=NETLIST):
    """Nodeset files that no longer follow the netlist, by name."""
    held = held_nets(Path(netlist).read_text())
    wanted = {NETS: nets_file(held, netlist), TAKE: take_file(held, netlist)}
    return [path.name for path, text in wanted.items()
            if not path.is_file() or path.read_text() != text]


def instance_nets(text, top=CELL, instance=INSTANCE):
    """Every net under the bench instance of the top cell, as ngspice
    names it."""
    found = devices(subcircuits(text), top, instance)
    return {net for _, nets in found for net in nets
            if net and net.startswith(f"{instance}.")}


# ---------------------------------------------------------------------------
# Probed nets
# ---------------------------------------------------------------------------

def probed(bench_text):
    """Nets inside the top cell that a bench probes or holds, in lower case.

    Comment lines are skipped. A name after @ or a dot (a device parameter
    or a source inside the instance) is no net.
    """
    lines = [line.split(";")[0] for line in bench_text.splitlines()
             if not line.lstrip().startswith("*")]
    return sorted({name.lower() for name in PROBE.findall("\n".join(lines))})


def flat_names(bench_text, netlist_text, top=CELL, instance=INSTANCE):
    """The bench text with the names that a flat top cell gives its nets.

    A flat extraction joins the instance path of a net with underscores
    (xdut.xptat.n2v becomes xdut.xptat_n2v), as sign-off renames a deck
    whose cell it extracted. A top cell that holds a subcircuit leaves the
    text as it is.
    """
    cells = subcircuits(netlist_text)
    if top not in cells:
        raise NodesetError(f"no .subckt {top} in the netlist")
    if any(words[0].startswith("x") and words[-1] in cells for words in cells[top]["body"]):
        return bench_text
    path = re.compile(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)")
    return path.sub(lambda match: match[1] + match[2].replace(".", "_"), bench_text)


def missing_probes(bench_text, netlist_text, top=CELL, instance=INSTANCE):
    """Probed nets that the netlist lacks.

    ngspice gives a node name that the netlist lacks a new, floating node,
    so a probe or a nodeset there reads or holds nothing without a message.
    """
    present = instance_nets(netlist_text, top, instance)
    return [net for net in probed(bench_text) if net not in present]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the nodeset files of vthref.")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--check", action="store_true",
                        help="only compare the files with the netlist")
    args = parser.parse_args(argv)
    try:
        held = held_nets(args.netlist.read_text())
        texts = {NETS: nets_file(held, args.netlist), TAKE: take_file(held, args.netlist)}
    except (NodesetError, OSError) as error:
        print(f"nodeset: error: {error}", file=sys.stderr)
        return 1
    if args.check:
        stale = [path.name for path, text in texts.items()
                 if not path.is_file() or path.read_text() != text]
        if stale:
            print(f"nodeset: error: {', '.join(stale)} do not match {source_name(args.netlist)}; "
                  f"run {COMMAND}", file=sys.stderr)
            return 1
        return 0
    for path, text in texts.items():
        path.write_text(text)
    print(f"{len(held)} nets held")
    return 0


if __name__ == "__main__":
    sys.exit(main())
