# ---------------------------------------------------------------------------
# test_tc_post.py  post script of the temperature bench
# ---------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from angtrim.trim import coarse_codes, fine_codes

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "tc_post.py"

spec = importlib.util.spec_from_file_location("tc_post", SCRIPT)
tc_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tc_post)

TEMPS = [-40 + 5 * i for i in range(34)]
BEST  = 21


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def slope(code):
    return 3.0 + 2.0 * abs(code - BEST)


def write_code(folder, code, rows=None):
    # Vref swings linearly about 1 V at the middle of the span, so the box TC
    # equals the slope in ppm/degC.
    rows = rows or [(t, 1 + slope(code) * (t - 42.5) * 1e-6) for t in TEMPS]
    text = "".join(f" {t: .8e}  {v: .8e} \n" for t, v in rows)
    (folder / f"tc_code_{code}").write_text(text)


def swept_folder(tmp_path, codes):
    folder = tmp_path / "run"
    folder.mkdir()
    for code in codes:
        write_code(folder, code)
    return folder


def searched_codes():
    coarse = coarse_codes(6)
    return coarse + fine_codes(20, 6, done=coarse)


@pytest.fixture
def block(tmp_path):
    path = tmp_path / "vthref.yaml"
    path.write_text("cell:       vthref\nkit:        sky130A\ntrim_bits:  6\n")
    return path


def run(block, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = tc_post.main(["--block", str(block)])
    out, err = capsys.readouterr()
    figures = [line for line in out.splitlines() if " = " in line]
    return status, figures, err


def assert_fails(block, folder, monkeypatch, capsys, reason):
    status, figures, err = run(block, folder, monkeypatch, capsys)
    assert status == 1
    assert figures == []
    assert err.startswith("tc_post: error: ") and err.count("\n") == 1
    assert reason in err


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_least_tc_code_is_chosen(tmp_path, block, monkeypatch, capsys):
    folder = swept_folder(tmp_path, searched_codes())
    status, figures, err = run(block, folder, monkeypatch, capsys)
    assert status == 0 and err == ""
    assert figures == ["tc_ppm = 3.000", "trim_code = 21"]


@pytest.mark.parametrize("code", [BEST, 60])
def test_unconverged_code_fails(tmp_path, block, monkeypatch, capsys, code):
    folder = swept_folder(tmp_path, searched_codes())
    write_code(folder, code, [(t, 1.0) for t in TEMPS[:10]])
    assert_fails(block, folder, monkeypatch, capsys, f"sweeps of codes {code} stopped")


def test_script_from_project_root(tmp_path, block):
    folder = swept_folder(tmp_path, searched_codes())
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, "benches/tc_post.py", "--block", str(block)],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "tc_ppm = 3.000\ntrim_code = 21\n" in result.stdout


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_missing_coarse_code_fails(tmp_path, block, monkeypatch, capsys):
    codes = [code for code in searched_codes() if code != 8]
    folder = swept_folder(tmp_path, codes)
    assert_fails(block, folder, monkeypatch, capsys, "coarse codes not swept")


def test_unswept_neighbour_fails(tmp_path, block, monkeypatch, capsys):
    folder = swept_folder(tmp_path, coarse_codes(6))
    assert_fails(block, folder, monkeypatch, capsys, "19, 21 was not swept")


def test_garbled_file_fails(tmp_path, block, monkeypatch, capsys):
    folder = swept_folder(tmp_path, searched_codes())
    (folder / "tc_code_22").write_text(" -4.0e+01  vref \n")
    assert_fails(block, folder, monkeypatch, capsys, "tc_code_22:1")


def test_code_past_the_range_fails(tmp_path, block, monkeypatch, capsys):
    folder = swept_folder(tmp_path, searched_codes() + [64])
    assert_fails(block, folder, monkeypatch, capsys, "tc_code_64")


def test_sweep_over_another_range_fails(tmp_path, block, monkeypatch,
                                        capsys):
    folder = swept_folder(tmp_path, searched_codes())
    write_code(folder, 22, [(t + 5, 1.0) for t in TEMPS])
    assert_fails(block, folder, monkeypatch, capsys, "expected -40 to 125")


def test_unset_signoff_dir_fails(block, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tc_post.main(["--block", str(block)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR is not set" in err


def test_block_without_trim_bits_fails(tmp_path, monkeypatch, capsys):
    folder = swept_folder(tmp_path, searched_codes())
    block = tmp_path / "vthref.yaml"
    block.write_text("cell:       vthref\nkit:        sky130A\n")
    assert_fails(block, folder, monkeypatch, capsys, "'trim_bits' is missing")


@pytest.mark.parametrize("text", ["trim_bits:  0\n", "trim_bits:  six\n",
                                  "trim_bits:  true\n"])
def test_bad_trim_bits_fails(tmp_path, monkeypatch, capsys, text):
    folder = swept_folder(tmp_path, searched_codes())
    block = tmp_path / "vthref.yaml"
    block.write_text(text)
    assert_fails(block, folder, monkeypatch, capsys, "positive integer")
