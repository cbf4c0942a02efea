# ---------------------------------------------------------------------------
# test_regions.py  region report of the vthref schematic
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

import pytest
import yaml

from angtrim import regions
from angtrim.blockspec import BlockError
from angtrim.circuit import load_circuit
from angtrim.kit import load_kit
from angtrim.regions import (Corner, Device, Reading, RegionError, classify,
                             judge, least, read_log, worst_by_member)
from angtrim.spice import header, netlist, run

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "regions"
BLOCKS = ROOT / "blocks" / "sky130A"

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
INTERNAL = {NMOS: "m" + NMOS, PMOS: "m" + PMOS}
COLD = -40.0

# hand values at -40 °C
UT_COLD = 1.380649e-23 * 233.15 / 1.602176634e-19
N_UT = 1.4 * UT_COLD
OFF_LIMIT = -10 * N_UT


def device(name, region="saturation", nodes=("d", "g", "s", "b"), stack=1,
           element=0, unit=0, scope="xcell", model=NMOS, member=None):
    member = member or re.match(r"x(.+?)_\d", name).group(1)
    return Device(name=f"{scope}.{name}" if scope else name, cell="cell",
                  member=member, set_name="set", region=region, unit=unit,
                  element=element, stack=stack, nodes=nodes, scope=scope,
                  model=model)


def on_reading(vds, vdsat=0.03, overdrive=-0.05):
    return Reading(vgs=0.9 + overdrive, vds=vds, vth=0.9, vdsat=vdsat)


def verdict_of(dev, reading, temp=COLD):
    return judge([dev], {dev.name: reading}, temp)[0]


# ---------------------------------------------------------------------------
# Region key of the block files
# ---------------------------------------------------------------------------

def changed(tmp_path, cell, change):
    folder = tmp_path / "blocks"
    folder.mkdir(exist_ok=True)
    for path in BLOCKS.glob("*.yaml"):
        (folder / path.name).write_text(path.read_text())
    data = yaml.safe_load((BLOCKS / f"{cell}.yaml").read_text())
    change(data)
    (folder / f"{cell}.yaml").write_text(yaml.safe_dump(data))
    return folder / f"{cell}.yaml"


def test_committed_intents():
    ptat = load_circuit(BLOCKS / "ptat_generator.yaml")
    assert ptat.sets["gamma_diode"].region("md111") == "saturation"
    assert ptat.sets["gamma"].region("mg30") == "saturation"
    assert ptat.sets["gamma"].region("mt0") == "trim"
    assert ptat.sets["linear"].region("mr25") == "linear"
    assert ptat.sets["logic_n"].region("msw0") == "switch"
    assert ptat.sets["logic_p"].region("mip0") == "switch"
    assert ptat.sets["stack"].region("md206") == "saturation"
    top = load_circuit(BLOCKS / "vthref.yaml")
    assert top.sets["output_linear"].region("mr1") == "linear"


def test_one_region_covers_members_and_units(tmp_path):
    path = changed(tmp_path, "ptat_generator",
                   lambda d: d["sets"]["gamma"].update(region="cutoff"))
    gamma = load_circuit(path).sets["gamma"]
    assert gamma.region("md111") == "cutoff" and gamma.region("mt3") == "cutoff"


def test_one_member_named_apart(tmp_path):
    path = changed(tmp_path, "ptat_generator",
                   lambda d: d["sets"]["chain"].update(
                       region={"members": "saturation", "mcb2": "conducting"}))
    chain = load_circuit(path).sets["chain"]
    assert chain.region("mcb2") == "conducting"
    assert chain.region("mcb3") == "saturation"


def test_region_of_a_member_of_another_set_fails(tmp_path):
    path = changed(tmp_path, "ptat_generator",
                   lambda d: d["sets"]["chain"].update(region={"md111": "linear"}))
    with pytest.raises(BlockError, match=re.escape("key 'sets.chain.region.md111'")):
        load_circuit(path)


def test_yaml_off_is_not_a_region(tmp_path):
    # YAML 1.1 reads a bare off as false, hence the name cutoff
    path = changed(tmp_path, "ptat_generator",
                   lambda d: d["sets"]["linear"].update(region=False))
    with pytest.raises(BlockError, match="unknown region False"):
        load_circuit(path)


@pytest.mark.parametrize("region, key", [
    ("active", "sets.linear.region"),
    (3, "sets.linear.region"),
    (["linear"], "sets.linear.region"),
    ({"members": "linear", "units": "triode"}, "sets.linear.region.units"),
    ({"members": "linear", "others": "off"}, "sets.linear.region.others"),
    ({}, "sets.linear.region"),
])
def test_bad_region_names_its_key(tmp_path, region, key):
    path = changed(tmp_path, "ptat_generator",
                   lambda d: d["sets"]["linear"].update(region=region))
    with pytest.raises(BlockError, match=re.escape(f"key '{key}'")):
        load_circuit(path)


# ---------------------------------------------------------------------------
# Classification at each limit
# ---------------------------------------------------------------------------

def test_weak_inversion_saturation_against_four_ut_by_hand():
    # Vdsat of a weak-inversion device is below 4·Ut, so 4·Ut is the limit.
    inside = classify(on_reading(vds=4 * UT_COLD + 1e-3, vdsat=0.029), COLD)
    outside = classify(on_reading(vds=4 * UT_COLD - 1e-3, vdsat=0.029), COLD)
    assert inside.limit == pytest.approx(0.08037, abs=2e-5)
    assert inside.saturated and not inside.linear
    assert outside.linear and not outside.saturated
    hot = classify(on_reading(vds=0.2, vdsat=0.029), 125.0)
    assert hot.limit == pytest.approx(0.13723, abs=2e-5)


@pytest.mark.parametrize("vds, saturated", [(0.301, True), (0.299, False)])
def test_strong_inversion_saturation_against_vdsat(vds, saturated):
    state = classify(on_reading(vds=vds, vdsat=0.3, overdrive=0.4), COLD)
    assert state.limit == pytest.approx(0.3)
    assert state.saturated is saturated and state.linear is not saturated
    margin, nearest = state.margin("saturation")
    assert margin == pytest.approx(vds - 0.3) and nearest == "linear"


@pytest.mark.parametrize("shift, off", [(-1e-3, True), (1e-3, False)])
def test_off_limit(shift, off):
    state = classify(on_reading(vds=1.0, overdrive=OFF_LIMIT + shift), COLD)
    assert state.off is off and state.on is not off
    assert (state.margin("off")[0] > 0) is off
    assert (state.margin("saturation")[0] > 0) is not off


def test_off_margin_by_hand():
    # switch with its gate at its source terminal, Vth 0.94 V: 0.94 V - 10·n·Ut
    state = classify(Reading(vgs=-0.86, vds=-0.86, vth=0.94, vdsat=0.029), COLD)
    assert state.margin("off") == (pytest.approx(0.65871, abs=2e-5), "on")


def test_exactly_on_a_limit_is_in_neither_region():
    state = classify(Reading(vgs=0.5, vds=0.3, vth=0.2, vdsat=0.3), COLD)
    assert not state.saturated and not state.linear
    assert state.margin("saturation")[0] == 0 and state.margin("linear")[0] == 0


@pytest.mark.parametrize("overdrive, inversion", [
    (-2 * N_UT - 1e-3, "weak"), (-2 * N_UT + 1e-3, "moderate"),
    (6 * N_UT - 1e-3, "moderate"), (6 * N_UT + 1e-3, "strong"),
])
def test_inversion_levels(overdrive, inversion):
    assert classify(on_reading(vds=1.0, overdrive=overdrive), COLD).inversion == inversion


def test_reverse_conduction_takes_vgs_from_the_drain():
    state = classify(Reading(vgs=-0.86, vds=-0.86, vth=0.94, vdsat=0.03), COLD)
    assert state.vds == pytest.approx(0.86)
    assert state.overdrive == pytest.approx(-0.94)
    assert state.off


@pytest.mark.parametrize("value", [math.nan, -math.inf, None, True])
def test_non_finite_reading_fails(value):
    with pytest.raises(RegionError, match="not a finite"):
        classify(Reading(vgs=value, vds=0.5, vth=0.9, vdsat=0.03), COLD)


# ---------------------------------------------------------------------------
# Intents
# ---------------------------------------------------------------------------

def test_linear_intent_just_inside_and_outside():
    dev = device("xmr_0", region="linear")
    assert verdict_of(dev, on_reading(vds=0.299, vdsat=0.3, overdrive=0.4)).passed
    outside = verdict_of(dev, on_reading(vds=0.301, vdsat=0.3, overdrive=0.4))
    assert not outside.passed and outside.nearest == "saturation"
    assert outside.margin == pytest.approx(-1e-3)


def test_saturation_intent_fails_when_off():
    verdict = verdict_of(device("xmn_0"),
                         on_reading(vds=1.0, overdrive=OFF_LIMIT - 1e-3))
    assert not verdict.passed and verdict.nearest == "off"


@pytest.mark.parametrize("reading, passed", [
    (Reading(vgs=2.7, vds=0.0, vth=0.94, vdsat=0.87), True),      # on, linear
    (Reading(vgs=0.0, vds=2.7, vth=0.94, vdsat=0.03), True),      # off
    (Reading(vgs=1.3, vds=1.0, vth=0.94, vdsat=0.30), False),     # on, saturated
    (Reading(vgs=0.94 + OFF_LIMIT + 2e-3, vds=0.5, vth=0.94, vdsat=0.03), False),
])
def test_switch_is_off_or_linear(reading, passed):
    assert verdict_of(device("xmsw_0", region="switch"), reading).passed is passed


def trim_circuit(switch_on, trim_reading):
    unit = device("xmt0_0", region="trim", nodes=("a30", "tg0", "vss", "vss"))
    pass_switch = device("xmsw0_0", region="switch", nodes=("tg0", "trim0", "n2v", "vss"))
    pull_down = device("xmpd0_0", region="switch", nodes=("tg0", "tb0", "vss", "vss"))
    on = Reading(vgs=1.84, vds=0.0, vth=1.21, vdsat=0.44)
    off = Reading(vgs=0.0, vds=0.86, vth=0.94, vdsat=0.03)
    readings = {unit.name: trim_reading,
                pass_switch.name: on if switch_on else off,
                pull_down.name: off if switch_on else on}
    verdicts = judge([unit, pass_switch, pull_down], readings, COLD)
    return verdicts[0]


SATURATED_UNIT = Reading(vgs=0.86, vds=1.22, vth=0.91, vdsat=0.036)
OFF_UNIT = Reading(vgs=0.0, vds=1.22, vth=0.91, vdsat=0.027)


@pytest.mark.parametrize("switch_on, reading, intent, passed", [
    (True, SATURATED_UNIT, "saturation", True),
    (True, OFF_UNIT, "saturation", False),
    (False, OFF_UNIT, "off", True),
    (False, SATURATED_UNIT, "off", False),
])
def test_trim_unit_follows_its_gate_switch(switch_on, reading, intent, passed):
    verdict = trim_circuit(switch_on, reading)
    assert verdict.intent == intent and verdict.passed is passed


def test_trim_unit_without_gate_switch_fails():
    unit = device("xmt0_0", region="trim", nodes=("a30", "tg0", "vss", "vss"))
    with pytest.raises(RegionError, match="xcell.xmt0_0 has no switch"):
        judge([unit], {unit.name: SATURATED_UNIT}, COLD)


def stack(readings, region="saturation"):
    devices = [device(f"xmg_0_{k}", member="mg", region=region, stack=3, element=k)
               for k in range(3)]
    return judge(devices, {d.name: r for d, r in zip(devices, readings)}, COLD)


def test_only_the_drain_element_of_a_stack_saturates():
    inner = Reading(vgs=2.0, vds=0.2, vth=1.1, vdsat=0.7)
    verdicts = stack([Reading(vgs=1.8, vds=1.45, vth=1.2, vdsat=0.52), inner, inner])
    assert [v.intent for v in verdicts] == ["saturation", "on", "on"]
    assert all(v.passed for v in verdicts)


def test_stack_whose_drain_element_is_linear_fails():
    inner = Reading(vgs=2.0, vds=0.2, vth=1.1, vdsat=0.7)
    verdicts = stack([Reading(vgs=1.8, vds=0.5, vth=1.2, vdsat=0.52), inner, inner])
    assert not verdicts[0].passed and verdicts[0].nearest == "linear"


def test_stack_in_reverse_saturates_at_its_last_element():
    inner = Reading(vgs=-0.2, vds=-0.2, vth=1.1, vdsat=0.7)
    verdicts = stack([inner, inner, Reading(vgs=-1.45, vds=-1.45, vth=1.2, vdsat=0.52)])
    assert [v.intent for v in verdicts] == ["on", "on", "saturation"]


def test_linear_stack_holds_every_element():
    linear = Reading(vgs=1.2, vds=0.03, vth=0.95, vdsat=0.15)
    pinched = Reading(vgs=1.08, vds=0.126, vth=0.97, vdsat=0.107)
    verdicts = stack([pinched, linear, linear], region="linear")
    assert [v.passed for v in verdicts] == [False, True, True]


def test_device_without_reading_fails():
    with pytest.raises(RegionError, match="no operating point for xcell.xmn_0"):
        judge([device("xmn_0")], {}, COLD)


# ---------------------------------------------------------------------------
# Least margins
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_element_of_a_member_in_both_orders(order):
    readings = [on_reading(vds=0.5), on_reading(vds=0.09)]
    devices = [device(f"xmg_{k}", member="mg", unit=k) for k in range(2)]
    chosen = [devices[k] for k in order]
    verdicts = judge(chosen, {d.name: r for d, r in zip(devices, readings)}, COLD)
    worst = worst_by_member(verdicts)
    assert len(worst) == 1 and worst[0].device.name == "xcell.xmg_1"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_of_a_corner_in_both_orders(order):
    devices = [device("xma_0"), device("xmb_0")]
    readings = {"xcell.xma_0": on_reading(vds=0.085), "xcell.xmb_0": on_reading(vds=0.4)}
    verdicts = judge([devices[k] for k in order], readings, COLD)
    assert least(verdicts).device.name == "xcell.xma_0"


def test_least_of_nothing_fails():
    with pytest.raises(RegionError, match="no verdicts"):
        least([])


# ---------------------------------------------------------------------------
# Printed values
# ---------------------------------------------------------------------------

LOGGED = [device("xmn_0"), device("xmp_0", model=PMOS)]


def test_complete_log_is_read():
    readings = read_log((CASES / "complete.out").read_text(), LOGGED, INTERNAL)
    assert readings["xcell.xmn_0"] == Reading(0.8741848, 0.4951251, 0.9072674, 0.04338816)
    assert readings["xcell.xmp_0"].vth == pytest.approx(1.177705)


@pytest.mark.parametrize("case, message", [
    ("missing_device", "xcell.xmp_0: vgs was not printed"),
    ("missing_parameter", "xcell.xmn_0: vth was not printed"),
    ("garbled_value", "xcell.xmp_0: vds reads '1.10243.6e+00'"),
    ("empty_value", "xcell.xmp_0: vgs reads ''"),
    ("nan_value", "xcell.xmn_0: vdsat reads nan"),
    ("printed_twice", "printed twice"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(RegionError, match=re.escape(message)):
        read_log((CASES / f"{case}.out").read_text(), LOGGED, INTERNAL)


# ---------------------------------------------------------------------------
# Devices of the netlist
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    circuits = regions.load_cells()
    text = netlist("vthref", folder=tmp_path_factory.mktemp("netlist"))
    return load_kit("sky130A"), circuits, text


def test_every_mos_line_is_mapped(schematic):
    kit, circuits, text = schematic
    found = regions.devices(text, kit, circuits)
    lines = re.findall(rf"^(x\S+) (?:\S+ ){{4}}(?:{NMOS}|{PMOS}) ", text, re.M)
    assert {d.name.rsplit(".", 1)[-1] for d in found} == set(lines)
    assert len(found) >= len(lines) > 100
    by_name = {d.name: d for d in found}
    assert by_name["xmr1_0_5"].region == "linear" and by_name["xmr1_0_5"].element == 5
    assert by_name["xptat.xmt4_15"].region == "trim"
    assert by_name["xptat.xmd111_11"].region == "saturation"
    assert by_name["xptat.xmsw4_0"].nodes == ("tg4", "trim4", "n2v", "vss")


@pytest.mark.parametrize("edit, message", [
    (lambda t: re.sub(r"^(\.subckt ptat_generator .*)$",
                      r"\1\nxstray_0 v25 g24 v25b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1",
                      t, count=1, flags=re.M),
     "xptat.xstray_0 of cell ptat_generator belongs to no set"),
    (lambda t: re.sub(r"^(xmr2_0 .*) w=10 l=10 ", r"\1 w=10 l=5 ", t, count=1, flags=re.M),
     "xmr2_0 of cell vthref differs"),
    (lambda t: t.replace("xmr2_0 ", "mr2_0 ", 1), "mr2_0 of cell vthref is a bare MOS"),
])
def test_unmapped_device_fails(schematic, edit, message):
    kit, circuits, text = schematic
    edited = edit(text)
    assert edited != text
    with pytest.raises(RegionError, match=re.escape(message)):
        regions.devices(edited, kit, circuits)


def test_cell_without_block_file_fails(schematic):
    kit, circuits, text = schematic
    partial = {name: c for name, c in circuits.items() if name != "opamp"}
    with pytest.raises(RegionError, match="no block file for cell opamp"):
        regions.devices(text, kit, partial)


def test_internal_names_of_the_kit():
    names = regions.internal_names(header("ss", "high"), {NMOS, PMOS})
    assert names == INTERNAL


def test_model_file_without_the_device_fails():
    model = f'.include "{CASES / "no_fet_models.spice"}"\n'
    with pytest.raises(RegionError, match=f"no subcircuit {NMOS}"):
        regions.internal_names(model, {NMOS})


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(RegionError, match="cannot be read"):
        regions.internal_names(f'.include "{tmp_path / "absent.spice"}"\n', {NMOS})


def test_pins_of_the_top_cell(schematic):
    _, circuits, _ = schematic
    top = circuits["vthref"]
    text = regions.instance_line(top, 16, 0.6)
    assert "vtrim4 trim4 vdd 0" in text and "vtrim0 trim0 0 0" in text
    assert text.splitlines()[0].split()[1:3] == ["vdd", "0"]
    with pytest.raises(RegionError, match="code 64 does not fit"):
        regions.instance_line(top, 64, 0.6)
    with pytest.raises(RegionError, match="pin enable of vthref has no bench"):
        regions.instance_line(dataclasses.replace(top, pins=top.pins + ["enable"]), 16, 0.6)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def corner_with(reading):
    dev = device("xmn_0")
    return Corner("ss", "high", COLD, 2.7, 16, 0.6, judge([dev], {dev.name: reading}, COLD))


def test_failing_device_is_named(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(regions, "report",
                        lambda *args: [corner_with(on_reading(vds=0.05))])
    out = tmp_path / "report.rst"
    assert regions.main(["--resistor", "high", "--out", str(out)]) == 1
    assert "xcell.xmn_0 is moderate, linear, meant saturation" in capsys.readouterr().err
    text = out.read_text()
    assert text.startswith(".. Generated by angtrim.regions with "
                           "'python3 -m angtrim.regions --resistor high --out")
    assert "FAIL" in text


def test_passing_corner_exits_zero(monkeypatch, capsys):
    monkeypatch.setattr(regions, "report",
                        lambda *args: [corner_with(on_reading(vds=0.5))])
    assert regions.main(["--resistor", "high"]) == 0
    assert "0 outside their intended region" in capsys.readouterr().out


def test_run_that_cannot_read_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert regions.main(["--work", str(tmp_path)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Against a second simulation
# ---------------------------------------------------------------------------

def test_readings_against_terminal_voltages_and_square_law(tmp_path):
    names = ("xmn_0", "xmr_0", "xmp_0", "xmw_0")
    devices = [device(name, scope="", model=PMOS if name == "xmp_0" else NMOS)
               for name in names]
    sources = "\n".join(["xdut vdd nd ng pd pg nw probe_pair", "vdd vdd 0 {vdd}",
                         "vnd nd 0 2.0", "vng ng 0 1.5", "vpd pd 0 0.5",
                         "vpg pg 0 1.0", "vnw nw 0 0.7"])
    probes = [regions.probe(d, INTERNAL, p) for d in devices for p in regions.PARAMETERS]
    text = regions.deck(header("tt", "typical"), (CASES / "probe_pair.spice").read_text(),
                        sources, probes, 27.0, 2.7)
    read = read_log(run(text, tmp_path), devices, INTERNAL)
    n, r, p, w = (read[name] for name in names)

    # The PMOS reads in the NMOS sense. The contact resistance inside the
    # kit's subcircuit takes a fraction of a millivolt.
    assert (n.vgs, n.vds) == pytest.approx((1.5, 2.0), abs=1e-3)
    assert (r.vgs, r.vds) == pytest.approx((-0.5, -2.0), abs=1e-3)
    assert (p.vgs, p.vds) == pytest.approx((1.7, 2.2), abs=1e-3)

    # the reversed device conducts as the forward one
    forward, reverse = classify(n, 27.0), classify(r, 27.0)
    assert reverse.overdrive == pytest.approx(forward.overdrive, abs=5e-3)
    assert reverse.saturated and forward.saturated and forward.inversion == "strong"

    # square law: Vdsat = (Vgs - Vth)/a with a bulk factor a of 1 to 1.6
    assert forward.overdrive / 1.6 < n.vdsat < forward.overdrive
    pmos = classify(p, 27.0)
    assert pmos.overdrive / 1.6 < p.vdsat < pmos.overdrive

    # weak inversion: Vdsat under 4·Ut, so 4·Ut at 300.15 K is the limit
    weak = classify(w, 27.0)
    assert weak.inversion == "weak" and w.vdsat < 0.1035
    assert weak.limit == pytest.approx(4 * 1.380649e-23 * 300.15 / 1.602176634e-19,
                                       abs=1e-6)


# ---------------------------------------------------------------------------
# The schematic at ss, -40 °C, 2.7 V
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic_report(tmp_path_factory):
    return regions.report("ss", regions.RESISTORS, -40.0, 2.7, 0.6,
                          tmp_path_factory.mktemp("regions"))


def test_every_device_of_the_schematic_is_judged(schematic, schematic_report):
    kit, circuits, text = schematic
    count = len(regions.devices(text, kit, circuits))
    for corner in schematic_report:
        assert len(corner.verdicts) == count
        assert all(math.isfinite(v.margin) for v in corner.verdicts)


@pytest.mark.xfail(strict=True, reason="listed miss angtrim:circuit:mr1_region: at ss, "
                   "-40 °C, 2.7 V MR1 is pinched at its drain element")
def test_schematic_is_in_its_intended_regions(schematic_report):
    failures = [f"{c.resistor}: {v.device.name}" for c in schematic_report
                for v in c.failures]
    assert not failures, failures
