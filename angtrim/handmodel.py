# ---------------------------------------------------------------------------
# handmodel.py  thesis relations of vthref against the operating point
# ---------------------------------------------------------------------------

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .circuit import load_circuit
from .extracted import flat_node, is_flat
from .spice import OPTIONS, SpiceError, header, netlist, run

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "sky130A"
BOLTZMANN_Q = 8.617333e-5          # V/K
KELVIN = 273.15
T0 = 300.0                         # K, reference of the linearity condition

PMOS = "msky130_fd_pr__pfet_g5v0d10v5"
NMOS = "msky130_fd_pr__nfet_g5v0d10v5"

# Device of each block member whose operating point the model reads. For
# a stack the unit next to the source is read, because its threshold is
# the one of the whole stack with the source at its own bulk.
PROBES = {
    "m1a":   ("xext",  "xm1a_0",     PMOS),
    "m1b":   ("xext",  "xm1b_0",     PMOS),
    "md30":  ("xptat", "xmd30_0_{last}", PMOS),
    "mg211": ("xptat", "xmg211_0_{last}", PMOS),
    "mg25":  ("xptat", "xmg25_0",    PMOS),
    "md24":  ("xptat", "xmd24_0_{last}", NMOS),
    "mr25":  ("xptat", "xmr25_0",    NMOS),
    "mr2":   ("",      "xmr2_0",     NMOS),
}
NODES = {"vdd": "vdd", "n3": "xdut.xext.n3", "a30": "xdut.xptat.a30",
         "s25": "xdut.xptat.s25",
         "v25": "xdut.v25", "v25b": "xdut.xptat.v25b", "p": "xdut.p",
         "vref": "vref"}
PARAMETERS = ("id", "vth", "vgs", "gm", "gmbs")


class ModelError(RuntimeError):
    pass


@dataclass
class Relation:
    name: str
    hand: float
    simulated: float
    tolerance: float
    unit: str
    reason: str

    @property
    def error(self):
        return self.simulated - self.hand

    @property
    def holds(self):
        return math.isfinite(self.simulated) and abs(self.error) <= self.tolerance


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

class Sizes:
    """W/L of every member of vthref and its blocks, from the block files."""

    def __init__(self, block_dir=BLOCK):
        self.cells = {name: load_circuit(Path(block_dir) / f"{name}.yaml")
                      for name in ("vthref", "vth_extractor", "ptat_generator",
                                   "opamp")}
        self.bits = self.cells["vthref"].trim_bits
        self.nominal_code = int(self.cells["vthref"].params["nominal_code"])

    def ratio(self, member):
        for cell in self.cells.values():
            for device_set in cell.sets.values():
                if member in device_set.ratios:
                    return cell.square_ratio(member)
        raise ModelError(f"no block has a member '{member}'")

    def units(self, member):
        for cell in self.cells.values():
            for device_set in cell.sets.values():
                if member in device_set.ratios:
                    return device_set.ratios[member]
        raise ModelError(f"no block has a member '{member}'")

    def stack(self, member):
        for cell in self.cells.values():
            for device_set in cell.sets.values():
                if member in device_set.ratios:
                    return device_set.stack
        raise ModelError(f"no block has a member '{member}'")

    def gamma_ratio(self, code):
        """S_G30 S_G211 / (S_D111 S_D30), with the trim units of `code`."""
        ptat = self.cells["ptat_generator"]
        unit = ptat.sets["gamma"].square_ratio
        g30 = self.ratio("mg30") + code * unit
        return g30 * self.ratio("mg211") / (self.ratio("md111") * self.ratio("md30"))

    def chain(self):
        """(top W/L, bottom W/L, source units) of each V25b stage, from vss
        upwards."""
        stages = int(self.cells["ptat_generator"].params["chain_stages"])
        return [(self.ratio(f"mct{k}"), self.ratio(f"mcb{k}"), self.units(f"mpc{k}"))
                for k in range(1, stages + 1)]


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

def _probes(sizes):
    probes = dict(PROBES)
    for stage in range(1, len(sizes.chain()) + 1):
        probes[f"mct{stage}"] = ("xptat", f"xmct{stage}_0", NMOS)
    return probes


def _probe(sizes, member, parameter, probes=None):
    block, device, model = (probes or _probes(sizes))[member]
    device = device.format(last=sizes.stack(member) - 1)
    path = ".".join(part for part in ("xdut", block, device, model) if part)
    return f"@m.{path}[{parameter}]"


def op_deck(cells, sizes, process, temp, models, code, probes=None, nodes=NODES):
    probes = probes or _probes(sizes)
    trims = " ".join(f"trim{bit}" for bit in range(sizes.bits))
    sources = "\n".join(f"vt{bit} trim{bit} 0 {{vdd*{(code >> bit) & 1}}}"
                        for bit in range(sizes.bits))
    prints = [f"print v({node})" for node in nodes.values()]
    prints += [f"print {_probe(sizes, member, parameter, probes)}"
               for member in probes for parameter in PARAMETERS]
    return "\n".join([
        "* hand model operating point",
        header(process, None, models).rstrip(),
        f".option {OPTIONS}", f".temp {temp}", ".param vdd=3.3", cells,
        f"xdut vdd 0 vref vdd vdd vdd vdd {trims} vthref", "vdd vdd 0 {vdd}",
        sources, ".control", "op", *prints, ".endc",
        ".end", ""])


def operating_point(process="tt", temp=27, models="combined", code=None,
                    changes=None, folder=None, cells=None, probes=None):
    """Node voltages and device values of vthref, keyed as name.parameter.

    `cells` replaces the netlist of vthref and its blocks, for example with
    an extracted block in place, and `probes` the device read for each
    member, since extraction renumbers the devices.
    """
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="angtrim-hand-") as scratch:
            return operating_point(process, temp, models, code, changes,
                                   scratch, cells, probes)
    sizes = Sizes()
    code = sizes.nominal_code if code is None else code
    folder = Path(folder)
    probes = probes or _probes(sizes)
    if cells is None:
        cells = netlist("vthref", changes=changes, folder=folder)
    nodes = NODES
    if is_flat(cells):
        nodes = {key: flat_node(node) for key, node in NODES.items()}
    log = run(op_deck(cells, sizes, process, temp, models, code, probes, nodes),
              folder)

    wanted = {f"v({node})" for node in nodes.values()}
    wanted |= {_probe(sizes, member, parameter, probes)
               for member in probes for parameter in PARAMETERS}
    printed = {}
    for line in log.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.strip() in wanted:
            try:
                printed[name.strip()] = float(value)
            except ValueError:
                raise ModelError(f"unparsed line in {folder}/run.log: {line!r}") from None
    values = {"temp": float(temp), "code": code}
    for key, node in nodes.items():
        values[key] = _take(printed, f"v({node})", folder)
    for member in probes:
        for parameter in PARAMETERS:
            values[f"{member}.{parameter}"] = _take(
                printed, _probe(sizes, member, parameter, probes), folder)
    return values


def _take(printed, name, folder):
    if name not in printed:
        raise ModelError(f"{folder}/run.log does not print {name}")
    return printed[name]


# ---------------------------------------------------------------------------
# Relations
# ---------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN_Q * (temp_c + KELVIN)


def extractor_condition(sizes, op):
    """I1/(W/L)M1A against 4·I2/(W/L)M1B, as a ratio that is 1 when met."""
    current_1 = op["m1a.id"] * sizes.units("m1a")
    current_2 = op["m1b.id"] * sizes.units("m1b")
    return (current_1 / sizes.ratio("m1a")) / (4 * current_2 / sizes.ratio("m1b"))


def chain_kappa(sizes, op):
    """Mean of Id/(Ut·(gm + gmbs)) over the chain's top devices.

    A weak-inversion device whose source moves against its bulk changes its
    current by a factor e per kappa·Ut, with kappa = n/(1 + dVth/dVsb).
    """
    ut = thermal_voltage(op["temp"])
    values = [op[f"mct{k}.id"] / (ut * (op[f"mct{k}.gm"] + op[f"mct{k}.gmbs"]))
              for k in range(1, len(sizes.chain()) + 1)]
    return sum(values) / len(values)


def gamma(sizes, code):
    return 1 + math.sqrt(sizes.gamma_ratio(code))


def v25b(sizes, op_chain_kappa, temp_c):
    """Self-cascode chain: each stage adds kappa·Ut·ln(1 + j·S_top/S_bottom).

    j is the current of the stage's bottom device over that of its top one,
    the stage's own source and every source above it. MF then adds the
    log of the top device's current density over its own.
    """
    stages = sizes.chain()
    currents = [current for _, _, current in stages]
    total = 0.0
    for index, (top, bottom, current) in enumerate(stages):
        build_up = sum(currents[index:]) / current
        total += math.log(1 + build_up * top / bottom)
    top, _, current = stages[-1]
    total += math.log((current / top) / (sizes.units("mpf") / sizes.ratio("mf")))
    return op_chain_kappa * thermal_voltage(temp_c) * total


def mobility_exponent(beta_cold, beta_hot, cold_c, hot_c):
    """m of mu ∝ T^-m from two values of beta."""
    return -exponent(beta_cold, beta_hot, cold_c, hot_c)


def linearity_roots(m):
    """x = tcr·T0 for which V25a ∝ T^m/R(T) has no curvature at T0.

    The second derivative vanishes where 2x² - 2mx + m(m - 1) = 0; an
    empty tuple means no resistor coefficient can make it linear.
    """
    discriminant = m * m - 2 * m * (m - 1)
    if discriminant < 0:
        return ()
    root = math.sqrt(discriminant)
    return ((m - root) / 2, (m + root) / 2)


def curvature_sign(m, tcr):
    """+1 where V25a ∝ T^m/R(T) is convex at T0, -1 where it is concave."""
    x = tcr * T0
    return 1.0 if 2 * x * x - 2 * m * x + m * (m - 1) > 0 else -1.0


def beta(op, member):
    """Square-law beta of a saturated member from its operating point.

    For a stack the probe is the unit next to the source, whose Vgs is
    that of the whole stack, so this is the beta of the whole member.
    """
    overdrive = op[f"{member}.vgs"] - op[f"{member}.vth"]
    if overdrive <= 0:
        raise ModelError(f"{member} is not above threshold")
    return 2 * op[f"{member}.id"] / overdrive ** 2


def exponent(cold, hot, cold_c, hot_c):
    """Exponent of a positive quantity that goes as T^e between two points."""
    if cold <= 0 or hot <= 0:
        raise ModelError("an exponent needs positive values")
    return math.log(hot / cold) / math.log((hot_c + KELVIN) / (cold_c + KELVIN))


def mobility(cold, hot):
    """m of NMOS (MD24), PMOS (MG211) and their geometric mean."""
    m_n = mobility_exponent(beta(cold, "md24"), beta(hot, "md24"),
                            cold["temp"], hot["temp"])
    m_p = mobility_exponent(beta(cold, "mg211"), beta(hot, "mg211"),
                            cold["temp"], hot["temp"])
    return m_n, m_p, (m_n + m_p) / 2


def v25a_exponent_hand(op, cold, hot, tcr):
    """Exponent of V25a from the thesis law, with MG25's term kept.

    V25a = I25·Ron25. Ron25 goes as 1/(µN·Vov25) with Vov25 ∝ VthP·sqrt(µP/µN),
    so as T^(m - e) where e is the exponent of VthP. The thesis takes
    I25 = (gamma - 1)·VthP/R27 (equation 2.29), which goes as T^(e - tcr·T0).
    R27 sees in fact (gamma - 1)·VthP plus VthP - Vsg(MG25), the amount by
    which MG25 runs below threshold, a weak-inversion term taken as ∝ T.
    """
    _, _, m = mobility(cold, hot)
    e = exponent(cold["md30.vth"], hot["md30.vth"], cold["temp"], hot["temp"])
    thesis_part = (op["vdd"] - op["a30"]) - op["md30.vth"]
    below = (op["vdd"] - op["s25"]) - thesis_part
    current = (thesis_part * e + below) / (thesis_part + below) - tcr * T0
    return current + m - e, m - tcr * T0


def relations(sizes, op, cold=None, hot=None, tcr=0.0):
    """The relations of the thesis, each with the operating point's value."""
    code = op["code"]
    found = []

    found.append(Relation(
        "extractor condition I1/(W/L)M1A over 4·I2/(W/L)M1B", 1.0,
        extractor_condition(sizes, op), 0.05, "",
        "the I2 sink sits 0.6 V higher than the diode it copies, so "
        "channel-length modulation leaves a few percent"))

    found.append(Relation(
        "extracted voltage against VthP of M1A", op["m1a.vth"],
        op["vdd"] - op["n3"], 0.20, "V",
        "the loop runs in moderate inversion, where the square law gives way "
        "to 2·n·Ut·ln 4 and less (about 0.15 V at n = 1.5)"))

    found.append(Relation(
        "gamma from the four mirror ratios", gamma(sizes, code),
        (op["vdd"] - op["a30"]) / op["md30.vth"], 0.10, "",
        "MG211 runs at Vov = VthP only to within 10 %, and gamma - 1 follows "
        "its overdrive"))

    kappa = chain_kappa(sizes, op)
    found.append(Relation(
        "V25b from the self-cascode chain", v25b(sizes, kappa, op["temp"]),
        op["v25b"], 0.02, "V",
        "the top devices are near moderate inversion, which bends the "
        "logarithm by a few percent"))

    found.append(Relation(
        "Vref against VthN + V25, VthN of MR2 with its body term",
        op["mr2.vth"] + op["v25"], op["vref"], 0.08, "V",
        "MR2 runs below threshold, so its Vgs is VthN less a few n·Ut "
        "rather than VthN plus the square-law overdrive of equation 2.62"))

    if cold is not None and hot is not None:
        _, _, m = mobility(cold, hot)
        simulated = exponent(cold["v25"] - cold["v25b"], hot["v25"] - hot["v25b"],
                                  cold["temp"], hot["temp"])
        hand, _ = v25a_exponent_hand(op, cold, hot, tcr)
        found.append(Relation(
            "V25a temperature exponent, T^m/R27 law with MG25's term", hand,
            simulated, 0.5, "",
            "the square-law Ron25 of MR25 and MD24 misses their moderate "
            "inversion, which leaves 0.4 to 0.5 at the nominal code"))
        middle = op["v25"] - op["v25b"]
        cold_v25a = cold["v25"] - cold["v25b"]
        hot_v25a = hot["v25"] - hot["v25b"]
        share = (op["temp"] - cold["temp"]) / (hot["temp"] - cold["temp"])
        bend = middle - (cold_v25a + share * (hot_v25a - cold_v25a))
        found.append(Relation(
            "V25a curvature sign, +1 convex", curvature_sign(m, tcr),
            -1.0 if bend > 0 else 1.0, 0.0, "",
            "the sign of 2x² - 2mx + m(m - 1) at x = tcr·T0"))
    return found


# ---------------------------------------------------------------------------
# Linearity condition as the thesis writes it
# ---------------------------------------------------------------------------

def thesis_a(sizes, op):
    """Coefficient a of equation 2.36, in A/V², from the sizes and KN.

    a = Cox·(W/L)MR25·sqrt(2λ/(Cox·(W/L)MD24))·µ0N/sqrt(3) with
    λ = (W/L)MG32/(W/L)MD111·(W/L)MG24/(W/L)MD32·Cox/2·(W/L)MG211, so
    Cox cancels inside the root and µ0N·Cox is the KN of MD24.
    """
    mirror = (sizes.ratio("mg32") / sizes.ratio("md111")
              * sizes.ratio("mg24") / sizes.ratio("md32"))
    kn = beta(op, "md24") / sizes.ratio("md24")
    return (sizes.ratio("mr25")
            * math.sqrt(mirror * sizes.ratio("mg211") / sizes.ratio("md24"))
            * kn / math.sqrt(3))


def report(sizes, ops, tcrs, tcr):
    cold, middle, hot = ops
    lines = ["relation                                                      "
             "hand        sim      error  tolerance  holds"]
    for relation in relations(sizes, middle, cold, hot, tcr):
        lines.append(f"{relation.name:<60} {relation.hand:9.4f} {relation.simulated:9.4f} "
                     f"{relation.error:+9.4f} {relation.tolerance:9.3f}  "
                     f"{'yes' if relation.holds else 'NO'}")
    m_n, m_p, m = mobility(cold, hot)
    roots = linearity_roots(m)
    _, thesis = v25a_exponent_hand(middle, cold, hot, tcr)
    simulated = exponent(cold["v25"] - cold["v25b"], hot["v25"] - hot["v25b"],
                              cold["temp"], hot["temp"])
    lines.append("")
    lines.append(f"m of NMOS {m_n:.3f}, of PMOS {m_p:.3f}, of sqrt(µN·µP) {m:.3f} "
                 f"(beta of MD24 and MG211 at {cold['temp']:g} and {hot['temp']:g} °C)")
    lines.append(f"V25a exponent by the thesis law alone (m - tcr·T0) {thesis:.3f}, "
                 f"simulated {simulated:.3f}")
    lines.append(f"thesis a (equation 2.36) = {thesis_a(sizes, middle):.3e} A/V², "
                 f"a quantity in A/V², against tcr·T0, a number")
    needed = ", ".join(f"{root / T0:+.2e}/K" for root in roots) or "none"
    lines.append(f"derived condition 2x² - 2mx + m(m - 1) = 0 needs tcr of {needed}")
    for name, tcr in tcrs.items():
        met = any(abs(tcr * T0 - root) < 0.05 for root in roots)
        lines.append(f"  {name:<34} tcr {tcr:+.2e}/K  x = {tcr * T0:+.3f}  "
                     f"{'met' if met else 'not met'}, V25a "
                     f"{'convex' if curvature_sign(m, tcr) > 0 else 'concave'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="angtrim.handmodel")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--models", default="combined", choices=sorted(MODEL_SET_NAMES))
    args = parser.parse_args(argv)
    try:
        sizes = Sizes()
        ops = [operating_point(args.corner, temp, args.models) for temp in (-40, 27, 125)]
        print(f"hand model at {args.corner}, {args.models} models, code "
              f"{ops[1]['code']}, 3.3 V")
        tcr = RESISTOR_TCR[MODEL_SET_NAMES[args.models]]
        print(report(sizes, ops, RESISTOR_TCR, tcr))
    except (ModelError, SpiceError) as error:
        print(f"angtrim.handmodel: error: {error}", file=sys.stderr)
        return 1
    return 0


# Linear temperature coefficient of res_xhigh_po near 300 K in each model
# set, from the 0.35 um by 350 um resistor at -40, 27 and 125 °C.
RESISTOR_TCR = {
    "sky130A libs.tech/combined (sign-off)": 0.0,
    "sky130A libs.tech/ngspice": (1.763 - 2.220) / (1.999 * 165),
}


MODEL_SET_NAMES = {"combined": "sky130A libs.tech/combined (sign-off)",
                   "ngspice": "sky130A libs.tech/ngspice"}


if __name__ == "__main__":
    sys.exit(main())
