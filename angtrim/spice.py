# ---------------------------------------------------------------------------
# spice.py  ngspice runs of block netlists outside sign-off
# ---------------------------------------------------------------------------

import copy
import os
import re
import subprocess
import tempfile
from pathlib import Path

import yaml

from .blockspec import BlockError
from .circuit import load_circuit, render_circuit
from .kit import load_kit

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks"

# Resistor corner of each locked corner, as sign-off pairs them.
RESISTOR = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical",
            "fs": "typical"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODEL_SETS = ("combined", "ngspice")
OPTIONS = "reltol=1e-5"


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def header(process, resistor=None, models="combined"):
    """Model lines of one corner, from either sky130A model set."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner '{process}'")
    resistor = resistor or RESISTOR[process]
    if resistor not in ("typical", "high", "low"):
        raise SpiceError(f"unknown resistor corner '{resistor}'")
    tech = pdk_root() / "sky130A" / "libs.tech"
    if models == "combined":
        base = tech / "combined"
        short = {"typical": "nom", "high": "high", "low": "low"}[resistor]
        lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
                 ".param corner_factor=1", ".param process_mc_factor=1",
                 ".param mismatch_factor=1"]
        files = [f"continuous/parameters_fet_{process}.spice",
                 f"continuous/parameters_res_{short}.spice",
                 f"continuous/parameters_cap_{short}.spice",
                 "continuous/models_global.spice", "continuous/models_fet.spice",
                 "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice",
                 f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/res_{resistor}__cap_{resistor}.spice",
                 f"rescap/res_{resistor}__cap_{resistor}__lin.spice"]
    elif models == "ngspice":
        base = tech / "ngspice"
        lines = [".param mc_mm_switch=0", ".param mc_pr_switch=0"]
        files = [f"corners/{process}.spice",
                 f"r+c/res_{resistor}__cap_{resistor}.spice",
                 f"r+c/res_{resistor}__cap_{resistor}__lin.spice",
                 f"corners/{process}/specialized_cells.spice"]
    else:
        raise SpiceError(f"unknown model set '{models}'")
    for name in files:
        if not (base / name).is_file():
            raise SpiceError(f"model file {base / name} is missing")
        lines.append(f'.include "{base / name}"')
    return "\n".join(lines) + "\n"


def spinit():
    """The kit's own ngspice settings, which sign-off runs under too."""
    path = pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    return path.read_text() + "set num_threads=1\n"


def _merge(data, changes):
    for key, value in changes.items():
        if isinstance(value, dict) and isinstance(data.get(key), dict):
            _merge(data[key], value)
        else:
            data[key] = value


def netlist(cell="vthref", kit="sky130A", changes=None, folder=None, writer=None):
    """Netlist of a cell and its blocks, with block file values changed.

    `changes` maps a block name to a nested mapping merged into its file,
    for example {"ptat_generator": {"resistors": {"r27": {"l": 1800.0}}}}.
    """
    changes = changes or {}
    source = BLOCKS / kit
    folder = Path(folder or tempfile.mkdtemp(prefix="angtrim-"))
    for name, change in changes.items():
        if not (source / f"{name}.yaml").is_file():
            raise BlockError(f"no block file for '{name}' under {source}")

    # A changed file is read beside copies of the others, because the
    # reader looks for a cell's blocks in its own folder.
    changed = folder / "blocks"
    if changes:
        changed.mkdir(parents=True, exist_ok=True)
        for path in source.glob("*.yaml"):
            data = yaml.safe_load(path.read_text())
            if path.stem in changes:
                _merge(data, copy.deepcopy(changes[path.stem]))
            (changed / path.name).write_text(yaml.safe_dump(data))

    def load(name):
        if name not in changes:
            return load_circuit(source / f"{name}.yaml")
        return load_circuit(changed / f"{name}.yaml")

    kit_data = load_kit(kit)
    return render_circuit(kit_data, load(cell), loader=load, writer=writer) + "\n"


def bench_body(path, inline=False):
    """A bench deck less its title line, with whole paths in its .include lines.

    Sign-off reads a deck's includes from the deck's folder, so a copy of the
    deck that runs elsewhere needs their whole paths. With `inline` each
    included file is written in instead, so that the text holds every net
    that the deck names.
    """
    path = Path(path)
    _, _, body = path.read_text().partition("\n")

    def whole(match):
        target = path.parent / match.group(2).strip("'\"")
        if not target.is_file():
            raise SpiceError(f"{path.name} includes {target.name}, which is missing")
        if inline:
            return target.read_text().rstrip("\n")
        return f'{match.group(1)}"{target.resolve()}"'

    return re.sub(r"(?im)^(\.include\s+)(\S+)[ \t]*$", whole, body)


def run(deck, folder):
    """Run one deck in its own folder with one thread; return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spinit())
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines()
              if line.lower().lstrip().startswith("error") or "aborted" in line.lower()]
    if result.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed in {folder}: "
                         f"{errors[0] if errors else result.returncode}")
    return log
