# ---------------------------------------------------------------------------
# test_bench_scripts.py  noise post script and Monte Carlo statistic
# ---------------------------------------------------------------------------

import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise_post = load("noise_post")
mc_stats = load("mc_stats")

DEVICE = "onoise_total.m.xdut.{}.msky130_fd_pr__nfet_g5v0d10v5"
SWITCH = DEVICE.format("xptat.xmsw4_0")
PAIR   = DEVICE.format("xamp.xmi1_0")
RES    = "onoise_total_r.xdut.xptat.xr27.rend1"


# ---------------------------------------------------------------------------
# Noise totals
# ---------------------------------------------------------------------------

def totals_text(switch=3e-9, pair=30e-6, resistor=4e-6, total=None, extra=""):
    """A noise2 listing: one switch, one input device and one resistor end."""
    sources = {f"{SWITCH}.id": switch, f"{SWITCH}.1overf": 0.0,
               f"{PAIR}.1overf": pair, f"{PAIR}.id": 0.0,
               f"{RES}_thermal": resistor, f"{RES}_1overf": 0.0}
    devices = {SWITCH: switch, PAIR: pair, RES: resistor}
    if total is None:
        total = math.sqrt(switch ** 2 + pair ** 2 + resistor ** 2)
    lines = [f"inoise_total = {total * 1e3:.10e}", f"onoise_total = {total:.10e}"]
    lines += [f"{name} = {value:.10e}" for name, value in {**devices, **sources}.items()]
    return "\n".join(lines) + "\n" + extra


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def post(folder, capsys, text, argv=()):
    if text is not None:
        (folder / noise_post.TOTALS).write_text(text)
    status = noise_post.main(list(argv))
    out, err = capsys.readouterr()
    found = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, found, err


def test_noise_total_and_switch_share(folder, capsys):
    status, found, _ = post(folder, capsys, totals_text())
    assert status == 0
    assert float(found["noise_uvrms"]) == pytest.approx(math.hypot(3e-9, 30e-6, 4e-6) * 1e6)
    assert float(found["noise_switch_nvrms"]) == pytest.approx(3.0)


@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
def test_switch_share_just_past_one_percent(folder, capsys, share, passes):
    # the pair carries the rest of the power
    switch = 10e-6 * math.sqrt(share)
    pair = 10e-6 * math.sqrt(1 - share)
    status, found, err = post(folder, capsys, totals_text(switch, pair, 0.0))
    assert (status == 0) is passes
    assert ("noise_uvrms" in found) is passes
    if not passes:
        assert "trim switches carry" in err


@pytest.mark.parametrize("error, passes", [(0.9e-3, True), (1.1e-3, False),
                                           (-0.9e-3, True), (-1.1e-3, False)])
def test_total_must_match_its_sources(folder, capsys, error, passes):
    total = math.hypot(3e-9, 30e-6, 4e-6) * (1 + error)
    status, _, err = post(folder, capsys, totals_text(total=total))
    assert (status == 0) is passes
    if not passes:
        assert "add up to" in err


@pytest.mark.parametrize("text, reason", [
    (None, "cannot be read"),
    ("vthref is not running\n", "unreadable line"),
    (totals_text().replace("onoise_total =", "onoise_totl ="), "holds no onoise_total"),
    (totals_text(switch=float("nan")), "negative noise power"),
    (totals_text().replace(f"{SWITCH}.id = 3", f"{SWITCH}.id = -3"), "negative noise power"),
    (totals_text(extra=f"{PAIR} = 1e-6\n"), "printed twice"),
    (totals_text().replace("onoise_total = ", "onoise_total = x"), "reads"),
    (totals_text(0, 0, 0, total=0.0), "onoise_total is 0"),
])
def test_bad_totals_fail(folder, capsys, text, reason):
    status, found, err = post(folder, capsys, text)
    assert status == 1 and found == {}
    assert reason in err


def test_switches_not_found_fail(folder, capsys):
    status, found, err = post(folder, capsys, totals_text(), ["--switches", r"\.xmsw9_9\."])
    assert status == 1 and found == {}
    assert "no device total matches" in err


def test_bad_switch_pattern_fails(folder, capsys):
    status, _, err = post(folder, capsys, totals_text(), ["--switches", "(("])
    assert status == 1 and "--switches" in err


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise_post.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Monte Carlo statistic
# ---------------------------------------------------------------------------

def sample_folder(tmp_path, values, texts=None):
    folder = tmp_path / "vref"
    folder.mkdir()
    for number, value in enumerate(values, 1):
        run = folder / f"tt_sample_{number}"
        run.mkdir()
        (run / "run.log").write_text(f"Circuit: * vref.sp\nvref_v = {value!r}\n")
    for number, text in (texts or {}).items():
        (folder / f"tt_sample_{number}" / "run.log").write_text(text)
    return folder


def spread_values(ratio, mean=1.2):
    """Three samples whose 3 sigma/mean is exactly ratio."""
    step = ratio * mean / 3
    return [mean - step, mean, mean + step]


def test_statistic_against_a_hand_calculation(tmp_path, capsys):
    folder = sample_folder(tmp_path, [1.21, 1.23, 1.22, 1.20, 1.24])
    assert mc_stats.main([str(folder), "--samples", "5", "--limit", "0.1"]) == 0
    out = capsys.readouterr().out
    # mean 1.22 V, sigma sqrt(0.001/4) = 15.811 mV, 3 sigma/mean 3.8880 %
    assert "mean           1.220000" in out
    assert "sigma          0.0158114" in out
    assert "3.8880%" in out


@pytest.mark.parametrize("ratio, passes", [(0.0199, True), (0.0201, False)])
def test_just_past_two_percent(tmp_path, capsys, ratio, passes):
    folder = sample_folder(tmp_path, spread_values(ratio))
    assert (mc_stats.main([str(folder)]) == 0) is passes
    assert ("FAILED" in capsys.readouterr().out) is not passes


def test_sample_order_does_not_matter(tmp_path):
    values = spread_values(0.015)
    forward = mc_stats.spread(values)
    backward = mc_stats.spread(list(reversed(values)))
    assert forward == pytest.approx(backward)
    assert forward[2] == pytest.approx(0.015)


@pytest.mark.parametrize("texts, reason", [
    ({2: "Circuit: * vref.sp\n"}, "prints no vref_v"),
    ({2: "vref_v = 1.2x\n"}, "reads '1.2x'"),
    ({2: "vref_v = nan\n"}, "is nan"),
    ({2: "vref_v = 1.2\nvref_v = 1.3\n"}, "different values"),
])
def test_bad_sample_fails(tmp_path, capsys, texts, reason):
    folder = sample_folder(tmp_path, spread_values(0.01), texts)
    assert mc_stats.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert reason in captured.err and captured.out == ""


def test_missing_log_fails(tmp_path, capsys):
    folder = sample_folder(tmp_path, spread_values(0.01))
    (folder / "tt_sample_3" / "run.log").unlink()
    assert mc_stats.main([str(folder)]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_samples_of_two_corners_fail(tmp_path, capsys):
    folder = sample_folder(tmp_path, spread_values(0.01))
    second = folder / "ss_sample_1"
    second.mkdir()
    (second / "run.log").write_text("vref_v = 1.3\n")
    assert mc_stats.main([str(folder)]) == 1
    assert "holds samples of ss, tt" in capsys.readouterr().err


@pytest.mark.parametrize("make, argv, reason", [
    (False, [], "is not a folder"),
    (True, [], "holds no sample runs"),
])
def test_missing_folder_or_samples_fail(tmp_path, capsys, make, argv, reason):
    folder = tmp_path / "vref"
    if make:
        folder.mkdir()
    assert mc_stats.main([str(folder), *argv]) == 1
    assert reason in capsys.readouterr().err


def test_short_run_fails(tmp_path, capsys):
    folder = sample_folder(tmp_path, spread_values(0.01))
    assert mc_stats.main([str(folder), "--samples", "300"]) == 1
    assert "holds 3 sample runs, not 300" in capsys.readouterr().err


def test_single_sample_fails(tmp_path, capsys):
    folder = sample_folder(tmp_path, [1.2])
    assert mc_stats.main([str(folder)]) == 1
    assert "at least two samples" in capsys.readouterr().err


FLAT_CELLS = """.subckt vthref vdd vss vref trim0
X7 xptat_tg0 trim0 xptat_n2v vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X8 xptat_tg0 xptat_tb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends vthref
"""


@pytest.mark.parametrize("cells, device", [
    (".subckt ptat_generator vdd vss trim0\n"
     "xmsw0_0 tg0 trim0 n2v vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"
     "xmpd0_0 tg0 tb0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"
     ".ends\n"
     ".subckt vthref vdd vss vref trim0\n"
     "xptat vdd vss trim0 ptat_generator\n"
     ".ends\n", "onoise_total.m.xdut.xptat.xmsw0_0.msky130_fd_pr__nfet_g5v0d10v5"),
    (FLAT_CELLS, "onoise_total.m.xdut.x7.msky130_fd_pr__nfet_g5v0d10v5"),
])
def test_switches_are_found_by_their_nets(cells, device):
    pattern = re.compile(noise_post.switch_pattern(cells))
    assert pattern.search(device)
    assert not pattern.search(device.replace("x7.", "x8.").replace("xmsw0_0", "xmpd0_0"))


def test_a_netlist_without_switches_fails():
    with pytest.raises(noise_post.PostError, match="holds no trim switch"):
        noise_post.switch_pattern(FLAT_CELLS.replace("trim0 xptat_n2v", "xptat_tb0 xptat_n2v"))
    with pytest.raises(noise_post.PostError, match="no .subckt vthref"):
        noise_post.switch_pattern(FLAT_CELLS.replace("vthref", "other"))
