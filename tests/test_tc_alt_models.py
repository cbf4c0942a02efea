# ---------------------------------------------------------------------------
# test_tc_alt_models.py  tc bench on the libs.tech/ngspice models
# ---------------------------------------------------------------------------

import importlib.util
import os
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
    broken.write_text(".subckt vthref vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5\n"
                      "xbad vref vss nokit_device\n.ends\n")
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


def test_deck_reaches_the_nodeset_files():
    text = bench.deck("* models", NETLIST, 27.0, 3.3)
    for name in ("vthref_nodeset.inc", "vthref_nodeset_take.inc"):
        assert f'.include "{ROOT / "benches" / name}"' in text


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
