# ---------------------------------------------------------------------------
# cells.py  test cells of the primitives, each under its own ring
# ---------------------------------------------------------------------------

from .blockspec import BlockError
from .devices import draw_ring
from .geometry import Cell
from .primitives import (abba_pair, guard_ring, join_rail, long_l, mirror,
                         pin_labels, resistor_array, ring_label, strap_rail,
                         substrate_ring, trim_array, well_clearance)


def _ringed(kit, cell, tracks, device, rail, ports):
    ring = guard_ring(kit, cell, device, rail)
    join_rail(cell, tracks, rail, ring)
    pin_labels(cell, tracks, ports - {rail})
    ring_label(cell, ring, rail)
    return ring


def _resistor_ring(kit, cell, tracks, rail, ports):
    """Substrate ring around a resistor array, its rail tracks joined."""
    gap = max(kit.rule("ring_gap"), kit.rule("res_diff_space"))
    ring = draw_ring(kit, cell, cell.extent().grown(gap),
                     kit.device("res")["tap"], rail)
    join_rail(cell, tracks, rail, ring)
    pin_labels(cell, tracks, ports - {rail})
    ring_label(cell, ring, rail)
    return ring


def build_cell(kit, block):
    """Draw the test cell of a block whose nets blockspec has checked."""
    ports = set(block.pins)
    nets = block.nets
    device = block.device
    width, length = block.width_nm, block.length_nm

    if block.primitive == "long_l":
        cell, tracks = long_l(kit, block.cell, device, width, length,
                              block.fingers, nets["source"], nets["gate"],
                              nets["drain"], nets["rail"])
        _ringed(kit, cell, tracks, device, nets["rail"], ports)

    elif block.primitive == "mirror":
        cell, tracks = mirror(kit, block.cell, device, width, length,
                              block.ratios, nets["rail"], nets["gate"],
                              nets["outputs"], nets.get("cascode_gate"))
        _ringed(kit, cell, tracks, device, nets["rail"], ports)

    elif block.primitive == "abba_pair":
        cell, tracks = abba_pair(kit, block.cell, device, width, length,
                                 block.fingers, nets["source"], nets["gates"],
                                 nets["drains"], nets["rail"])
        _ringed(kit, cell, tracks, device, nets["rail"], ports)
        if device == "pmos":
            ring = substrate_ring(kit, cell, nets["substrate"])
            ring_label(cell, ring, nets["substrate"])

    elif block.primitive == "trim_array":
        cell, tracks, rails = trim_array(kit, block.cell, device, width,
                                         length, block.ratios[0],
                                         block.trim_bits, nets["rail"],
                                         nets["drain"], nets["gate"],
                                         nets["bit_gates"], block.rows)
        ring = guard_ring(kit, cell, device, nets["rail"])
        strap_rail(cell, rails, ring, nets["rail"])
        pin_labels(cell, tracks, ports - {nets["rail"]})
        ring_label(cell, ring, nets["rail"])
        if device == "pmos":
            ring = substrate_ring(kit, cell, nets["substrate"])
            ring_label(cell, ring, nets["substrate"])

    elif block.primitive == "resistor_array":
        cell, tracks = resistor_array(kit, block.cell, width, length,
                                      block.ratios, nets["ends"], nets["rail"])
        _resistor_ring(kit, cell, tracks, nets["rail"], ports)

    elif block.primitive == "guard_ring":
        cell = Cell(block.cell)
        x = 0
        for kind in ("nmos", "pmos"):
            part_nets = nets[kind]
            part, tracks = long_l(kit, f"{block.cell}_{kind}", kind, width,
                                  length, 1, part_nets["source"],
                                  part_nets["gate"], part_nets["drain"],
                                  part_nets["rail"], set_name=kind)
            _ringed(kit, part, tracks, kind, part_nets["rail"], ports)
            box = part.extent()
            cell.merge(part, x - box.x1, -box.y1)
            x += box.width + well_clearance(kit)

    else:
        raise BlockError(f"{block.path}: key 'primitive': "
                         f"'{block.primitive}' has no test cell")

    order = {pin: index for index, pin in enumerate(block.pins)}
    extra = [label.text for label in cell.labels if label.text not in order]
    if extra:
        raise BlockError(f"{block.path}: key 'pins': labelled nets {extra} "
                         "are not in the pin list")
    cell.labels.sort(key=lambda label: order[label.text])
    missing = [pin for pin in block.pins
               if pin not in {label.text for label in cell.labels}]
    if missing:
        raise BlockError(f"{block.path}: key 'pins': pins {missing} "
                         "reach no metal in the layout")
    return cell
