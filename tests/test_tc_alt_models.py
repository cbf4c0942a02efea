# ---------------------------------------------------------------------------
# test_tc_alt_models.py  tc bench on the libs.tech/ngspice models
# ---------------------------------------------------------------------------

import importlib.util
import os
import re
import sys
from pathlib import Path

import pytest

from angtrim import study
from angtrim.trim import box_tc_ppm

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "tc_alt_models.py"
NETLIST = ROOT / "views" / "sky130A" / "vthref.spice"

spec = importlib.util.spec_from_file_location("tc_alt_models", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

sys.path.insert(0, str(ROOT / "tests" / "cases"))
from flat_netlist import flatten  # noqa: E402


@pytest.fixture
def corner(tmp_path, monkeypatch):
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_PROCESS": "tt",
                "SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27",
                "SIGNOFF_VDD": "3.3", "SIGNOFF_NETLIST": str(NETLIST)}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    return tmp_path


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_RES",
                                  "SIGNOFF_NETLIST", "PDK_ROOT"])
def test_missing_setting_fails(corner, monkeypatch, capsys, name):
    monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert f"{name} is not set" in err and figures(out) == {}


@pytest.mark.parametrize("name, value, reason", [
    ("SIGNOFF_PROCESS", "xx", "unknown process corner"),
    ("SIGNOFF_RES", "wcs", "unknown resistor corner"),
    ("SIGNOFF_TEMP", "cold", "could not convert"),
    ("PDK_ROOT", "/nonexistent", "is missing"),
])
def test_bad_setting_fails(corner, monkeypatch, capsys, name, value, reason):
    monkeypatch.setenv(name, value)
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert reason in err and figures(out) == {}


def test_ngspice_error_fails(corner, monkeypatch, capsys, tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(NETLIST.read_text().replace(
        "xmsl_0 top top vdd vdd sky130_fd_pr__pfet_g5v0d10v5",
        "xmsl_0 top top vdd vdd nokit__pfet"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(broken))
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert "tc_alt_models: error: ngspice failed" in err and figures(out) == {}


def test_ngspice_runs_on_one_thread(corner, monkeypatch, capsys):
    seen = {}

    def fake_run(command, **options):
        seen.update(options)
        raise OSError("stopped here")

    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    assert bench.main() == 1
    assert seen["env"]["OMP_NUM_THREADS"] == "1"
    assert "stopped here" in capsys.readouterr().err


def stopped_deck(monkeypatch, capsys, corner):
    """The deck that main writes, with ngspice stopped before it runs."""
    def fake_run(command, **options):
        raise OSError("stopped here")

    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    assert bench.main() == 1
    assert "stopped here" in capsys.readouterr().err
    return (corner / "tc_alt_models.sp").read_text()


def test_deck_holds_the_nodeset_files(corner, monkeypatch, capsys):
    text = stopped_deck(monkeypatch, capsys, corner)
    assert "rns_xptat_n2v xdut.xptat.n2v nsn_xptat_n2v {nodeset_ohms}" in text
    assert "alterparam ns_xptat_n2v = $&xdut.xptat.n2v" in text
    assert ".include vthref_nodeset" not in text


def test_a_flat_netlist_gets_its_own_names(corner, monkeypatch, capsys, tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(flatten(NETLIST.read_text()))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(flat))
    text = stopped_deck(monkeypatch, capsys, corner)
    assert "alterparam ns_xptat_n2v = $&xdut.xptat_n2v" in text
    assert "xdut.xptat.n2v" not in text


def test_a_missing_held_net_fails(corner, monkeypatch, capsys, tmp_path):
    moved = tmp_path / "moved.spice"
    moved.write_text(re.sub(r"\bn2v\b", "n2v_moved", NETLIST.read_text()))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(moved))
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert "the netlist under test lacks xdut.xptat.n2v" in err and figures(out) == {}


# ---------------------------------------------------------------------------
# Against a second simulation
# ---------------------------------------------------------------------------

def test_tt_agrees_with_a_second_simulation(corner, capsys):
    # A leftover sweep of another run must not count.
    (corner / "tc_code_5").write_text("not a sweep\n")
    assert bench.main() == 0
    found = figures(capsys.readouterr().out)
    code = int(found["trim_code"])
    results, _ = study.sweep("tt", "ngspice", (code,))
    assert float(found["tc_ppm"]) == pytest.approx(box_tc_ppm(*results[code]), abs=0.1)
