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


def member_devices(text, cell, call):
    """Devices of one template call: those on its drain, gate, source and
    body nets, with drain and source in either order."""
    nets = (call.drain, call.gate, call.source, call.body)
    swapped = (call.source, call.gate, call.drain, call.body)
    return [device for device in devices(text, cell)
            if tuple(device[1:5]) in (nets, swapped)]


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


def source_device(text, cell, call, stack, named):
    """The device of a member's first unit that is next to its source.

    For a stack that is the device with the member's gate and body whose
    other terminal is an inner node of the stack, which no template call
    names.
    """
    if stack == 1:
        found = member_devices(text, cell, call)
    else:
        found = [device for device in devices(text, cell)
                 if device[2] == call.gate and device[4] == call.body
                 and call.source in (device[1], device[3])
                 and ({device[1], device[3]} - {call.source}).isdisjoint(named)]
    if len(found) != call.units:
        raise SpiceError(f"{len(found)} devices of {call.name} next to its "
                         f"source in {cell}, for {call.units} units")
    return found[0]


def probes_by_nets(text, probes):
    """The hand model's probes with each block device found by its nets in
    `text`, for a netlist whose blocks may be extracted."""
    from .circuit import load_circuit
    from .floorplan import block_nets, template_calls
    from .handmodel import BLOCK
    from .kit import load_kit

    kit = load_kit("sky130A")
    calls, named, stacks = {}, {}, {}
    for block, cell in BLOCK_CELLS.items():
        circuit = load_circuit(BLOCK / f"{cell}.yaml")
        groups = template_calls(kit, circuit)
        named[cell] = block_nets(groups)
        for set_name, group in groups.items():
            for call in group:
                calls[(block, call.name)] = call
                stacks[(block, call.name)] = circuit.sets[set_name].stack \
                    if set_name in circuit.sets else 1
    found = {}
    for member, (block, device, model) in probes.items():
        if block not in BLOCK_CELLS:
            found[member] = (block, device, model)
            continue
        cell = BLOCK_CELLS[block]
        key = (block, member)
        name = source_device(text, cell, calls[key], stacks[key],
                             named[cell])[0]
        found[member] = (block, name, model)
    return found
