# ---------------------------------------------------------------------------
# cells.py  test cells of the primitives, each under its own ring
# ---------------------------------------------------------------------------

from .blockspec import BlockError
from .devices import draw_ring, join_rows
from .geometry import Cell
from .primitives import (abba_pair, centroid_counts, guard_ring, island_set,
                         join_rail, long_l, matched_array, mirror, pin_labels,
                         rail_tracks, resistor_array, ring_label, ring_space,
                         strap_rail, substrate_ring, tap_strip, trim_array,
                         well_clearance)


def _ringed(kit, cell, tracks, device, rail, ports, rails=None):
    ring = guard_ring(kit, cell, device, rail)
    strap_rail(cell, rail_tracks(tracks, rail) if rails is None else rails,
               ring, rail)
    pin_labels(cell, tracks, ports - {rail})
    ring_label(cell, ring, rail)
    return ring


def _piled(kit, name, parts, device, rail):
    """Sets drawn apart, placed top to bottom with a tap strip between
    them, and each net's tracks joined across them by route2 columns."""
    gap = ring_space(kit)
    cell = Cell(name)
    tracks, by_net, rails = {}, {}, []
    boxes = [part.extent() for part, _, _ in parts]
    left = min(box.x1 for box in boxes)
    right = max(box.x2 for box in boxes)
    top = None
    for (part, part_tracks, part_rails), box in zip(parts, boxes):
        if top is None:
            dy = 0
        else:
            rails.append(tap_strip(kit, cell, device, rail, left, right,
                                   top - gap))
            dy = top - 2 * gap - kit.rule("ring_width") - box.y2
        cell.merge(part, 0, dy)
        top = box.y1 + dy
        seen = set()
        for key, rect in part_tracks.items():
            moved = rect.moved(0, dy)
            tracks.setdefault(key, moved)
            if key[1] not in seen:
                seen.add(key[1])
                by_net.setdefault(key[1], []).append(moved)
        rails += [rect.moved(0, dy) for rect in part_rails]
    join_rows(kit, cell, by_net, [rail])
    return cell, tracks, rails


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
        cell, tracks, rails = long_l(kit, block.cell, device, width, length,
                                     block.fingers, nets["source"],
                                     nets["gate"], nets["drain"],
                                     nets["rail"], stack=block.stack)
        _ringed(kit, cell, tracks, device, nets["rail"], ports, rails)
        if device == "pmos":
            ring = substrate_ring(kit, cell, nets["substrate"])
            ring_label(cell, ring, nets["substrate"])

    elif block.primitive == "mirror" and block.cascode:
        # cascodes of their own unit above the mirror, a set of their own
        rail = nets["rail"]
        lower = mirror(kit, f"{block.cell}_mirror", device, width, length,
                       block.ratios, rail, nets["gate"], nets["inner"],
                       stack=block.stack)
        members = {f"m{index}": {"drain": output, "source": inner,
                                 "gate": nets["cascode_gate"]}
                   for index, (output, inner)
                   in enumerate(zip(nets["outputs"], nets["inner"]))}
        counts = dict(zip(members, centroid_counts(block.ratios)))
        upper = matched_array(kit, f"{block.cell}_cascode", device,
                              *block.cascode, members, counts, rail,
                              set_name="cascode")
        cell, tracks, rails = _piled(kit, block.cell, [upper, lower],
                                     device, rail)
        _ringed(kit, cell, tracks, device, rail, ports, rails)

    elif block.primitive == "mirror":
        cell, tracks, rails = mirror(kit, block.cell, device, width, length,
                                     block.ratios, nets["rail"], nets["gate"],
                                     nets["outputs"], nets.get("cascode_gate"),
                                     stack=block.stack)
        _ringed(kit, cell, tracks, device, nets["rail"], ports, rails)

    elif block.primitive == "matched_array":
        cell, tracks, rails = matched_array(
            kit, block.cell, device, width, length, block.members,
            dict(zip(block.members, block.ratios)), nets["rail"],
            stack=block.stack, rows=block.rows)
        _ringed(kit, cell, tracks, device, nets["rail"], ports, rails)

    elif block.primitive == "island_set":
        cell, tracks = island_set(kit, block.cell, device, width, length,
                                  block.members,
                                  dict(zip(block.members, block.ratios)),
                                  nets["substrate"], stack=block.stack)
        pin_labels(cell, tracks, ports)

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
            part, tracks, _ = long_l(kit, f"{block.cell}_{kind}", kind,
                                     width, length, 1, part_nets["source"],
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
