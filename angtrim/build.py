# ---------------------------------------------------------------------------
# build.py  block YAML to Magic script, netlist and sidecar
# ---------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import jinja2

from .backends import magic
from .blockspec import BlockError
from .cells import build_cell
from .circuit import Circuit, load, netlist_file
from .floorplan import layout_block
from .kit import KitError, load_kit
from .netlist import render


def build(block_path, out_dir):
    """Write CELL.tcl, CELL.spice and CELL.match.json for one block.

    Everything is computed before the first file is written, so a bad
    block leaves no output behind. A circuit block without a layout
    section gives its netlist only.
    """
    block = load(block_path)
    if isinstance(block, Circuit):
        circuit = block
        kit = load_kit(circuit.kit)
        netlist = netlist_file(kit, circuit)
        if circuit.layout is None:
            out_dir = Path(out_dir)
            out_dir.mkdir(parents=True, exist_ok=True)
            (out_dir / f"{circuit.cell}.spice").write_text(netlist)
            return circuit
        cell = layout_block(kit, circuit)
        return _write(kit, cell, netlist, out_dir)

    kit = load_kit(block.kit)
    if kit.backend != "magic":
        raise BlockError(f"{block.path}: key 'kit': kit '{kit.name}' has no "
                         "back-end yet")
    cell = build_cell(kit, block)
    return _write(kit, cell, render(kit, block), out_dir)


def _write(kit, cell, netlist, out_dir):
    out_dir = Path(out_dir)
    gds = out_dir / f"{cell.name}.gds"
    script = magic.write_tcl(kit, cell, gds.as_posix())
    sidecar = json.dumps({"cell": cell.name,
                          "sets": [s.as_dict() for s in cell.matched_sets]},
                         indent=2) + "\n"

    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / f"{cell.name}.tcl").write_text(script)
    (out_dir / f"{cell.name}.spice").write_text(netlist)
    (out_dir / f"{cell.name}.match.json").write_text(sidecar)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="angtrim.build")
    parser.add_argument("blocks", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    for path in args.blocks:
        try:
            build(path, args.out)
        except (BlockError, KitError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        except (ValueError, jinja2.TemplateError) as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
