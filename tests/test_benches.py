# ---------------------------------------------------------------------------
# test_benches.py  supply, line, psrr and noise benches of vthref
# ---------------------------------------------------------------------------

import importlib.util
import math
import re
from pathlib import Path

import pytest

from angtrim.circuit import load_circuit
from angtrim.spice import OPTIONS, SpiceError, bench_body, header, netlist, run

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FAKE = Path(__file__).resolve().parent / "cases" / "benches" / "fake_vthref.spice"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise_post = load("noise_post")


# ---------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------

def bench_deck(bench, cells, temp=27.0, vdd=3.3, models=""):
    """A bench as sign-off runs it: models, options, corner, cells, deck."""
    path = BENCHES / f"{bench}.sp"
    title = path.read_text().split("\n", 1)[0]
    return "\n".join([title, models.rstrip(), f".option {OPTIONS}", f".temp {temp:g}",
                      f".param vdd={vdd:g}", cells.rstrip(), bench_body(path)])


def simulate(deck, folder):
    """Log of a run, and whether ngspice or the deck reported an error."""
    try:
        return run(deck, folder), False
    except SpiceError:
        return (Path(folder) / "run.log").read_text(), True


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def fake(**values):
    text = FAKE.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value:g}", text, count=1)
        assert count == 1, name
    return text


def post_noise(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = noise_post.main([])
    return status, figures(capsys.readouterr().out)


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    return netlist("vthref", folder=tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="module")
def models():
    return header("tt")


# ---------------------------------------------------------------------------
# Running state
# ---------------------------------------------------------------------------
# Each bench prints nothing unless vref stays within 1.0 V to 1.45 V and the
# supply current at or above 0.3 uA at every point.

BENCH_VDD = {"supply": 3.6, "line": 3.3, "psrr": 3.3, "noise": 3.3}
FIGURE = {"supply": "idd_max_ua", "line": "line_mv_per_v", "psrr": "psrr_1k_db",
          "noise": "noise_uvrms"}


def run_fake(bench, folder, monkeypatch, capsys, **values):
    log, failed = simulate(bench_deck(bench, fake(**values), vdd=BENCH_VDD[bench]), folder)
    found = figures(log)
    if bench == "noise" and not failed:
        status, found = post_noise(folder, monkeypatch, capsys)
        failed = status != 0
    return found, failed


@pytest.mark.parametrize("bench", ["supply", "line", "psrr", "noise"])
@pytest.mark.parametrize("values, running", [
    ({"vref_set": 1.01}, True),
    ({"vref_set": 0.99}, False),
    ({"vref_set": 1.44}, True),
    ({"vref_set": 1.46}, False),
    ({"i_load": 0.31e-6}, True),
    ({"i_load": 0.29e-6}, False),
])
def test_parked_block_prints_no_figure(tmp_path, monkeypatch, capsys, bench, values,
                                       running):
    found, failed = run_fake(bench, tmp_path, monkeypatch, capsys, **values)
    assert (FIGURE[bench] in found) is running
    assert failed is not running


def test_noise_totals_of_an_earlier_run_do_not_count(tmp_path, monkeypatch, capsys):
    (tmp_path / noise_post.TOTALS).write_text("onoise_total = 1e-6\n")
    found, failed = run_fake("noise", tmp_path, monkeypatch, capsys, vref_set=0.9)
    assert failed and "noise_uvrms" not in found
    assert noise_post.main([]) == 1


# ---------------------------------------------------------------------------
# Hand values on the stand-in
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("tc_load", [4e-3, -4e-3])
def test_supply_takes_the_largest_current_either_way(tmp_path, monkeypatch, capsys,
                                                     tc_load):
    found, failed = run_fake("supply", tmp_path, monkeypatch, capsys,
                             i_load=0, r_load=1.8e6, tc_load=tc_load)
    currents = [3.6 / (1.8e6 * (1 + tc_load * (temp - 27))) for temp in (-40, 125)]
    assert not failed
    assert found["idd_max_ua"] == pytest.approx(max(currents) * 1e6, rel=1e-4)


@pytest.mark.parametrize("line_set", [2e-3, -2e-3])
def test_line_takes_the_span_either_way(tmp_path, monkeypatch, capsys, line_set):
    found, failed = run_fake("line", tmp_path, monkeypatch, capsys, line_set=line_set)
    assert not failed
    assert found["line_mv_per_v"] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("line_set, expected", [(1e-3, 60.0), (-0.5e-3, 66.0206)])
def test_psrr_is_positive_when_vref_moves_less(tmp_path, monkeypatch, capsys, line_set,
                                               expected):
    found, failed = run_fake("psrr", tmp_path, monkeypatch, capsys, line_set=line_set)
    assert not failed
    assert found["psrr_1k_db"] == pytest.approx(expected, abs=1e-3)


def test_noise_of_the_output_resistor(tmp_path, monkeypatch, capsys):
    # 1 kohm in series with an ideal vref, from 0.1 Hz to 10 Hz at 27 °C
    found, failed = run_fake("noise", tmp_path, monkeypatch, capsys)
    expected = math.sqrt(4 * BOLTZMANN * (27 + KELVIN) * 1e3 * 9.9)
    assert not failed
    assert found["noise_uvrms"] == pytest.approx(expected * 1e6, rel=1e-3)


# ---------------------------------------------------------------------------
# Against a second simulation at tt
# ---------------------------------------------------------------------------

# The second simulation applies the nominal code of the block file, which
# tests/test_bench_codes.py holds every bench to.
NOMINAL = int(load_circuit(ROOT / "blocks" / "sky130A" / "vthref.yaml")
              .params["nominal_code"])
INSTANCE = "\n".join(
    ["xdut vdd 0 vref ibias0 ibias1 ibias2 ibias3 trim0 trim1 trim2 trim3 trim4 trim5 vthref"]
    + [f"vb{index} ibias{index} vdd 0" for index in range(4)]
    + [f"vt{bit} trim{bit} {'vdd' if (NOMINAL >> bit) & 1 else 0} 0" for bit in range(6)]) + "\n"


def plain_deck(models, cells, temp, lines):
    return "\n".join(["* second simulation", models.rstrip(), f".option {OPTIONS}",
                      f".temp {temp:g}", cells.rstrip(), *lines, ".end", ""])


def operating_point(models, cells, folder, temp, vdd, probes):
    control = [".control", "set numdgt=12", "op"]
    control += [f"let probe{index} = {probe}" for index, probe in enumerate(probes)]
    control += [f"print probe{index}" for index in range(len(probes))]
    log = run(plain_deck(models, cells, temp, [INSTANCE, f"vdd vdd 0 {vdd:g}",
                                               *control, ".endc"]), folder)
    found = figures(log)
    return [found[f"probe{index}"] for index in range(len(probes))]


def test_supply_agrees_with_an_operating_point(models, cells, tmp_path):
    log, failed = simulate(bench_deck("supply", cells, vdd=3.6, models=models),
                           tmp_path / "bench")
    found = figures(log)
    assert not failed

    # At tt the supply current peaks at -40 °C.
    idd, = operating_point(models, cells, tmp_path / "op", -40, 3.6, ["-i(vdd)"])
    assert found["idd_max_ua"] == pytest.approx(idd * 1e6, rel=1e-3)
    assert "istart_max_na" not in found


def test_line_agrees_with_two_operating_points(models, cells, tmp_path):
    log, failed = simulate(bench_deck("line", cells, models=models), tmp_path / "bench")
    assert not failed
    low, = operating_point(models, cells, tmp_path / "low", 27, 2.7, ["v(vref)"])
    high, = operating_point(models, cells, tmp_path / "high", 27, 3.6, ["v(vref)"])

    # vref falls monotonically with vdd at tt and 27 °C
    expected = abs(high - low) / 0.9 * 1e3
    assert figures(log)["line_mv_per_v"] == pytest.approx(expected, rel=1e-3)


def sine_amplitude(rows, frequency):
    """Least-squares amplitude of a sine on an offset and a drift."""
    start = rows[0][0]
    omega = 2 * math.pi * frequency
    basis = [[1.0, time - start, math.sin(omega * time), math.cos(omega * time)]
             for time, _ in rows]
    size = 4
    matrix = [[sum(row[i] * row[j] for row in basis) for j in range(size)]
              for i in range(size)]
    vector = [sum(row[i] * value for row, (_, value) in zip(basis, rows))
              for i in range(size)]
    for pivot in range(size):
        for below in range(pivot + 1, size):
            factor = matrix[below][pivot] / matrix[pivot][pivot]
            matrix[below] = [a - factor * b for a, b in zip(matrix[below], matrix[pivot])]
            vector[below] -= factor * vector[pivot]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][col] * solution[col] for col in range(row + 1, size))
        solution[row] = (vector[row] - known) / matrix[row][row]
    return math.hypot(solution[2], solution[3])


def test_psrr_agrees_with_a_transient(models, cells, tmp_path):
    log, failed = simulate(bench_deck("psrr", cells, models=models), tmp_path / "bench")
    assert not failed

    # 0.2 V at 1 kHz on 3.3 V, fitted over the last two periods of four
    amplitude = 0.2
    transient = [INSTANCE, f"vdd vdd 0 dc 3.3 sin(3.3 {amplitude} 1k)", "cload vref 0 1p",
                 ".control", "save v(vref)", "tran 10u 4m 0 10u",
                 "linearize v(vref)", "wrdata vref_tran v(vref)", ".endc"]
    folder = tmp_path / "tran"
    run(plain_deck(models, cells, 27, transient), folder)
    rows = [tuple(map(float, line.split()))
            for line in (folder / "vref_tran").read_text().splitlines() if line.strip()]
    rows = [row for row in rows if row[0] >= 2e-3]
    expected = -20 * math.log10(sine_amplitude(rows, 1e3) / amplitude)
    assert figures(log)["psrr_1k_db"] == pytest.approx(expected, abs=0.3)


def test_noise_agrees_with_a_finer_spectrum(models, cells, tmp_path, monkeypatch, capsys):
    folder = tmp_path / "bench"
    log, failed = simulate(bench_deck("noise", cells, models=models), folder)
    assert not failed
    status, found = post_noise(folder, monkeypatch, capsys)
    assert status == 0

    # 50 points a decade, squared and summed by trapezoids
    spectrum = [INSTANCE, "vdd vdd 0 dc 3.3 ac 1", "cload vref 0 1p", ".control",
                "noise v(vref) vdd dec 50 0.1 10", "setplot noise1",
                "wrdata spectrum onoise_spectrum", ".endc"]
    second = tmp_path / "spectrum"
    run(plain_deck(models, cells, 27, spectrum), second)
    rows = [tuple(map(float, line.split()))
            for line in (second / "spectrum").read_text().splitlines() if line.strip()]
    power = sum((f2 - f1) * (s1 ** 2 + s2 ** 2) / 2
                for (f1, s1), (f2, s2) in zip(rows, rows[1:]))
    assert found["noise_uvrms"] == pytest.approx(math.sqrt(power) * 1e6, rel=0.01)
