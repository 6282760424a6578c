"""Sizing of the multiplier from the fitted mismatch model: python -m batten_tiles.mdac.sizing"""

import argparse
import dataclasses
import itertools
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from batten_tiles.mdac.logic import COLUMNS
from batten_tiles.mismatch import DEFAULT as FIT, load_fit
from batten_tiles.primitives.mos import mos

WEIGHT_UA = 8.0
TARGET_YIELD = 0.99

# headroom at the compliance point: 1.0 V at the outputs, less the on-switch drop, must hold the
# mirror and cascode saturation voltages of a segment 2 unit with 100 mV of margin on the mirror
COMPLIANCE_V = 1.0
SWITCH_DROP_V = 0.1
SATURATION_MARGIN_V = 0.1
LIMIT_LSB = 0.5
DRAWS = 20000
SEED = 20261220
SIZES = Path(__file__).with_name("sizes.toml")
SWITCH = Path(__file__).with_name("switch.toml")
MIN_FINGER = 0.42
MAX_FINGER = 3.36
FINGER_STEP = 0.01
SWITCH_LENGTH = 0.5
CODES = np.arange(128)
BITS = (CODES[:, None] >> np.arange(7)) & 1


@dataclasses.dataclass(frozen=True)
class Segment:
    reference: int
    bits: dict
    unit_current_ua: float

    @property
    def units(self):
        return self.reference + sum(self.bits.values())


# unit currents in I/8: segment 1 at I/8, segment 2 at I/2
SEGMENT_1 = Segment(8, {0: 1, 1: 2, 2: 4}, WEIGHT_UA / 8)
SEGMENT_2 = Segment(2, {3: 2, 4: 4, 5: 8, 6: 16}, WEIGHT_UA / 2)
SEGMENTS = (SEGMENT_1, SEGMENT_2)

# candidate units: the mirror device W x L and the cascode length, all drawable by mos()
WIDTHS = (1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0)
LENGTHS = (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0)
CASCODES = (0.5, 1.0)


def gm_over_i(points):
    """gm/I of the nfet against the normalised current I L / W, interpolated through the fitted
    points of 1 um length and longer. Outside the measured span it refuses to guess."""
    table = {}
    for point in points:
        if point["l_um"] >= 1.0:
            density = round(point["current_ua"] * point["l_um"] / point["w_um"], 6)
            table.setdefault(density, []).append(point["gm_over_i_per_v"])
    if len(table) < 2:
        raise ValueError("the fit holds fewer than two nfet points of 1 um length or longer")
    densities = np.array(sorted(table))
    curve = PchipInterpolator(np.log(densities), np.log([np.mean(table[key]) for key in densities]))
    low, high = densities[0], densities[-1]

    def evaluate(w_um, l_um, current_ua, clamp=False):
        normalised = current_ua * l_um / w_um
        if clamp:
            normalised = min(max(normalised, low), high)
        if not low <= normalised <= high:
            raise ValueError(f"I L / W = {normalised:.3g} uA is outside the fitted span {low:.3g} to {high:.3g} uA")
        return float(np.exp(curve(np.log(normalised))))

    return evaluate


def saturation_voltage(gm_over_i_per_v):
    """2 / (gm/I), the square-law saturation voltage, which overstates it in moderate inversion."""
    return 2 / gm_over_i_per_v


def stack_voltage(gm, w_um, l_um, lc_um, current_ua):
    """Saturation voltage of the mirror device plus its margin plus that of the cascode. The
    cascode's gm/I is read at the low end of the fitted span where it lies below it, which can only
    overstate its saturation voltage."""
    mirror = saturation_voltage(gm(w_um, l_um, current_ua))
    cascode = saturation_voltage(gm(w_um, lc_um, current_ua, clamp=True))
    return mirror + SATURATION_MARGIN_V + cascode


def unit_sigma(fit, gm, w_um, l_um, current_ua):
    """Relative sigma of one unit's current: the pair sigma over sqrt(2)."""
    sigma = fit.sigma_pct(w_um, l_um, gm(w_um, l_um, current_ua)) / 100 / np.sqrt(2)
    if not sigma > 0:
        raise ValueError(f"unit sigma {sigma!r} must be above zero")
    return sigma


def bit_currents(errors_1, errors_2, imbalance=0.0):
    """Bit currents in I/8 from relative unit errors, reference units first in each segment. Each
    segment's reference is diode-connected, so its units set the gate: every unit of the segment
    carries its share of iw scaled by the mean of the reference units."""
    columns = []
    for segment, errors, weight in ((SEGMENT_1, errors_1, 1.0), (SEGMENT_2, errors_2, 1.0 + imbalance)):
        errors = np.atleast_2d(np.asarray(errors, float))
        if errors.shape[1] != segment.units:
            raise ValueError(f"{errors.shape[1]} unit errors for a segment of {segment.units} units")
        unit = segment.unit_current_ua / (WEIGHT_UA / 8) * weight
        gain = segment.reference / (1 + errors[:, :segment.reference]).sum(axis=1)
        start = segment.reference
        for count in segment.bits.values():
            columns.append(unit * gain * (1 + errors[:, start:start + count]).sum(axis=1))
            start += count
    return np.stack(columns, axis=1)


def transfer(bits):
    """Y in I/8 at every code for s = 0; s = 1 gives -Y from the same currents."""
    return np.atleast_2d(bits) @ (1 - 2 * BITS.T)


def linearity(transfer_):
    """DNL of every step and INL of every code, in LSB of the end-point line."""
    lsb = (transfer_[:, -1] - transfer_[:, 0]) / 127
    dnl = np.diff(transfer_, axis=1) / lsb[:, None] - 1
    inl = (transfer_ - transfer_[:, :1]) / lsb[:, None] - CODES
    return dnl, inl


def carry_dnl(bits, code):
    """DNL of the step from code to code + 1 in LSB of I/4: sum over bits of (x'_i - x_i) I_i - I/8,
    in I/8. At 63 to 64 this is (I6 - (I0 + ... + I5) - I/8) / (I/8)."""
    change = BITS[code + 1] - BITS[code]
    return np.atleast_2d(bits) @ change - 1


def transition_sigmas(sigma_1, sigma_2):
    """Linear sigma of the DNL of every step, with both reference errors, for unit sigmas of the two
    segments given as fractions."""
    if not (sigma_1 >= 0 and sigma_2 >= 0):
        raise ValueError(f"unit sigmas {sigma_1!r} and {sigma_2!r} must not be negative")
    sigmas = np.empty(127)
    for code in range(127):
        change = BITS[code + 1] - BITS[code]
        variance = 0.0
        for segment, sigma in ((SEGMENT_1, sigma_1), (SEGMENT_2, sigma_2)):
            unit = segment.unit_current_ua / (WEIGHT_UA / 8)
            moved = sum(change[bit] * count * unit for bit, count in segment.bits.items())
            variance += sum(count * (change[bit] * unit) ** 2 for bit, count in segment.bits.items()) * sigma ** 2
            variance += segment.reference * (moved / segment.reference) ** 2 * sigma ** 2
        sigmas[code] = np.sqrt(variance)
    return sigmas


def worst(values):
    """Index of the greatest value, the lowest index among equals."""
    values = np.asarray(values)
    return int(np.flatnonzero(values == values.max())[0])


def yield_estimate(sigma_1, sigma_2, draws=DRAWS, seed=SEED):
    """Share of draws whose |DNL| and |INL| both stay within 0.5 LSB at every code."""
    if not (sigma_1 >= 0 and sigma_2 >= 0):
        raise ValueError(f"unit sigmas {sigma_1!r} and {sigma_2!r} must not be negative")
    generator = np.random.default_rng(seed)
    errors_1 = generator.normal(0.0, sigma_1, (draws, SEGMENT_1.units))
    errors_2 = generator.normal(0.0, sigma_2, (draws, SEGMENT_2.units))
    dnl, inl = linearity(transfer(bit_currents(errors_1, errors_2)))
    passed = (np.abs(dnl).max(axis=1) <= LIMIT_LSB) & (np.abs(inl).max(axis=1) <= LIMIT_LSB)
    return float(passed.mean())


def imbalance_dnl(imbalance):
    """Largest |DNL| and |INL| with exact units and iw2 = (1 + imbalance) iw1."""
    exact = (np.zeros((1, SEGMENT_1.units)), np.zeros((1, SEGMENT_2.units)))
    dnl, inl = linearity(transfer(bit_currents(*exact, imbalance)))
    return float(np.abs(dnl).max()), float(np.abs(inl).max())


@dataclasses.dataclass(frozen=True)
class Candidate:
    w: float
    l: float
    lc: float
    area_um2: float
    sigma_1: float
    sigma_2: float
    major_sigma_lsb: float
    worst_code: int
    worst_sigma_lsb: float
    yield_: float
    stack_v: float

    @property
    def fits_headroom(self):
        return self.stack_v <= COMPLIANCE_V - SWITCH_DROP_V


def evaluate(w, l, lc, fit, gm, draws=DRAWS):
    sigma_1 = unit_sigma(fit, gm, w, l, SEGMENT_1.unit_current_ua)
    sigma_2 = unit_sigma(fit, gm, w, l, SEGMENT_2.unit_current_ua)
    sigmas = transition_sigmas(sigma_1, sigma_2)
    code = worst(sigmas)
    return Candidate(w, l, lc, mos(kind="nfet", w=w, l=l, lc=lc).area_um2(), sigma_1, sigma_2,
                     float(sigmas[63]), code, float(sigmas[code]), yield_estimate(sigma_1, sigma_2, draws),
                     stack_voltage(gm, w, l, lc, SEGMENT_2.unit_current_ua))


def candidates(fit, gm, draws=DRAWS):
    found = []
    for w, l, lc in itertools.product(WIDTHS, LENGTHS, CASCODES):
        try:
            found.append(evaluate(w, l, lc, fit, gm, draws))
        except ValueError:
            continue
    return found


def choose(found, target=TARGET_YIELD):
    """The smallest unit whose predicted yield reaches the target and whose stack fits the
    headroom; equal areas go to the narrower, then the shorter device."""
    passing = [candidate for candidate in found if candidate.yield_ >= target and candidate.fits_headroom]
    if not passing:
        raise ValueError(f"no candidate reaches a predicted yield of {target:.0%} within the headroom")
    return min(passing, key=lambda candidate: (candidate.area_um2, candidate.w, candidate.l, candidate.lc))


def load_switch(path=SWITCH):
    """Least current of a 1 um steering switch at the compliance point, in uA per um, from the
    characterisation that python -m batten_tiles.mdac.switch writes."""
    path = Path(path)
    try:
        found = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the switch characterisation {path}: {error}") from None
    value = found.get("least_ua_per_um")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{path}: least_ua_per_um = {value!r} is not a current above zero")
    if found.get("drop_v") != SWITCH_DROP_V or found.get("drain_v") != COMPLIANCE_V:
        raise ValueError(f"{path}: measured at {found.get('drain_v')!r} V with a {found.get('drop_v')!r} V drop, "
                         f"not at the compliance point of {COMPLIANCE_V} V with {SWITCH_DROP_V} V")
    return float(value)


def switches(ua_per_um):
    """Steering switches of every bit at 0.5 um length, as (finger width, fingers a side). A side is as
    narrow as keeps the on-switch within its drop at the compliance point at the worst corner, since
    its gate charge is drawn from vdd at every clock, and no narrower than two 0.42 um fingers, which
    the interdigitated pair needs. A finger is at most 3.36 um."""
    found = {}
    for bit in range(7):
        width = max(bit_current_ua(bit) / ua_per_um, 2 * MIN_FINGER)
        fingers = max(2, math.ceil(width / MAX_FINGER - 1e-9))
        finger = max(math.ceil(width / fingers / FINGER_STEP - 1e-9) * FINGER_STEP, MIN_FINGER)
        found[bit] = (round(finger, 3), fingers)
    return found


def bit_current_ua(bit):
    segment = SEGMENT_1 if bit in SEGMENT_1.bits else SEGMENT_2
    return segment.bits[bit] * segment.unit_current_ua


# logic: one size for every bit, all but the NAND pfets the smallest the kit draws, since every node
# of the logic is charged from vdd at every clock. The NAND gates of the driver latch switch a gate only
# once the other gate of its pair has risen, on every edge of x and s
LOGIC = {
    "xor_nfet": (0.42, 0.5, "XOR, input and output inverters, and the sign inverter, smallest drawable device"),
    "xor_pfet": (0.42, 0.5, "smallest drawable device"),
    "driver_nfet": (0.42, 0.5, "NAND of the driver latch, two in series"),
    "driver_pfet": (0.84, 0.5, "NAND of the driver latch; at 0.42 um the higher gate of a pair fell to 2.10 V"),
}


# switching charge: gate capacitance from the kit's model cards of the g5v0d10v5 devices (toxe,
# cgso and cgdo), in fF per um2 of gate and fF per um of width
OXIDE = {"nfet": 3.9 * 8.854e-3 / 11.6e-3, "pfet": 3.9 * 8.854e-3 / 11.75e-3}
OVERLAP = {"nfet": 2 * 0.2755, "pfet": 2 * 0.1942}
CLOCK_HZ = 200e6
STATIC_UA = 127 / 8 * WEIGHT_UA + 2 * WEIGHT_UA


def gate_capacitance_ff(kind, w_um, l_um):
    return OXIDE[kind] * w_um * l_um + OVERLAP[kind] * w_um


def gate_loads_ff(columns, logic):
    """Gate capacitance on each net of a bit slice, {net: fF}, from its columns of (name, size, drain,
    gate, source) for an nfet above a pfet."""
    loads = {}
    for column in columns:
        for kind, (_, size, _, gate, _) in zip(("nfet", "pfet"), column):
            loads[gate] = loads.get(gate, 0.0) + gate_capacitance_ff(kind, logic[size]["w"], logic[size]["l"])
    return loads


def switched_capacitance_ff(columns, logic, switch):
    """Capacitance that vdd charges at one transition of every bit, in fF. In each bit one of b and bn
    rises and one of gp and gm, with the gate of one side of its pair; xn rises in half the bits.
    Drain junctions and wiring are left out, so it is held to a run of the schematic."""
    loads = gate_loads_ff(columns, logic)
    logic_ff = loads["xn"] / 2 + (loads["b"] + loads["bn"]) / 2 + (loads["gp"] + loads["gm"]) / 2
    switches_ff = sum(gate_capacitance_ff("nfet", switch[f"bit{bit}"]["w"] * switch[f"bit{bit}"]["nf"], switch["l"])
                      for bit in range(7))
    return 7 * logic_ff + switches_ff


def clocked_supply_ua(capacitance_ff, vdd):
    """The static current with the charge of one transition of every bit at every 200 MHz clock."""
    return STATIC_UA + capacitance_ff * 1e-15 * vdd * CLOCK_HZ * 1e6


def sizes_text(chosen, switch_widths, imbalance, capacitance_ff):
    lines = ["# generated by python -m batten_tiles.mdac.sizing from batten_tiles/mismatch.toml and",
             "# batten_tiles/mdac/switch.toml; edits are overwritten", "",
             "[unit]", f"w = {chosen.w}", f"l = {chosen.l}", f"lc = {chosen.lc}",
             f"area_um2 = {chosen.area_um2:.2f}", f"sigma_segment_1_pct = {100 * chosen.sigma_1:.4f}",
             f"sigma_segment_2_pct = {100 * chosen.sigma_2:.4f}",
             f"major_carry_sigma_lsb = {chosen.major_sigma_lsb:.4f}", f"predicted_yield = {chosen.yield_:.4f}",
             f"stack_v = {chosen.stack_v:.3f}",
             "", "[switch]", f"l = {SWITCH_LENGTH}"]
    lines += [f"bit{bit} = {{w = {width}, nf = {fingers}}}" for bit, (width, fingers) in switch_widths.items()]
    lines += ["", "[logic]"]
    lines += [f'{name} = {{w = {w}, l = {l}}}' for name, (w, l, _) in LOGIC.items()]
    lines += ["", "[charge]", f"switched_ff = {capacitance_ff:.2f}",
              f"transition_pc_3v3 = {capacitance_ff * 3.3e-3:.4f}",
              f"clocked_ua_3v6 = {clocked_supply_ua(capacitance_ff, 3.6):.1f}"]
    lines += ["", "[imbalance]", f"iw2_over_iw1 = {1 + imbalance}",
              f"dnl_lsb = {imbalance_dnl(imbalance)[0]:.4f}", f"inl_lsb = {imbalance_dnl(imbalance)[1]:.4f}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batten_tiles.mdac.sizing")
    parser.add_argument("--fit", default=str(FIT))
    parser.add_argument("--switch", default=str(SWITCH))
    parser.add_argument("--output", default=str(SIZES))
    arguments = parser.parse_args(argv)
    fit = load_fit(arguments.fit)["nfet"]
    gm = gm_over_i(fit.points)
    found = sorted(candidates(fit, gm), key=lambda candidate: candidate.area_um2)
    chosen = choose(found)

    print(f"{'w':>5} {'l':>5} {'lc':>4} {'area':>8} {'sig1 %':>7} {'sig2 %':>7} {'63-64':>7} "
          f"{'worst':>7} {'yield':>7} {'stack V':>8}")
    for candidate in found:
        mark = "  chosen" if candidate == chosen else ("" if candidate.fits_headroom else "  no headroom")
        print(f"{candidate.w:5g} {candidate.l:5g} {candidate.lc:4g} {candidate.area_um2:8.2f} "
              f"{100 * candidate.sigma_1:7.3f} {100 * candidate.sigma_2:7.3f} {candidate.major_sigma_lsb:7.3f} "
              f"{candidate.worst_code:>3}-{candidate.worst_code + 1:<3} {candidate.yield_:7.4f} "
              f"{candidate.stack_v:8.3f}{mark}")
    imbalance = 0.01
    dnl, inl = imbalance_dnl(imbalance)
    print(f"chosen unit: w = {chosen.w:g} um, l = {chosen.l:g} um, lc = {chosen.lc:g} um, "
          f"{chosen.area_um2:.2f} um2; major carry sigma {chosen.major_sigma_lsb:.3f} LSB; "
          f"predicted yield {chosen.yield_:.2%} ({DRAWS} draws)")
    print(f"iw2 1% above iw1: largest |DNL| {dnl:.3f} LSB, |INL| {inl:.3f} LSB")
    switch_widths = switches(load_switch(arguments.switch))
    switch = {"l": SWITCH_LENGTH} | {f"bit{bit}": {"w": w, "nf": nf} for bit, (w, nf) in switch_widths.items()}
    logic = {name: {"w": w, "l": l} for name, (w, l, _) in LOGIC.items()}
    capacitance = switched_capacitance_ff(COLUMNS, logic, switch)
    print(f"switched per transition of every bit: {capacitance:.1f} fF, {capacitance * 3.3e-3:.3f} pC at 3.3 V; "
          f"clocked supply at 3.6 V {clocked_supply_ua(capacitance, 3.6):.1f} uA on the schematic")
    Path(arguments.output).write_text(sizes_text(chosen, switch_widths, imbalance, capacitance))
    return 0


if __name__ == "__main__":
    sys.exit(main())
