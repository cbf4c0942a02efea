# ---------------------------------------------------------------------------
# tc_alt_models.py  tc bench on the sky130A libs.tech/ngspice models
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))
import nodeset  # noqa: E402
import tc_post  # noqa: E402

from angtrim.spice import OPTIONS, PROCESSES, SpiceError, bench_body, header  # noqa: E402

DECK = ROOT / "benches" / "tc.sp"
RESISTORS = {"typ": "typical", "typical": "typical", "nom": "typical",
             "high": "high", "low": "low"}


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def deck(models, netlist, body, temp, vdd):
    return "\n".join([
        "* tc_alt_models  tc bench on the libs.tech/ngspice model set",
        models,
        f".option {OPTIONS}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f'.include "{netlist}"',
        body])


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        process = setting("SIGNOFF_PROCESS")
        if process not in PROCESSES:
            raise BenchError(f"unknown process corner '{process}'")
        resistor = RESISTORS.get(setting("SIGNOFF_RES"))
        if resistor is None:
            raise BenchError(f"unknown resistor corner '{os.environ['SIGNOFF_RES']}'")
        temp = float(setting("SIGNOFF_TEMP"))
        vdd = float(setting("SIGNOFF_VDD"))
        netlist = Path(setting("SIGNOFF_NETLIST"))
        models = header(process, resistor, "ngspice")

        # The nodeset files are written in, so that a flat netlist's names
        # reach them too.
        text = netlist.read_text()
        body = nodeset.flat_names(bench_body(DECK, inline=True), text)
        missing = nodeset.missing_probes(body, text)
        if missing:
            raise BenchError(f"the netlist under test lacks {', '.join(missing)}, which "
                             "the tc bench probes or holds")

        # Sweeps of an earlier run in the folder would count as this one's.
        for old in folder.glob("tc_code_*"):
            old.unlink()
        (folder / "tc_alt_models.sp").write_text(deck(models, netlist, body, temp, vdd))
        run = subprocess.run(["ngspice", "-b", "tc_alt_models.sp"], cwd=folder,
                             capture_output=True, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
        (folder / "tc_alt_models.log").write_text(run.stdout + run.stderr)
        errors = [line for line in (run.stdout + run.stderr).splitlines()
                  if line.lower().lstrip().startswith("error")
                  or "aborted" in line.lower()]
        if run.returncode != 0 or errors:
            raise BenchError(f"ngspice failed ({run.returncode}): "
                             f"{errors[0] if errors else 'see tc_alt_models.log'}")
    except (BenchError, SpiceError, nodeset.NodesetError, ValueError, OSError) as error:
        print(f"tc_alt_models: error: {error}", file=sys.stderr)
        return 1
    return tc_post.main(["--block", str(ROOT / "blocks" / "sky130A" / "vthref.yaml")])


if __name__ == "__main__":
    sys.exit(main())
