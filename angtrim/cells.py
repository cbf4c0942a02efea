# ---------------------------------------------------------------------------
# cells.py  test cells of the primitives, each under its own ring
# ---------------------------------------------------------------------------

from .blockspec import BlockError
from .devices import draw_ring
from .geometry import Cell
from .primitives import (abba_pair, guard_ring, join_rail, long_l, mirror,
                         pin_labels, ring_label)

def _net(block, role):
    try:
        return block.nets[role]
    except KeyError:
        raise BlockError(f"{block.path}: key 'nets.{role}': is missing") from None


def _ringed(kit, cell, tracks, device, rail, ports, well_net=None):
    ring = guard_ring(kit, cell, device, rail, well_net=well_net)
    join_rail(cell, tracks, rail, ring)
    pin_labels(cell, tracks, ports - {rail})
    return ring


def _substrate_ring(kit, cell, net):
    # The well tie inside the n-well counts as MV diffusion in the well, so
    # the p-tap keeps the larger diffusion spacing from it.
    gap = max(kit.rule("ring_gap"), kit.rule("ptap_nwell_space"),
              kit.rule("ntap_ptap_space") - kit.rule("nwell_ntap_enclosure"))
    inner = cell.extent().grown(kit.snap(gap))
    return draw_ring(kit, cell, inner, "ptap", net)


def build_cell(kit, block):
    ports = set(block.pins)
    device = block.device
    width, length = block.width_nm, block.length_nm

    if block.primitive == "long_l":
        rail = _net(block, "rail")
        cell, tracks = long_l(kit, block.cell, device, width, length,
                              block.fingers, _net(block, "source"),
                              _net(block, "gate"), _net(block, "drain"), rail)
        ring = _ringed(kit, cell, tracks, device, rail, ports)
        ring_label(cell, ring, rail)

    elif block.primitive == "mirror":
        rail = _net(block, "rail")
        cell, tracks = mirror(kit, block.cell, device, width, length,
                              block.ratios, rail, _net(block, "gate"),
                              _net(block, "outputs"),
                              block.nets.get("cascode_gate"))
        ring = _ringed(kit, cell, tracks, device, rail, ports)
        ring_label(cell, ring, rail)

    elif block.primitive == "abba_pair":
        rail = _net(block, "rail")
        gates = _net(block, "gates")
        drains = _net(block, "drains")
        cell, tracks = abba_pair(kit, block.cell, device, width, length,
                                 block.fingers, _net(block, "source"),
                                 gates, drains, rail)
        ring = _ringed(kit, cell, tracks, device, rail, ports)
        ring_label(cell, ring, rail)
        if device == "pmos":
            substrate = _net(block, "substrate")
            outer = _substrate_ring(kit, cell, substrate)
            ring_label(cell, outer, substrate)

    elif block.primitive == "guard_ring":
        cell = Cell(block.cell)
        x = 0
        for kind in ("nmos", "pmos"):
            part_nets = _net(block, kind)
            rail = part_nets["rail"]
            part, tracks = long_l(kit, f"{block.cell}_{kind}", kind, width,
                                  length, 1, part_nets["source"],
                                  part_nets["gate"], part_nets["drain"], rail,
                                  set_name=kind)
            ring = _ringed(kit, part, tracks, kind, rail, ports)
            ring_label(part, ring, rail)
            box = part.extent()
            cell.merge(part, x - box.x1, -box.y1)
            x += box.width + kit.rule("nwell_space")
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
