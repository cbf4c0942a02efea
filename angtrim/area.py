# ---------------------------------------------------------------------------
# area.py  drawn area of sets and blocks
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .blockspec import BlockError
from .circuit import RESISTORS, load_circuit
from .floorplan import build_macro, layout_block, set_form, template_calls
from .kit import KitError, load_kit

ROOT          = Path(__file__).resolve().parent.parent
BLOCKS        = ROOT / "blocks" / "sky130A"
TOP           = "vthref"
BUDGET_UM2    = 40000.0

FORMS = {
    "long_l":          "long-L device",
    "mirror":          "mirror",
    "matched_array":   "matched array",
    "island_set":      "multi-well set",
    "abba_pair":       "ABBA pair",
    "trim_array":      "binary trim array",
    "resistor_array":  "resistor array",
    "switches":        "switch row",
}


class AreaError(BlockError):
    pass


@dataclass
class SetArea:
    block: str
    name: str
    form: str
    members: str
    gate_um2: float
    drawn_um2: float

    @property
    def ratio(self):
        return self.drawn_um2 / self.gate_um2


@dataclass
class BlockArea:
    name: str
    sets: list = field(default_factory=list)
    drawn_um2: float | None = None      # None until the block is laid out

    @property
    def sets_um2(self):
        return sum(item.drawn_um2 for item in self.sets)

    @property
    def laid_out(self):
        return self.drawn_um2 is not None

    @property
    def overhead(self):
        return self.drawn_um2 / self.sets_um2


@dataclass
class TopEstimate:
    parts: list             # (block, basis, area)
    total_um2: float
    budget_um2: float

    @property
    def passes(self):
        return self.total_um2 <= self.budget_um2

    @property
    def margin_um2(self):
        return self.budget_um2 - self.total_um2


@dataclass
class Report:
    blocks: list
    overhead: tuple         # (block, ratio)
    top: TopEstimate


def box_um2(cell):
    box = cell.extent()
    return box.width * box.height / 1e6


# ---------------------------------------------------------------------------
# Sets
# ---------------------------------------------------------------------------

@dataclass
class Placement:
    name: str
    units: int
    placed: bool            # placed by unit count, outside the ratios


def member_list(placements):
    """Members with their unit counts, and devices placed by unit count
    grouped by name."""
    groups = {}
    for placement in placements:
        stem = placement.name
        if placement.placed:
            stem = re.sub(r"\d+$", "", stem)
        groups.setdefault(stem, []).append(placement)
    text = []
    for grouped in groups.values():
        units = sum(placement.units for placement in grouped)
        first, last = grouped[0].name, grouped[-1].name
        text.append(f"{first} {units}" if len(grouped) == 1
                    else f"{first} to {last} {units}")
    return ", ".join(text)


def resistor_list(calls, resistors, segment):
    return ", ".join(f"{call.name} {resistors[call.name][1] // segment} "
                     "segments" for call in calls)


def set_area(kit, circuit, name, calls):
    form = set_form(circuit, name, calls)
    if name == RESISTORS:
        macro = build_macro(kit, circuit, name, calls)
        gate = sum(width * length for width, length in
                   (circuit.resistors[call.name] for call in calls)) / 1e6
        members = resistor_list(calls, circuit.resistors,
                                circuit.layout.segment_nm)
        return SetArea(circuit.cell, name, form, members, gate,
                       box_um2(macro.cell))

    device_set = circuit.sets[name]
    units = sum(call.units for call in calls)
    gate = (units * device_set.width_nm * device_set.length_nm
            * device_set.stack / 1e6)
    members = member_list([Placement(call.name, call.units,
                                     call.name not in device_set.ratios)
                           for call in calls])
    macro = build_macro(kit, circuit, name, calls)
    return SetArea(circuit.cell, name, form, members, gate,
                   box_um2(macro.cell))


def block_area(kit, circuit):
    result = BlockArea(circuit.cell)
    groups = template_calls(kit, circuit)
    for name in circuit.sets:
        if name not in groups:
            raise AreaError(f"{circuit.path}: the template places no member "
                            f"of set '{name}'")
    order = list(circuit.sets) + ([RESISTORS] if RESISTORS in groups else [])
    result.sets = [set_area(kit, circuit, name, groups[name])
                   for name in order]

    if circuit.layout is not None:
        result.drawn_um2 = box_um2(layout_block(kit, circuit))
    return result


# ---------------------------------------------------------------------------
# Blocks and top cell
# ---------------------------------------------------------------------------

def worst_overhead(blocks):
    """The laid-out block with the largest ratio of drawn area to sets."""
    measured = [(block.name, block.overhead) for block in blocks
                if block.laid_out]
    if not measured:
        raise AreaError("no block is laid out, so no routing overhead is "
                        "measured")
    return max(measured, key=lambda item: item[1])


def top_estimate(blocks, ratio, budget=BUDGET_UM2, top=None):
    """The drawn top cell once it is laid out, or else its blocks: drawn
    where laid out, and the sum of their sets times `ratio` elsewhere."""
    if top is not None and top.laid_out:
        return TopEstimate([(top.name, "drawn", top.drawn_um2)],
                           top.drawn_um2, budget)
    parts = []
    for block in blocks:
        if block.laid_out:
            parts.append((block.name, "drawn", block.drawn_um2))
        else:
            parts.append((block.name, f"sum of sets times {ratio:.3f}",
                          block.sets_um2 * ratio))
    return TopEstimate(parts, sum(area for _, _, area in parts), budget)


def measure(block_dir=BLOCKS, budget=BUDGET_UM2):
    block_dir = Path(block_dir)
    top = load_circuit(block_dir / f"{TOP}.yaml")
    kit = load_kit(top.kit)
    circuits = [load_circuit(block_dir / f"{name}.yaml")
                for name in top.blocks] + [top]

    blocks = [block_area(kit, circuit) for circuit in circuits]
    overhead = worst_overhead(blocks[:-1])
    return Report(blocks, overhead, top_estimate(blocks, overhead[1], budget,
                                                 top=blocks[-1]))


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(w) for w in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines)


def rst_table(report, command):
    worst_name, worst = report.overhead
    top = report.top
    text = [f".. Generated by angtrim.area with '{command}'. Do not edit.", ""]

    text.append("The table below gives the gate area and the drawn area of "
                "every set of vthref and its blocks on sky130A, each drawn "
                "under its own rings with the primitive that the floorplan "
                "gives it.")
    text.append("")
    rows = []
    for block in report.blocks:
        for item in block.sets:
            drawn = f"{item.drawn_um2:.1f}"
            rows.append([block.name, item.name, FORMS[item.form],
                         item.members, f"{item.gate_um2:.1f}", drawn,
                         f"{item.ratio:.1f}"])
    text.append(list_table(["Block", "Set", "Primitive", "Members",
                            "Gate area (µm²)", "Drawn area (µm²)",
                            "Drawn / gate"], rows,
                           [14, 12, 14, 28, 10, 12, 10]))
    text.append("")
    text.append("Members are listed with their unit counts, and devices "
                "placed by unit count are grouped by name. The gate area is "
                "W·L·stack over all units, or the body area W·L for a "
                "resistor array, and the drawn area is the bounding box of "
                "the set's macro.")
    text.append("")

    text.append("The table below gives the sum of the set areas of every "
                "block and, for a laid-out block, its drawn area and its "
                "routing overhead, the ratio of the two.")
    text.append("")
    rows = []
    for block in report.blocks[:-1]:
        rows.append([block.name, str(len(block.sets)),
                     f"{block.sets_um2:.1f}",
                     f"{block.drawn_um2:.1f}" if block.laid_out else "not laid out",
                     f"{block.overhead:.3f}" if block.laid_out else ""])
    text.append(list_table(["Block", "Sets", "Sum of sets (µm²)",
                            "Drawn area (µm²)", "Overhead"], rows,
                           [24, 10, 22, 22, 22]))
    text.append("")

    top_block = report.blocks[-1]
    if top_block.laid_out:
        inside = sum(block.drawn_um2 for block in report.blocks[:-1]) + \
            top_block.sets_um2
        text.append(
            f"The top cell is laid out, so its drawn area stands in the table "
            f"below. Its blocks and output sets are drawn at {inside:,.0f} "
            f"µm² together, and the top cell at {top_block.drawn_um2 / inside:.2f} "
            f"times that.")
    else:
        text.append(
            f"The top cell is estimated in the table below from the drawn "
            f"area of each laid-out block and, for every other block "
            f"including the output devices of vthref itself, the sum of its "
            f"sets times the larger measured overhead ({worst:.3f}, of "
            f"{worst_name}).")
    text.append("")
    rows = [[name, basis, f"{area:.1f}"] for name, basis, area in top.parts]
    rows.append(["total", "", f"{top.total_um2:.1f}"])
    rows.append(["budget", "", f"{top.budget_um2:.1f}"])
    text.append(list_table(["Part", "Basis", "Area (µm²)"], rows,
                           [30, 40, 30]))
    text.append("")
    share = abs(top.margin_um2) / top.budget_um2 * 100
    if top.passes:
        text.append(f"The estimate of {top.total_um2:,.0f} µm² passes the "
                    f"budget of {top.budget_um2:,.0f} µm² with "
                    f"{top.margin_um2:,.0f} µm² ({share:.1f} %) to spare.")
    else:
        text.append(f"The estimate of {top.total_um2:,.0f} µm² fails the "
                    f"budget of {top.budget_um2:,.0f} µm², which it exceeds "
                    f"by {-top.margin_um2:,.0f} µm² ({share:.1f} %).")
    if not top_block.laid_out:
        text.append("The wiring between the blocks in the top cell is not "
                    "estimated and comes on top.")
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="angtrim.area")
    parser.add_argument("--blocks", type=Path, default=BLOCKS,
                        help="folder of the block files")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        report = measure(args.blocks)
    except (BlockError, KitError, ValueError, OSError,
            jinja2.TemplateError) as error:
        print(f"angtrim.area: error: {error}", file=sys.stderr)
        return 1

    command = "python3 -m angtrim.area " + " ".join(
        argv if argv is not None else sys.argv[1:])
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(rst_table(report, command.strip()))

    for block in report.blocks:
        drawn = f"drawn {block.drawn_um2:10.1f}" if block.laid_out \
            else "not laid out"
        print(f"{block.name:20s} sets {block.sets_um2:10.1f}  {drawn}")
    top = report.top
    verdict = "passes" if top.passes else "fails"
    print(f"top cell estimate {top.total_um2:.1f} um2 {verdict} the budget of "
          f"{top.budget_um2:.0f} um2 (margin {top.margin_um2:.1f} um2)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
