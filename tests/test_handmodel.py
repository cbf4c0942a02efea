# ---------------------------------------------------------------------------
# test_handmodel.py  thesis relations against the operating point
# ---------------------------------------------------------------------------

import math

import pytest

from angtrim import handmodel
from angtrim.handmodel import (ModelError, Relation, Sizes, curvature_sign,
                               extractor_condition, linearity_roots,
                               mobility_exponent, relations, v25b)


@pytest.fixture(scope="module")
def sizes():
    return Sizes()


@pytest.fixture(scope="module")
def points():
    # ngspice and the kit must be present; a missing one fails here.
    return {temp: handmodel.operating_point("tt", temp) for temp in (-40, 27, 125)}


# ---------------------------------------------------------------------------
# Against ngspice at tt
# ---------------------------------------------------------------------------

def test_every_relation_holds_at_tt(sizes, points):
    found = relations(sizes, points[27], points[-40], points[125])
    assert len(found) == 7
    failed = [(r.name, r.hand, r.simulated) for r in found if not r.holds]
    assert not failed


def test_doubled_v25_breaks_the_vref_relation(sizes, points):
    wrong = dict(points[27], v25=2 * points[27]["v25"])
    found = {r.name: r for r in relations(sizes, wrong)}
    assert not found["Vref against VthN + V25, VthN of MR2 with its body term"].holds


def test_halved_chain_breaks_the_v25b_relation(sizes, points):
    wrong = dict(points[27], v25b=points[27]["v25b"] / 2)
    found = {r.name: r for r in relations(sizes, wrong)}
    assert not found["V25b from the self-cascode chain"].holds


def test_concave_v25a_is_caught(sizes, points):
    # the middle V25a above the chord of its ends
    cold, middle, hot = (dict(points[t], v25b=0.0) for t in (-40, 27, 125))
    cold["v25"], middle["v25"], hot["v25"] = 0.010, 0.030, 0.040
    found = {r.name: r for r in relations(sizes, middle, cold, hot)}
    assert not found["V25a curvature sign, +1 convex"].holds


def test_m1b_one_to_one_breaks_the_extractor_condition(points):
    # M1B at the size of M1A carries the same current at four times the
    # density, which the condition sees as a ratio of 1/4.
    one = Sizes()
    loop = one.cells["vth_extractor"].sets["loop"]
    loop.ratios = dict(loop.ratios, m1b=1)
    wrong = dict(points[27], **{"m1b.id": points[27]["m1a.id"]})
    assert extractor_condition(one, wrong) == pytest.approx(0.25)
    assert not relations(one, wrong)[0].holds


# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------

def test_linearity_roots_by_hand():
    assert linearity_roots(1.0) == pytest.approx((0.0, 1.0))
    low, high = linearity_roots(1.5)
    assert low == pytest.approx((1.5 - math.sqrt(0.75)) / 2)
    assert high == pytest.approx((1.5 + math.sqrt(0.75)) / 2)
    assert linearity_roots(2.5) == ()


def test_curvature_sign_both_ways():
    assert curvature_sign(1.5, 0.0) == 1.0
    assert curvature_sign(0.5, 0.0) == -1.0
    assert curvature_sign(1.5, 2e-3) == -1.0


def test_mobility_exponent_by_hand():
    # beta halves when the absolute temperature doubles: m = 1
    assert mobility_exponent(2.0, 1.0, -73.15, 126.85) == pytest.approx(1.0)
    assert mobility_exponent(1.0, 2.0, -73.15, 126.85) == pytest.approx(-1.0)
    with pytest.raises(ModelError):
        mobility_exponent(0.0, 1.0, -40, 125)


def test_v25b_of_one_stage_by_hand(sizes, monkeypatch):
    # top device at the follower's density, so the follower adds nothing
    top, follower = sizes.ratio("mf"), sizes.units("mpf")
    monkeypatch.setattr(Sizes, "chain", lambda self: [(top, 1.0, follower)])
    expected = 8.617333e-5 * 300.15 * math.log(1 + top)
    assert v25b(sizes, 1.0, 27) == pytest.approx(expected)


def test_v25b_build_up_of_unequal_stages_by_hand(sizes, monkeypatch):
    # the lower stage's bottom device carries its own 2 units of current
    # and the upper stage's, the top stage runs at half MF's density
    top, follower = sizes.ratio("mf"), sizes.units("mpf")
    monkeypatch.setattr(Sizes, "chain",
                        lambda self: [(2.0, 1.0, 2), (top, 1.0, follower / 2)])
    build_up = (2 + follower / 2) / 2
    expected = 8.617333e-5 * 300.15 * (math.log(1 + build_up * 2.0)
                                       + math.log(1 + top) + math.log(0.5))
    assert v25b(sizes, 1.0, 27) == pytest.approx(expected)


def test_extractor_condition_by_hand(sizes):
    op = {"m1a.id": 100e-9 / sizes.units("m1a"), "m1b.id": 100e-9 / sizes.units("m1b")}
    assert extractor_condition(sizes, op) == pytest.approx(1.0)
    op["m1b.id"] *= 2
    assert extractor_condition(sizes, op) == pytest.approx(0.5)


def test_relation_just_past_its_tolerance_fails():
    assert Relation("r", 1.0, 1.0499, 0.05, "", "").holds
    assert not Relation("r", 1.0, 1.0501, 0.05, "", "").holds
    assert not Relation("r", 1.0, 0.9499, 0.05, "", "").holds
    assert not Relation("r", 1.0, float("nan"), 0.05, "", "").holds


def test_missing_probe_fails(sizes):
    with pytest.raises(ModelError, match="does not print"):
        handmodel._take({}, "v(vref)", "run")


def test_doubled_mobility_exponent_is_caught(sizes, points, monkeypatch):
    m_n, m_p, m = handmodel.mobility(points[-40], points[125])
    monkeypatch.setattr(handmodel, "mobility",
                        lambda cold, hot: (2 * m_n, 2 * m_p, 2 * m))
    found = {r.name: r for r in relations(sizes, points[27], points[-40], points[125])}
    assert not found["V25a temperature exponent, T^m/R27 law with MG25's term"].holds


# With the top stage at four times the current of the others, a build-up
# counted from the top lands about 150 mV off.
def test_reversed_chain_build_up_is_caught(sizes, points, monkeypatch):
    stages = sizes.chain()
    monkeypatch.setattr(Sizes, "chain", lambda self: list(reversed(stages)))
    found = {r.name: r for r in relations(sizes, points[27])}
    assert not found["V25b from the self-cascode chain"].holds
