# ---------------------------------------------------------------------------
# test_probe_check.py  probed nets of the bench runs
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from angtrim.spice import bench_body

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "probe_check.py"
SMALL  = (ROOT / "tests" / "cases" / "extracted_benches" / "small_vthref.spice").read_text()
CHECK  = "python3 benches/probe_check.py"

sys.path.insert(0, str(ROOT / "benches"))
import nodeset  # noqa: E402

DECK = "\n".join([
    "* run at tt",
    ".include cells.spice",
    "xdut vdd 0 vref vthref",
    "xpg dpg xdut.xptat.n2v 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10",
    ".nodeset v(xdut.nbias)=0.863 v(xdut.v25)=0.35",
    ".control",
    "alterparam ns_v25 = $&xdut.v25",
    ".endc",
    ""])


def run(folder, deck=DECK, cells=SMALL, command=None):
    if deck is not None:
        (folder / "run.sp").write_text(deck)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment["PATH"] = os.pathsep.join([str(Path(sys.executable).parent),
                                           environment.get("PATH", "")])
    # Sign-off runs a post line in the project root under bash -e -o pipefail.
    return subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command or CHECK],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def test_present_nets_pass(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "probe_check: 3 nets inside vthref found in cells.spice"


def test_a_missing_net_fails_with_its_name(tmp_path):
    result = run(tmp_path, cells=SMALL.replace("n2v", "n2v_moved"))
    assert result.returncode == 1
    assert "lacks 1 of the 3 nets that the bench probes or holds: xdut.xptat.n2v" \
        in result.stderr
    assert result.stdout == ""


def test_a_missing_held_net_fails(tmp_path):
    result = run(tmp_path, deck=DECK + ".nodeset v(xdut.xptat.s206)=1\n")
    assert result.returncode == 1
    assert "xdut.xptat.s206" in result.stderr


@pytest.mark.parametrize("cells, reason", [
    (SMALL.replace(".subckt vthref", ".subckt other"), "no .subckt vthref"),
    (SMALL.replace(".ends vthref", ""), "subcircuit vthref has no .ends"),
    (SMALL.replace("rout v25 vref 1k", "qout v25 vref 0 npn"), "element qout is not read"),
    ("", "no .subckt vthref"),
])
def test_a_garbled_netlist_fails(tmp_path, cells, reason):
    result = run(tmp_path, cells=cells)
    assert result.returncode == 1
    assert reason in result.stderr


@pytest.mark.parametrize("deck, cells, reason", [
    (None, SMALL, "run.sp cannot be read"),
    (DECK, None, "cells.spice cannot be read"),
    ("* run at tt\nxdut vdd 0 vref vthref\n", SMALL, "names no net inside vthref"),
])
def test_a_missing_file_or_probe_fails(tmp_path, deck, cells, reason):
    result = run(tmp_path, deck=deck, cells=cells)
    assert result.returncode == 1
    assert reason in result.stderr


@pytest.mark.parametrize("folder, reason", [(None, "SIGNOFF_DIR is not set"),
                                            ("absent", "is not a folder")])
def test_missing_run_folder_fails(tmp_path, folder, reason):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder:
        environment["SIGNOFF_DIR"] = str(tmp_path / folder)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 1
    assert reason in result.stderr


def test_a_failed_check_stops_the_post_line(tmp_path):
    after = f"{CHECK} && echo figure = 1"
    result = run(tmp_path, cells=SMALL.replace("n2v", "n2v_moved"), command=after)
    assert result.returncode == 1 and "figure" not in result.stdout
    result = run(tmp_path, command=after)
    assert result.returncode == 0 and "figure = 1" in result.stdout


# ---------------------------------------------------------------------------
# Sign-off configuration
# ---------------------------------------------------------------------------

BENCHES = tomllib.loads((ROOT / "signoff" / "vthref_sky130.toml").read_text())["bench"]


@pytest.mark.parametrize("bench", [bench for bench in BENCHES if "deck" in bench],
                         ids=lambda bench: bench["name"])
def test_every_deck_that_probes_checks_first(bench):
    body = bench_body(ROOT / bench["deck"], inline=True)
    if nodeset.probed(body):
        assert bench.get("post", "").startswith(f"{CHECK} && ") or bench.get("post") == CHECK
    else:
        assert CHECK not in bench.get("post", "")


def test_the_probing_decks_are_known():
    probing = sorted(bench["name"] for bench in BENCHES if "deck" in bench
                     and nodeset.probed(bench_body(ROOT / bench["deck"], inline=True)))
    assert probing == ["line", "startup", "supply", "tc"]


def test_a_bench_on_a_netlist_without_a_held_net_fails(tmp_path):
    # The line bench holds xdut.xptat.n2v by nodeset. Without the check it
    # prints a figure from the moved netlist, because the nodeset makes a
    # floating node of its own.
    moved = tmp_path / "vthref.spice"
    moved.write_text(re.sub(r"\bn2v\b", "n2v_moved",
                            (ROOT / "views" / "sky130A" / "vthref.spice").read_text()))
    environment = dict(os.environ)
    environment["PATH"] = os.pathsep.join([str(Path(sys.executable).parent),
                                           environment.get("PATH", "")])
    result = subprocess.run(
        ["signoff", "sim", "signoff/vthref_sky130.toml", "line", "--schematic",
         "--corner", "tt", "--at", "temp=27", "-j", "1", "-D", f"vthref_netlist={moved}",
         "--out", str(tmp_path / "out")],
        cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "probe_check: error: the netlist under test lacks 1 of the" in result.stdout
    assert "xdut.xptat.n2v" in result.stdout
    assert "line_regulation, not measured" in result.stdout
