# ---------------------------------------------------------------------------
# test_hvntm.py  HVNTM enclosure check of HV N+ diffusion
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from angtrim.checks.hvntm import HvntmInputError, check, load_kit, summary

ROOT  = Path(__file__).resolve().parent.parent
KIT   = ROOT / "kits" / "sky130A.yaml"
BUILD = ROOT / "build" / "sky130A"

LAYERS, ENCLOSURE = load_kit(KIT)

# An HV N+ diffusion of 2 x 1 um with its implants, in nm.
DIFF = (0, 0, 2000, 1000)


def implants(box):
    x1, y1, x2, y2 = box
    return [("diff", box),
            ("nsdm", (x1 - 125, y1 - 125, x2 + 125, y2 + 125)),
            ("hvi", (x1 - 1000, y1 - 1000, x2 + 1000, y2 + 1000))]


def grown(box, margin, **sides):
    x1, y1, x2, y2 = box
    left, bottom, right, top = (sides.get(side, margin) for side in
                                ("left", "bottom", "right", "top"))
    return ("hvntm", (x1 - left, y1 - bottom, x2 + right, y2 + top))


def write_gds(path, shapes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hvntm_case")
    for name, box in shapes:
        top.shapes(layout.layer(*LAYERS[name])).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


def run(tmp_path, shapes):
    return check(write_gds(tmp_path / "case.gds", shapes), LAYERS, ENCLOSURE)


def run_cli(*args, kit=KIT):
    return subprocess.run([sys.executable, "-m", "angtrim.checks.hvntm",
                           "--kit", str(kit), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------------------
# Enclosure
# ---------------------------------------------------------------------------

def test_kit_holds_the_layer_and_rule():
    assert LAYERS["hvntm"] == (125, 20)
    assert ENCLOSURE == 185


@pytest.mark.parametrize("enclosure, passed", [
    (185, True),                # at the rule
    (180, False),               # one grid step short
    (500, True),
])
def test_enclosure_against_rule(tmp_path, enclosure, passed):
    report = run(tmp_path, implants(DIFF) + [grown(DIFF, enclosure)])
    assert report.diffusions == 1
    assert report.worst == pytest.approx(enclosure / 1000, abs=1e-6)
    assert report.passed == passed
    assert len(report.violations) == (0 if passed else 1)
    assert summary(report)[0].split()[1] == ("PASS" if passed else "FAIL")
    assert f"worst enclosure {enclosure / 1000:.3f} um" in summary(report)[0]


def test_flush_side_fails_at_zero(tmp_path):
    report = run(tmp_path, implants(DIFF) + [grown(DIFF, 185, right=0)])
    assert not report.passed
    assert report.worst == pytest.approx(0, abs=1e-6)
    [violation] = report.violations
    assert violation.x == pytest.approx(2.0)
    assert 0 <= violation.y <= 1.0


def test_short_side_reports_how_far_the_diffusion_reaches(tmp_path):
    report = run(tmp_path, implants(DIFF) + [grown(DIFF, 185, right=-100)])
    assert not report.passed
    assert report.worst == pytest.approx(-0.1, abs=1e-6)
    [violation] = report.violations
    assert (violation.x, violation.y) == pytest.approx((1.95, 0.5))
    assert "diffusion reaches 0.100 um past HVNTM" in summary(report)[1]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_the_least_of_two(tmp_path, reverse):
    second = (6000, 0, 8000, 1000)
    diffusions = [implants(DIFF) + [grown(DIFF, 400, left=250)],
                  implants(second) + [grown(second, 400, top=150)]]
    if reverse:
        diffusions.reverse()
    report = run(tmp_path, diffusions[0] + diffusions[1])
    assert report.diffusions == 2
    assert report.worst == pytest.approx(0.15, abs=1e-6)
    [violation] = report.violations
    assert violation.y == pytest.approx(1.0)
    assert 6.0 <= violation.x <= 8.0


@pytest.mark.parametrize("notch, worst", [
    ((2300, 1400), 0.5),                # 300 and 400 nm off the corner
    ((2100, 1100), 0.1 * 2 ** 0.5),
])
def test_notch_off_the_corner_is_measured_diagonally(tmp_path, notch, worst):
    x, y = notch
    shapes = implants(DIFF) + [("hvntm", (-1000, -1000, 3000, y)),
                               ("hvntm", (-1000, -1000, x, 3000))]
    report = run(tmp_path, shapes)
    assert report.worst == pytest.approx(worst, abs=1e-6)
    assert report.passed == (worst >= 0.185)


# ---------------------------------------------------------------------------
# Diffusion that is not checked
# ---------------------------------------------------------------------------

TAP = (6000, 0, 7000, 1000)


@pytest.mark.parametrize("extra", [
    implants(TAP) + [("nwell", (5000, -1000, 8000, 2000))],     # n-tap
    [shape for shape in implants(TAP) if shape[0] != "hvi"],     # 1.8 V
], ids=["in nwell", "without hvi"])
def test_other_n_diffusion_is_left_out(tmp_path, extra):
    report = run(tmp_path, implants(DIFF) + [grown(DIFF, 185)] + extra)
    assert report.diffusions == 1
    assert report.worst == pytest.approx(0.185, abs=1e-6)
    assert report.passed

    alone = run(tmp_path, extra)
    assert alone.diffusions == 0 and alone.worst is None
    assert alone.passed
    assert "no HV N+ diffusion" in summary(alone)[0]


# ---------------------------------------------------------------------------
# Checks that cannot run
# ---------------------------------------------------------------------------

def test_gds_without_hvntm_fails(tmp_path):
    report = run(tmp_path, implants(DIFF))
    assert not report.passed
    assert report.worst is None
    assert "no HVNTM shape" in summary(report)[0]
    result = run_cli(tmp_path / "case.gds")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "HVNTM FAIL"


def test_missing_gds(tmp_path):
    with pytest.raises(HvntmInputError, match="GDS not found"):
        check(tmp_path / "none.gds", LAYERS, ENCLOSURE)
    result = run_cli("--all", tmp_path / "none")
    assert result.returncode == 2
    assert "GDS folder not found" in result.stderr
    assert result.stdout.splitlines()[-1] == "HVNTM FAIL"


def test_empty_folder(tmp_path):
    result = run_cli("--all", tmp_path)
    assert result.returncode == 2
    assert "no *.gds found" in result.stderr
    assert result.stdout.splitlines()[-1] == "HVNTM FAIL"


@pytest.mark.parametrize("garble", [
    lambda data: b"not a stream file\n",
    lambda data: data[:len(data) // 2],
], ids=["text", "truncated"])
def test_garbled_gds(tmp_path, garble):
    path = write_gds(tmp_path / "case.gds",
                     implants(DIFF) + [grown(DIFF, 185)])
    path.write_bytes(garble(path.read_bytes()))
    with pytest.raises(HvntmInputError, match="GDS cannot be read"):
        check(path, LAYERS, ENCLOSURE)
    result = run_cli("--all", tmp_path)
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == "HVNTM FAIL"


@pytest.mark.parametrize("entry, message", [
    ("gds_layers", "gds_layers lacks a .* for hvntm"),
    ("rules", "rules lack hvntm_ndiff_enclosure"),
])
def test_kit_without_hvntm(tmp_path, entry, message):
    data = yaml.safe_load(KIT.read_text())
    data["kit"] = "nokit"
    del data[entry]["hvntm" if entry == "gds_layers" else
                    "hvntm_ndiff_enclosure"]
    kit = tmp_path / "nokit.yaml"
    kit.write_text(yaml.safe_dump(data))
    with pytest.raises(HvntmInputError, match=message):
        load_kit(kit)
    gds = write_gds(tmp_path / "case.gds", implants(DIFF) + [grown(DIFF, 185)])
    result = run_cli(gds, kit=kit)
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == "HVNTM FAIL"


# ---------------------------------------------------------------------------
# Built cell
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built():
    # Magic and the kit must be present; a missing tool fails here.
    subprocess.run(["make", "-s", "sky130A"], cwd=ROOT, check=True)
    return BUILD / "vth_extractor.gds"


def test_built_cell_passes(built):
    report = check(built, LAYERS, ENCLOSURE)
    assert report.cell == "vth_extractor"
    assert report.diffusions > 0
    assert report.worst == pytest.approx(0.185, abs=1e-6)
    assert report.passed, summary(report)


def test_built_cell_without_hvntm_fails(built, tmp_path):
    layout = kdb.Layout()
    layout.read(str(built))
    top = layout.top_cell()
    top.flatten(True)
    top.shapes(layout.layer(*LAYERS["hvntm"])).clear()
    layout.write(str(tmp_path / "vth_extractor.gds"))

    report = check(tmp_path / "vth_extractor.gds", LAYERS, ENCLOSURE)
    assert not report.passed
    assert "no HVNTM shape" in summary(report)[0]
    result = run_cli("--all", tmp_path)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "HVNTM FAIL"
