# ---------------------------------------------------------------------------
# extracted.py  extracted blocks in place of their schematics
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from .spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/vthref_sky130.toml"


def extract(cells, folder, config=CONFIG):
    """Build the layouts of `cells` and extract them with sign-off.

    Returns each cell's extracted subcircuit text. The layouts are made
    by the checkout's Makefile, so an out-of-date GDS is rebuilt first.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.spice").unlink(missing_ok=True)
    targets = [f"build/sky130A/{cell}.gds" for cell in cells]
    result = subprocess.run(["make", "-s", *targets], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SpiceError(f"make {' '.join(targets)} failed: "
                         f"{(result.stderr or result.stdout).strip()[-400:]}")
    result = subprocess.run(["signoff", "extract", config, *cells, "--to",
                             str(folder)], cwd=ROOT, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise SpiceError(f"signoff extract failed: "
                         f"{(result.stderr or result.stdout).strip()[-400:]}")
    found = {}
    for cell in cells:
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise SpiceError(f"signoff extract wrote no {path}")
        found[cell] = path.read_text()
    return found


def _subckt(text, cell):
    pattern = re.compile(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n?",
                         re.S | re.M | re.I)
    found = pattern.findall(text)
    return pattern, found


def substitute(netlist, extracted):
    """The netlist with each extracted subcircuit in place of its own.

    The ports of each replacement must be those of the schematic, in
    their order, because the parent cell wires its blocks by position.
    """
    for cell, text in extracted.items():
        pattern, old = _subckt(netlist, cell)
        _, new = _subckt(text, cell)
        if len(old) != 1:
            raise SpiceError(f"the netlist holds {len(old)} subcircuits "
                             f"{cell}, not one")
        if len(new) != 1:
            raise SpiceError(f"the extracted netlist of {cell} holds "
                             f"{len(new)} subcircuits {cell}, not one")
        if old[0].split("\n")[0].split()[2:] != new[0].split("\n")[0].split()[2:]:
            raise SpiceError(f"the extracted {cell} has ports "
                             f"{new[0].split(chr(10))[0].split()[2:]}, the "
                             f"schematic {old[0].split(chr(10))[0].split()[2:]}")
        body = new[0] if new[0].endswith("\n") else new[0] + "\n"
        netlist = pattern.sub(lambda _: body, netlist, count=1)
    return netlist


def devices(text, cell):
    """MOS devices of one subcircuit as (name, drain, gate, source, body,
    model), in the order written."""
    _, found = _subckt(text, cell)
    if len(found) != 1:
        raise SpiceError(f"no single subcircuit {cell} in the netlist")
    result = []
    for line in found[0].splitlines()[1:]:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and "fet" in fields[5]:
            result.append((fields[0].lower(), *fields[1:6]))
    return result


def member_chains(text, cell, call, stack, named):
    """Chains of `stack` devices of one member, from its source to its
    drain through nets that no template call names.

    Each chain is one unit. A device on the member's gate and body that
    starts at its source but ends elsewhere, or a chain of another
    length, is no unit of the member.
    """
    candidates = [device for device in devices(text, cell)
                  if device[2] == call.gate and device[4] == call.body]
    chains = []
    for start in candidates:
        if call.source not in (start[1], start[3]):
            continue
        if start[1] == start[3]:
            # a MOS capacitor joins drain and source
            if stack == 1 and call.drain == call.source:
                chains.append([start])
            continue
        chain, node = [start], start[3] if start[1] == call.source else start[1]
        while node not in named and len(chain) <= stack:
            step = [device for device in candidates if device not in chain
                    and node in (device[1], device[3])]
            if len(step) != 1:
                break
            chain.append(step[0])
            node = step[0][3] if step[0][1] == node else step[0][1]
        if node == call.drain and len(chain) == stack:
            chains.append(chain)
    return chains


def check_members(text, cell, kit_name="sky130A"):
    """Stop an extracted cell whose members differ from its block file.

    Every member must have exactly its units, each a chain of its stack
    from source to drain, and every other device must be a dummy with all
    four terminals on one net.
    """
    from .circuit import load_circuit
    from .floorplan import block_nets, template_calls
    from .handmodel import BLOCK
    from .kit import load_kit

    circuit = load_circuit(BLOCK / f"{cell}.yaml")
    groups = template_calls(load_kit(kit_name), circuit)
    named = block_nets(groups)
    found = devices(text, cell)
    used, problems = set(), []
    for set_name, calls in groups.items():
        if set_name not in circuit.sets:
            continue
        stack = circuit.sets[set_name].stack
        for call in calls:
            chains = member_chains(text, cell, call, stack, named)
            if len(chains) != call.units:
                problems.append(f"{call.name} has {len(chains)} units of "
                                f"{stack} devices, the block file {call.units}")
            used |= {device[0] for chain in chains for device in chain}
    strays = [device[0] for device in found if device[0] not in used
              and len(set(device[1:5])) > 1]
    if strays:
        problems.append(f"{len(strays)} devices belong to no member "
                        f"({', '.join(strays[:4])})")
    if problems:
        raise SpiceError(f"extracted {cell}: {'; '.join(problems)}")
    return len(used)


# ---------------------------------------------------------------------------
# Bias outputs at one point
# ---------------------------------------------------------------------------

def bias_currents(netlist, folder, process="tt", temp=27, vdd=3.3):
    """Currents of the four bias outputs of vthref in nA at the nominal
    code, with the outputs held at 0.6 V and at VDD, keyed 'low' and
    'high'."""
    from .handmodel import Sizes
    from .spice import OPTIONS, header, run

    sizes = Sizes()
    code = sizes.nominal_code
    trims = " ".join(f"trim{bit}" for bit in range(sizes.bits))
    sources = [f"vt{bit} trim{bit} 0 {vdd * ((code >> bit) & 1):g}"
               for bit in range(sizes.bits)]
    outputs = [f"vb{index} ibias{index} 0 0.6" for index in range(4)]
    prints = []
    for level, value in (("low", "0.6"), ("high", f"{vdd:g}")):
        prints += [f"alter vb{index} dc = {value}" for index in range(4)]
        prints += ["op"] + [f"let {level}{index} = -i(vb{index}) * 1e9"
                            for index in range(4)]
        prints += [f"print {level}{index}" for index in range(4)]
    deck = "\n".join([
        "* bias outputs at one point", header(process).rstrip(),
        f".option {OPTIONS}", f".temp {temp}", netlist,
        f"xdut vdd 0 vref ibias0 ibias1 ibias2 ibias3 {trims} vthref",
        f"vdd vdd 0 {vdd:g}", *sources, *outputs,
        ".control", *prints, ".endc", ".end", ""])
    log = run(deck, folder)
    found = {}
    for line in log.splitlines():
        name, sep, value = line.partition(" = ")
        name = name.strip()
        if sep and name[:-1] in ("low", "high") and name[-1:].isdigit():
            try:
                found[name] = float(value)
            except ValueError:
                raise SpiceError(f"unparsed line in {folder}/run.log: "
                                 f"{line!r}") from None
    result = {}
    for level in ("low", "high"):
        missing = [f"{level}{index}" for index in range(4)
                   if f"{level}{index}" not in found]
        if missing:
            raise SpiceError(f"{folder}/run.log does not print "
                             f"{', '.join(missing)}")
        result[level] = [found[f"{level}{index}"] for index in range(4)]
    return result


# ---------------------------------------------------------------------------
# Extractor at one point
# ---------------------------------------------------------------------------

def extractor_point(netlist, folder, process="tt", temp=27):
    """The extractor condition and the extracted voltage of vthref at the
    nominal code, with the devices of M1A and M1B found by their nets.

    Returns the condition I1/(W/L)M1A over 4·I2/(W/L)M1B, which is 1 when
    met, the voltage vdd - n3, the loop currents and the probes used.
    """
    from .handmodel import Sizes, _probes, extractor_condition, operating_point

    sizes = Sizes()
    probes = probes_by_nets(netlist, _probes(sizes))
    op = operating_point(process, temp, cells=netlist, probes=probes,
                         folder=folder)
    return {"condition": extractor_condition(sizes, op),
            "voltage": op["vdd"] - op["n3"],
            "i1": op["m1a.id"] * sizes.units("m1a"),
            "i2": op["m1b.id"] * sizes.units("m1b"), "probes": probes}


# ---------------------------------------------------------------------------
# Hand-model probes found by their nets
# ---------------------------------------------------------------------------

BLOCK_CELLS = {"xext": "vth_extractor", "xptat": "ptat_generator"}
TOP = "vthref"


def source_device(text, cell, call, stack, named):
    """The device of a member's first unit that is next to its source.

    Every unit must be a whole chain of the member's stack (see
    member_chains), so a unit that the layout cut short or joined to a
    foreign net is not counted.
    """
    chains = member_chains(text, cell, call, stack, named)
    if len(chains) != call.units:
        raise SpiceError(f"{len(chains)} devices of {call.name} next to its "
                         f"source in {cell}, for {call.units} units")
    return chains[0][0]


def is_flat(text, top=TOP):
    """True for a netlist whose top cell places no subcircuit of its own,
    as the extraction of the laid-out top cell does. benches/nodeset.py
    renames the probes of a bench by the same rule."""
    _, found = _subckt(text, top)
    if len(found) != 1:
        raise SpiceError(f"no single subcircuit {top} in the netlist")
    defined = {match.lower() for match in
               re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    return not any(words and words[0].lower().startswith("x")
                   and words[-1].lower() in defined
                   for words in map(str.split, found[0].splitlines()[1:]))


def flat_node(path):
    """The name of a hierarchical node, such as xdut.xext.n3, in a flat
    netlist of the top cell: xdut.xext_n3."""
    parts = path.split(".")
    return ".".join(parts[:2]) + "".join(f"_{part}" for part in parts[2:])


def _renamed(call, outer, instance):
    from dataclasses import replace

    def rename(net):
        return outer.get(net, f"{instance}_{net}")

    if not hasattr(call, "drain"):
        return replace(call, ends=tuple(map(rename, call.ends)),
                       substrate=rename(call.substrate))
    return replace(call, drain=rename(call.drain), gate=rename(call.gate),
                   source=rename(call.source), body=rename(call.body))


def probes_by_nets(text, probes):
    """The hand model's probes with each block device found by its nets in
    `text`, for a netlist whose blocks may be extracted, or whose whole
    top cell is."""
    from .circuit import load_circuit
    from .floorplan import block_instances, block_nets, template_calls
    from .handmodel import BLOCK
    from .kit import load_kit

    kit = load_kit("sky130A")
    flat = is_flat(text)
    top = load_circuit(BLOCK / f"{TOP}.yaml")
    wiring = {instance: dict(zip(load_circuit(BLOCK / f"{cell}.yaml").pins,
                                 nets))
              for cell, (instance, nets) in block_instances(kit, top).items()}
    calls, named, stacks = {}, {}, {}
    for block, cell in {"": TOP, **BLOCK_CELLS}.items():
        circuit = load_circuit(BLOCK / f"{cell}.yaml")
        groups = template_calls(kit, circuit)
        nets = block_nets(groups)
        if flat and block:
            nets = {wiring[block].get(net, f"{block}_{net}") for net in nets}
        named[block] = nets
        for set_name, group in groups.items():
            for call in group:
                if flat and block:
                    call = _renamed(call, wiring[block], block)
                calls[(block, call.name)] = call
                stacks[(block, call.name)] = circuit.sets[set_name].stack \
                    if set_name in circuit.sets else 1
    if flat:
        named[""] = set().union(*named.values())
    found = {}
    for member, (block, device, model) in probes.items():
        if block not in BLOCK_CELLS and not (flat and block == ""):
            found[member] = (block, device, model)
            continue
        key = (block, member)
        cell = TOP if flat else BLOCK_CELLS[block]
        name = source_device(text, cell, calls[key], stacks[key],
                             named["" if flat else block])[0]
        found[member] = ("" if flat else block, name, model)
    return found
