# ---------------------------------------------------------------------------
# netlist.py  schematic netlists from Jinja2 templates
# ---------------------------------------------------------------------------

from pathlib import Path

import jinja2

from .primitives import centroid_counts

TEMPLATE_DIR = Path(__file__).resolve().parent.parent / "templates"


def render(kit, block, template_dir=TEMPLATE_DIR):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(template_dir)),
        undefined=jinja2.StrictUndefined, trim_blocks=True,
        lstrip_blocks=True, keep_trailing_newline=True)
    template = environment.get_template(f"{block.cell}.spice.j2")
    models = {kind: recipe["model"] for kind, recipe in kit.devices.items()}
    return template.render(
        cell=block.cell, kit=kit.name, pins=block.pins, nets=block.nets,
        device=block.device, model=models[block.device], models=models,
        w=f"{block.width_um:g}", l=f"{block.length_um:g}",
        ratios=block.ratios, counts=centroid_counts(block.ratios),
        fingers=block.fingers, zip=zip, stack=block.stack,
        members=block.members or {},
        cascode_w=block.cascode and f"{block.cascode[0] / 1000:g}",
        cascode_l=block.cascode and f"{block.cascode[1] / 1000:g}",
        source=f"templates/{block.cell}.spice.j2 and "
               f"blocks/{block.kit}/{block.cell}.yaml")
