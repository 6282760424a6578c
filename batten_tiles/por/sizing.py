"""Sizing of the power-on reset from the fitted mismatch model and a simulation of the reference at every
corner and temperature: python -m batten_tiles.por.sizing, which rewrites batten_tiles/por/sizes.toml."""

import argparse
import dataclasses
import itertools
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

from batten_tiles.mismatch import DEFAULT as FIT, BenchError, kit, load_fit, run_ngspice
from batten_tiles.por.schematic import SIZES, load_sizes, schematic

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "sizing"
BUILD = ROOT / "build" / "por_sizing"
LIMITS = ROOT / "signoff" / "tile_por.limits.toml"

# the kit's statement for res_xhigh_po, 4.64 % um for one resistor of W x L um, until the project's own
# fit of resistor pairs replaces it
RESISTOR_PCT_UM = 4.64
RESISTOR_WIDTH_UM = 0.35

# the specification's window for the rising threshold and the highest release that leaves the 3.0 V
# supply minimum its margin; the design target leaves the 40-sample spread row room for the sampling
# error of a standard deviation from 40 samples, about 11%
STRETCH_V = (2.6, 2.9)
CEILING_V = 2.95
SIGMA_TARGET_MV = 14.0

# the hysteresis from the divider alone, the reference times K - 1, at the lowest reference of the budget;
# the comparator's delay adds to it on both edges
HYSTERESIS_MV = 60.0
SIGMA_LIMIT_MV = 20.0
OPERATING_SUPPLY_V = 2.75
GAIN_OFFSET_V = 0.002
WORKERS = 2

# devices that the mismatch budget does not size, with the reason for each
FIXED = {
    # the mirror runs in strong inversion, two 4 um by 20 um devices in series, so that its gm/I, and with
    # it the share of its offset in the reference, is small; each side is drawn as two stacks 2 um wide,
    # so that the two sides share one centroid
    "mirror": {"w": 2.0, "l": 20.0, "series": 2, "parallel": 2},
    "divider_diode": {"w": 8.0, "l": 8.0},
    "segment": {"l": 25.0},
    # 4 x 4 segments: 185 kohm, about 0.5 uA through the pair's branch, 400 um of body for matching
    "pair_resistor": {"series": 4, "parallel": 4},
    "comparator_pair": {"w": 8.0, "l": 8.0},
    "comparator_load": {"w": 2.0, "l": 20.0},
    "comparator_tail": {"w": 2.0, "l": 20.0, "series": 2},
    "comparator_stage": {"w": 1.0, "l": 2.0},
    "switch": {"w": 0.42, "l": 0.5},
    # the leak copies the divider's diode at about 1/100 of its current; the sense copies the mirror at
    # 1/10, so start falls once the mirror carries a few percent of its current at every corner
    "leak": {"w": 0.42, "l": 20.0, "series": 2},
    "sense": {"w": 0.42, "l": 20.0, "series": 2},
    "kick": {"w": 1.0, "l": 10.0},
    # the timer runs on 1/8 of the pair current, so its length follows the reference's own settling
    "timer_charge": {"w": 2.0, "l": 16.0},
    "timer_capacitor": {"w": 10.0, "l": 20.0},
    # the timer empties within about 20 ns of a fall detected at 1.6 V, ss to sf, -40 C
    "timer_reset": {"w": 4.0, "l": 0.5},
    # the supply detector clears the timer below about 2.0 to 2.5 V, where the reference loses headroom
    "supply_load": {"w": 2.0, "l": 8.0},
    "supply_sense": {"w": 0.42, "l": 20.0, "series": 2},
    "logic_nfet": {"w": 0.42, "l": 0.5},
    "logic_pfet": {"w": 0.42, "l": 0.5},
    # the output pfets stay small, since their gates would lift rst_n with the supply
    "output_nfet": {"w": 2.0, "l": 0.5},
    "output_pfet": {"w": 4.0, "l": 0.5},
    "hold": {"w": 2.0, "l": 2.0},
    # the divider's top follows a fast fall of the supply through this gate capacitor to vdd
    "follow": {"w": 10.0, "l": 10.0},
    # the fall detector's reservoir: 10 segments and two 10 x 20 um gates, about 2 us
    "reservoir_resistor": {"series": 10},
    "reservoir": {"w": 10.0, "l": 20.0, "units": 2},
    "fall_sense": {"w": 4.0, "l": 0.5},
    "fall_sink": {"w": 0.42, "l": 20.0, "series": 2},
    "start_hold": {"w": 6.0, "l": 6.0},
    # rst and rst_n follow the supply by division against their wiring until the devices conduct, about
    # 1.2 V at ss, -40 C; these keep both within about 6% of the supply there on the 1 us rise
    "rst_hold": {"w": 14.0, "l": 20.0},
    "rst_n_hold": {"w": 10.0, "l": 20.0},
}

# pfet pair units, smallest first: (w, l); M2 is always eight of them
PAIR_UNITS = 8
PAIR_CANDIDATES = ((8.0, 8.0), (12.0, 12.0), (16.0, 16.0), (20.0, 20.0))
PTAT_PARALLEL = 2
PTAT_SERIES = range(5, 10)
DIVIDER_TOP = 2
DIVIDER_BOTTOM = range(30, 61)


@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    """The reference and comparator near the rising threshold, at tt and 27 C."""
    divider_gain: float          # K, the rising threshold's multiple of the reference above the diode
    reference_v: float
    pair_slope_v: float          # I/gm of the single pair device, n kT/q in weak inversion
    output_slope_v: float        # I/gm of one of the eight units, which is that of all eight
    output_body_ratio: float     # gmb/gm of one of the eight units, whose sources sit I R_pair below their well
    pair_drop_v: float           # across the pair resistor, the PTAT difference of the two gates
    ptat_drop_v: float           # across the PTAT resistor
    mirror_gm_over_i: float      # of the diode-connected mirror stack, 1/V
    load_to_input_gm: float      # comparator load over comparator input, gm ratio

    @property
    def loop(self):
        """How much the loop enlarges a change of the pair's gate difference. Out of weak inversion the
        difference grows with the current, by I/gm of the single device less that of the eight; the eight
        need more gate drive as their sources fall below the well, by gmb/gm of the pair drop."""
        return 1 / (1 + self.output_body_ratio - (self.pair_slope_v - self.output_slope_v) / self.pair_drop_v)

    @property
    def gain(self):
        """Change of the reference per volt of pair offset: (R_ptat + 1/gm_mirror) / R_pair, enlarged
        by the loop."""
        return (self.ptat_drop_v + 1 / self.mirror_gm_over_i) / self.pair_drop_v * self.loop


def device_sigma_mv(a_pair_mv_um, w_um, l_um, count=1):
    """Threshold sigma of one device, or of the mean of count units, from a pair coefficient."""
    return a_pair_mv_um / math.sqrt(2) / math.sqrt(w_um * l_um * count)


def resistor_sigma(length_um, pct_um=RESISTOR_PCT_UM):
    """Relative sigma of a resistor of this much 0.35 um wide body."""
    return pct_um / 100 / math.sqrt(RESISTOR_WIDTH_UM * length_um)


def string_length_um(sizes, group):
    return sizes[group]["series"] * sizes[group]["parallel"] * sizes["segment"]["l"]


def threshold_terms(point, sizes, a_nfet, a_pfet, resistor_pct_um=RESISTOR_PCT_UM):
    """Sigma of the rising threshold from each source of mismatch, in mV. The threshold is the divider
    diode's drop plus K times the reference, the reference being the mirror's gate voltage plus the drop
    of the PTAT current I = (pair offset + n kT/q ln 8) / R_pair across R_ptat."""
    k, gain = point.divider_gain, point.gain
    pair, mirror = sizes["pair"], sizes["mirror"]
    single = device_sigma_mv(a_pfet, pair["w"], pair["l"])
    units = device_sigma_mv(a_pfet, pair["w"], pair["l"], pair["units"])
    mirror_sigma = device_sigma_mv(a_nfet, mirror["w"] * mirror["parallel"], mirror["l"] * mirror["series"])

    # a mirror offset moves the pair's current ratio, so the PTAT drop, by n kT/q per unit of ratio error
    through_ratio = gain * point.pair_slope_v * point.mirror_gm_over_i
    divider = sizes["divider"]
    top, bottom = divider["top"], divider["bottom"]
    segment = sizes["segment"]["l"]
    ratio_sigma = math.hypot(resistor_sigma(top * segment, resistor_pct_um),
                             resistor_sigma(bottom * segment, resistor_pct_um))
    comparator_pair, comparator_load = sizes["comparator_pair"], sizes["comparator_load"]
    comparator = math.hypot(a_nfet / math.sqrt(comparator_pair["w"] * comparator_pair["l"]),
                            point.load_to_input_gm * a_pfet
                            / math.sqrt(comparator_load["w"] * comparator_load["l"]))
    diode = sizes["divider_diode"]
    return {
        "reference_pair": k * gain * math.hypot(single, units),
        "mirror": k * math.hypot(1 + through_ratio, through_ratio) * mirror_sigma,
        "ptat_resistor": k * 1e3 * point.ptat_drop_v
        * resistor_sigma(string_length_um(sizes, "ptat_resistor"), resistor_pct_um),
        "pair_resistor": k * 1e3 * (point.ptat_drop_v + 1 / point.mirror_gm_over_i) * point.loop
        * resistor_sigma(string_length_um(sizes, "pair_resistor"), resistor_pct_um),
        "divider_diode": device_sigma_mv(a_pfet, diode["w"], diode["l"]),
        "divider_ratio": k * 1e3 * point.reference_v * top / (top + bottom) * ratio_sigma,
        "comparator": k * comparator,
    }


def threshold_sigma_mv(terms):
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def divider_gain(sizes):
    divider = sizes["divider"]
    return (divider["top"] + divider["bottom"]) / divider["bottom"]


# corners

def corners(path=LIMITS):
    """(process, res, cap) of every corner and the temperatures of the rising-threshold row, from the
    locked limits file, so the budget runs where the row does."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the limits {path}: {error}") from None
    found = []
    for corner in limits.get("corner", []):
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        found.append((corner["process"], res, cap))
    rows = [row for row in limits.get("spec", []) if row.get("name") == "rise_threshold"]
    if not found or len(rows) != 1:
        raise ValueError(f"{path}: no corners or no single rise_threshold row")
    temperatures = rows[0].get("at", {}).get("temp")
    if not isinstance(temperatures, list) or not temperatures:
        raise ValueError(f"{path}: the rise_threshold row names no temperatures")
    return found, [int(value) for value in temperatures]


# decks

def header(process, res, cap, temperature, seed=1, mismatch=0):
    short = {"typical": "nom"}
    return Template((BENCHES / "header.spice").read_text()).substitute(
        kit=kit(), process=process, res=res, cap=cap, res_parameters=short.get(res, res),
        cap_parameters=short.get(cap, cap), temperature=temperature, temp=temperature, seed=seed,
        mismatch=mismatch).rstrip("\n")


def _value(values, name, where):
    try:
        value = float(values[name])
    except (KeyError, ValueError):
        raise BenchError(f"{where}: no number for {name}") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {name} = {value}")
    return value


def budget_point(sizes, corner, temperature, folder):
    process, res, cap = corner
    deck = Template((BENCHES / "por_budget.sp").read_text()).substitute(
        header=header(process, res, cap, temperature), cells=schematic(sizes))
    run = folder / f"{process}_{temperature}"
    values = run_ngspice(deck, run, "budget")
    return _value(values, "threshold", run), _value(values, "reference", run)


def budget(sizes, folder):
    """{(process, temperature): (threshold V, reference V)} at every corner and temperature."""
    found, temperatures = corners()
    points = list(itertools.product(found, temperatures))
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda point: budget_point(sizes, *point, folder), points))
    return {(corner[0], temperature): result for (corner, temperature), result in zip(points, results)}


def mirror_gm_over_i(sizes, current, folder):
    mirror = sizes["mirror"]
    lines = []
    for branch in range(mirror["parallel"]):
        nodes = ["mirror"] + [f"m{branch}_{index}" for index in range(1, mirror["series"])] + ["0"]
        lines += [f"xm{branch}_{index + 1} {nodes[index]} mirror {nodes[index + 1]} 0 sky130_fd_pr__nfet_g5v0d10v5 "
                  f"w={mirror['w']:g} l={mirror['l']:g}" for index in range(mirror["series"])]
    stack = "\n".join(lines)
    deck = Template((BENCHES / "por_mirror.sp").read_text()).substitute(
        header=header("tt", "typical", "typical", 27), stack=stack, current=f"{current:.6g}",
        current_up=f"{current * 1.01:.6g}")
    values = run_ngspice(deck, folder / "mirror", "mirror")
    return _value(values, "gm_over_i", folder / "mirror")


def operating_point(sizes, folder):
    deck = Template((BENCHES / "por_point.sp").read_text()).substitute(
        header=header("tt", "typical", "typical", 27), cells=schematic(sizes), supply=f"{OPERATING_SUPPLY_V:g}")
    run = folder / "point"
    values = run_ngspice(deck, run, "point")
    number = {name: _value(values, name, run) for name in
              ("pair_drop", "ptat_drop", "reference", "pair_current", "pair_gm", "mirror_current",
               "input_gm", "load_gm", "output_current", "output_gm", "output_gmb")}
    if not min(number["pair_current"], number["mirror_current"], number["pair_drop"]) > 0:
        raise BenchError(f"{run}: the reference is not running at {OPERATING_SUPPLY_V} V")
    return OperatingPoint(
        divider_gain=divider_gain(sizes), reference_v=number["reference"],
        pair_slope_v=number["pair_current"] / number["pair_gm"],
        output_slope_v=number["output_current"] / number["output_gm"],
        output_body_ratio=number["output_gmb"] / number["output_gm"],
        pair_drop_v=number["pair_drop"],
        ptat_drop_v=number["ptat_drop"],
        mirror_gm_over_i=mirror_gm_over_i(sizes, number["mirror_current"] * sizes["mirror"]["parallel"], folder),
        load_to_input_gm=number["load_gm"] / number["input_gm"])


def simulated_gain(sizes, folder, offset_v=GAIN_OFFSET_V):
    """The reference's change per volt of threshold offset on the single pair device, from two runs of
    the schematic at tt, 27 C with the offset of either sign: a second reading of OperatingPoint.gain."""
    deck = Template((BENCHES / "por_gain.sp").read_text()).substitute(
        header=header("tt", "typical", "typical", 27), cells=schematic(sizes), supply=f"{OPERATING_SUPPLY_V:g}",
        offset=f"{offset_v:g}")
    run = folder / "gain"
    values = run_ngspice(deck, run, "gain")
    up, down = _value(values, "reference_up", run), _value(values, "reference_down", run)
    return (down - up) / (2 * offset_v)


# choice

def with_choice(pair, series, bottom):
    sizes = {group: dict(values) for group, values in FIXED.items()}
    sizes["pair"] = {"w": pair[0], "l": pair[1], "units": PAIR_UNITS}
    sizes["ptat_resistor"] = {"series": series, "parallel": PTAT_PARALLEL}
    sizes["divider"] = {"top": DIVIDER_TOP, "bottom": bottom}
    return sizes


def spread(points):
    values = [threshold for threshold, _ in points.values()]
    return max(values) - min(values)


def shifted(points, sizes, bottom):
    """The budget moved to another divider bottom: each threshold moves by the reference times the
    change of K, the diode's drop staying as it was."""
    change = (DIVIDER_TOP + bottom) / bottom - divider_gain(sizes)
    return {key: (threshold + reference * change, reference) for key, (threshold, reference) in points.items()}


def choose_bottom(points, sizes, sigma_mv):
    """The divider bottom that centres the budget in the stretch window, among those whose highest point
    plus 3 sigma stays below the ceiling, whose points all lie in the window and whose K leaves the
    divider's share of the hysteresis."""
    middle = sum(STRETCH_V) / 2
    lowest_reference = min(reference for _, reference in points.values())
    allowed = []
    for bottom in DIVIDER_BOTTOM:
        moved = [threshold for threshold, _ in shifted(points, sizes, bottom).values()]
        hysteresis_mv = 1e3 * lowest_reference * DIVIDER_TOP / bottom
        if (max(moved) + 3 * sigma_mv / 1000 < CEILING_V and min(moved) >= STRETCH_V[0]
                and max(moved) <= STRETCH_V[1] and hysteresis_mv >= HYSTERESIS_MV):
            allowed.append((abs((max(moved) + min(moved)) / 2 - middle), bottom))
    if not allowed:
        raise ValueError("no divider bottom keeps every point in the stretch window with the highest "
                         f"plus 3 sigma below {CEILING_V} V and {HYSTERESIS_MV:g} mV of hysteresis")
    return min(allowed)[1]


def size(folder=BUILD, fit_path=FIT, log=print):
    fit = load_fit(fit_path)
    a_nfet, a_pfet = fit["nfet"].a_vt_mv_um, fit["pfet"].a_vt_mv_um
    for pair in PAIR_CANDIDATES:
        # PTAT resistor for the flattest budget, at the middle divider bottom
        bottom = DIVIDER_BOTTOM[len(DIVIDER_BOTTOM) // 2]
        trials = {}
        for series in PTAT_SERIES:
            sizes = with_choice(pair, series, bottom)
            trials[series] = budget(sizes, folder / f"pair_{pair[0]:g}" / f"ptat_{series}")
            log(f"pair {pair[0]:g} x {pair[1]:g} um, PTAT {series} x {PTAT_PARALLEL}: spread "
                f"{1e3 * spread(trials[series]):.1f} mV")
        series = min(trials, key=lambda key: spread(trials[key]))
        sizes = with_choice(pair, series, bottom)
        point = operating_point(sizes, folder / f"pair_{pair[0]:g}")
        sigma = threshold_sigma_mv(threshold_terms(point, sizes, a_nfet, a_pfet))
        log(f"pair {pair[0]:g} x {pair[1]:g} um: predicted sigma {sigma:.2f} mV")
        if sigma > SIGMA_TARGET_MV:
            continue
        bottom = choose_bottom(trials[series], sizes, sigma)
        sizes = with_choice(pair, series, bottom)
        points = budget(sizes, folder / "chosen")
        point = operating_point(sizes, folder / "chosen")
        terms = threshold_terms(point, sizes, a_nfet, a_pfet)
        return sizes, point, terms, points
    raise ValueError(f"no pair unit reaches a predicted threshold sigma of {SIGMA_TARGET_MV} mV")


# file

def _format(value):
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else repr(value)
    return str(value)


def sizes_text(sizes, point, terms, points, gain):
    sigma = threshold_sigma_mv(terms)
    values = [threshold for threshold, _ in points.values()]
    lines = ["# generated by python -m batten_tiles.por.sizing from batten_tiles/mismatch.toml and a",
             "# simulation of the schematic at every corner and temperature; edits are overwritten", ""]
    for group in sorted(sizes):
        lines.append(f"[{group}]")
        lines += [f"{key} = {_format(value)}" for key, value in sizes[group].items()]
        lines.append("")
    lines += ["[operating_point]"]
    lines += [f"{field.name} = {_format(getattr(point, field.name))}" for field in dataclasses.fields(point)]
    lines += [f"reference_gain = {_format(point.gain)}", f"reference_gain_simulated = {_format(gain)}", ""]
    lines += ["[prediction]", f"sigma_mv = {sigma:.3f}", f"target_mv = {SIGMA_TARGET_MV:g}",
              f"resistor_pct_um = {RESISTOR_PCT_UM:g}"]
    lines += [f"{name}_mv = {value:.3f}" for name, value in terms.items()]
    lowest_reference = min(reference for _, reference in points.values())
    lines += [f"divider_hysteresis_mv = {1e3 * lowest_reference * (divider_gain(sizes) - 1):.1f}"]
    lines += ["", "[budget]", f"lowest_v = {min(values):.4f}", f"highest_v = {max(values):.4f}",
              f"highest_plus_3_sigma_v = {max(values) + 3 * sigma / 1000:.4f}", f"ceiling_v = {CEILING_V:g}", ""]
    for (process, temperature), (threshold, reference) in points.items():
        lines += ["[[budget.point]]", f'corner = "{process}"', f"temp = {temperature}",
                  f"threshold_v = {threshold:.4f}", f"reference_v = {reference:.4f}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batten_tiles.por.sizing")
    parser.add_argument("--fit", default=str(FIT))
    parser.add_argument("--output", default=str(SIZES))
    arguments = parser.parse_args(argv)
    try:
        sizes, point, terms, points = size(fit_path=arguments.fit)
        gain = simulated_gain(sizes, BUILD / "chosen")
    except (BenchError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for (process, temperature), (threshold, reference) in points.items():
        print(f"{process} {temperature:>4} C  threshold {threshold:.4f} V  reference {reference:.4f} V")
    for name, value in terms.items():
        print(f"{name:15s} {value:6.2f} mV")
    print(f"predicted threshold sigma {threshold_sigma_mv(terms):.2f} mV")
    print(f"reference gain {point.gain:.3f}, simulated {gain:.3f}")
    Path(arguments.output).write_text(sizes_text(sizes, point, terms, points, gain))
    load_sizes(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
