"""The tap multiplier's datasheet and its plots, from the characterisation and sign-off tables:
python -m batten_tiles.views.datasheet [--tables DIR] [--output FILE]"""

import argparse
import csv
import io
import math
import operator
import os
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "doc" / "datasheets" / "tap_mdac"
OUTPUT = ROOT / "doc" / "datasheets" / "tap_mdac.rst"
CONFIGURATION = ROOT / "signoff" / "tap_mdac.toml"
COMMAND = "python -m batten_tiles.views.datasheet"

# the points in the order that settles a tie
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40.0, 27.0, 125.0)
VDDS = (3.0, 3.3, 3.6)
POINTS = tuple((corner, temp, vdd) for corner in CORNERS for temp in TEMPS for vdd in VDDS)
TYPICAL = ("tt", 27.0, 3.3)
EXTREME_POINTS = tuple(point for point in POINTS if point == TYPICAL or (point[1] != 27 and point[2] != 3.3))

CLOCK_POINTS = (TYPICAL, ("ss", 125.0, 3.0))
CLOCKS = (100, 200, 300, 400, 500, 600, 800, 1000)
WEIGHT_POINTS = (TYPICAL, ("ss", 125.0, 3.0), ("ff", -40.0, 3.6))
WEIGHTS = (1, 2, 4, 8)
CODES = 128
LARGE_RUN = 500

KEY = ("corner", "temp", "vdd", "sample")
BENCHES = {
    "codes": ("dnl_lsb", "inl_lsb", "fs_error_pct", "idd_ua", "linear_pass", "sign_error_lsb", "carry_rebuild_lsb",
              "carry_dnl_lsb"),
    "sweep": ("dnl_full_lsb", "inl_full_lsb", "rebuild_error_lsb", "fs_error_full_pct", "idd_full_ua",
              "sign_error_full_lsb"),
    "step": ("settle_ns", "sign_settle_ns", "sign_rise_ns", "sign_fall_ns", "carry_up_ns", "carry_down_ns",
             "overlap_v"),
    "clocked": ("idd_ua", "charge_pc"),
    "clocked_stream": ("idd_ua", "charge_pc"),
    "compliance": ("vout_min_v", "fs_drop_lsb", "bottom_reached"),
    "impulse8": ("error_lsb",),
}
BENCH_POINTS = {bench: EXTREME_POINTS if bench == "impulse8" else POINTS for bench in BENCHES}
UNSAMPLED = ("clocked_stream",)

CLOCK_COLUMNS = ("corner", "temp", "vdd", "clock_mhz", "error_lsb")
WEIGHT_COLUMNS = ("corner", "temp", "vdd", "sample", "iw_ua", "dnl_full_lsb", "inl_full_lsb", "fs_error_full_pct")
TRANSFER_COLUMNS = ("code", "dnl_s0", "dnl_s1", "inl_s0", "inl_s1")
LARGE_RUN_COLUMNS = ("sample", "dnl_lsb", "inl_lsb", "linear_pass", "carry_dnl_lsb")
SIGNOFF_COLUMNS = ("row", "where", "value", "unit", "netlist")
PIN_COLUMNS = ("port", "layer", "x0", "y0", "x1", "y1")

TITLES = {
    "codes": "Codes bench, all 128 codes of both signs rebuilt from the bit currents",
    "sweep": "Sweep bench, operating points at all 128 codes of both signs",
    "step": "Step bench, the major carry both ways and both edges of s at full scale",
    "clocked": "Clocked bench, codes 63 and 64 alternating at 200 MHz",
    "clocked_stream": "Clocked bench, a fixed pseudorandom code stream at 200 MHz",
    "compliance": "Compliance bench, full scale with both outputs lowered from 2.0 V",
    "impulse8": "Eight-tap impulse bench at 200 MHz",
}
FIGURES = {
    "codes": {
        "dnl_lsb": "largest |DNL| of both signs",
        "inl_lsb": "largest |INL| against the end-point line, both signs",
        "fs_error_pct": "full-scale error against 127 uA, worse sign",
        "idd_ua": "largest static current through vss over all codes",
        "linear_pass": "1 where |DNL| and |INL| are both within 0.5 LSB",
        "sign_error_lsb": "largest |Y(x, s = 0) + Y(x, s = 1)|",
        "carry_rebuild_lsb": "largest difference of the simulated carry codes from the rebuild",
        "carry_dnl_lsb": "DNL of the major carry, 63 to 64",
    },
    "sweep": {
        "dnl_full_lsb": "largest |DNL| of both signs",
        "inl_full_lsb": "largest |INL| against the end-point line, both signs",
        "rebuild_error_lsb": "largest difference of the short-form rebuild from the sweep",
        "fs_error_full_pct": "full-scale error against 127 uA, worse sign",
        "idd_full_ua": "largest static current through vss over all codes",
        "sign_error_full_lsb": "largest |Y(x, s = 0) + Y(x, s = 1)|",
    },
    "step": {
        "settle_ns": "major carry to within 0.5 LSB, worse direction",
        "sign_settle_ns": "edge of s at full scale to within 0.5 LSB, worse edge",
        "sign_rise_ns": "rising edge of s",
        "sign_fall_ns": "falling edge of s",
        "carry_up_ns": "carry from 63 to 64",
        "carry_down_ns": "carry from 64 to 63",
        "overlap_v": "lowest value of the higher gate of any steering pair",
    },
    "clocked": {
        "idd_ua": "average current through vss over 8 periods",
        "charge_pc": "charge of one transition of every bit above the static current",
    },
    "clocked_stream": {
        "idd_ua": "average current through vss",
        "charge_pc": "charge of one clock period above the static current",
    },
    "compliance": {
        "vout_min_v": "lowest output voltage that holds full scale within 0.5 LSB",
        "fs_drop_lsb": "drop of full scale at that voltage",
        "bottom_reached": "1 where full scale holds down to the end of the sweep",
    },
    "impulse8": {
        "error_lsb": "largest difference of a tap's 200 MHz sample from its 10 MHz value",
    },
}
UNITS = {"lsb": "LSB", "pct": "%", "ua": "uA", "ns": "ns", "v": "V", "pc": "pC"}
FLAGS = ("linear_pass", "bottom_reached")

PORTS = (
    ("x0 to x6", "input", "offset-binary tap input, 0 V and VDD levels"),
    ("s", "input", "weight sign"),
    ("iw1, iw2", "input", "weight currents I of the two segments, 8 uA, sourced into the pins"),
    ("ip, im", "output", "differential output currents, sunk, held near 2.0 V by the tile's summing load"),
    ("vdd", "supply", "3.3 V, 3.0 V to 3.6 V"),
    ("vss", "ground", "substrate and source ground"),
)
PORT_NAMES = tuple(f"x{bit}" for bit in range(7)) + ("s", "iw1", "iw2", "ip", "im", "vdd", "vss")

STYLE = {
    "svg.hashsalt": "tap_mdac",
    "svg.fonttype": "path",
    "font.family": "DejaVu Sans",
    "font.size": 8,
    "axes.grid": True,
    "grid.linewidth": 0.4,
    "lines.linewidth": 1.0,
    "lines.markersize": 3,
}
SIZE = (6.4, 4.4)
WIDTH = 100
PLOTS = ("transfer", "corners", "montecarlo", "clock", "weight")


class DatasheetError(ValueError):
    pass


# tables

@dataclass
class Table:
    path: Path
    run: str
    notes: tuple
    rows: list

    @property
    def name(self):
        return self.path.name

    @property
    def source(self):
        """The run that made the table, for a caption: the provenance after its first '; '."""
        head, mark, tail = self.run.partition("; ")
        return f"{self.name}: {tail if mark else head}"


def read_table(path, columns):
    """The leading comment lines and the rows of a comma-separated table, each row a (line, {column: text})."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such table, and the datasheet needs it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    comments = []
    while len(comments) < len(lines) and lines[len(comments)].startswith("#"):
        comments.append(lines[len(comments)][1:].strip())
    if not comments or not comments[0]:
        raise DatasheetError(f"{path}:1: no first comment line naming the run that made the table")
    start = len(comments)
    if start == len(lines):
        raise DatasheetError(f"{path}: no header row after the comments")
    header = next(csv.reader([lines[start]]))
    if tuple(header) != tuple(columns):
        raise DatasheetError(f"{path}:{start + 1}: header {','.join(header)}, expected {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[start + 1:], start + 2):
        fields = next(csv.reader([line])) if line else []
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        rows.append((number, dict(zip(columns, fields))))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return Table(path, comments[0], tuple(comments[1:]), rows)


def parse_number(text, where, column, empty=False):
    if empty and text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {column} {text!r} is not a finite number")
    return value


def parse_whole(text, where, column):
    value = parse_number(text, where, column)
    if value != int(value) or value < 1:
        raise DatasheetError(f"{where}: {column} {text!r} is not a whole number from 1")
    return int(value)


def parse_point(fields, where):
    corner = fields["corner"]
    if corner not in CORNERS:
        raise DatasheetError(f"{where}: corner {corner!r} is none of {', '.join(CORNERS)}")
    temp = parse_number(fields["temp"], where, "temp")
    vdd = parse_number(fields["vdd"], where, "vdd")
    if temp not in TEMPS or vdd not in VDDS:
        raise DatasheetError(f"{where}: temp {fields['temp']} and vdd {fields['vdd']} are not a point of the "
                             f"characterisation")
    return corner, temp, vdd


def describe(point):
    corner, temp, vdd = point
    return f"{corner}, {temp:g} C, {vdd:.1f} V"


def require_all(path, found, expected, what):
    missing = [key for key in expected if key not in found]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise DatasheetError(f"{path}: no row of {what(missing[0])}{more}")


@dataclass
class Bench:
    name: str
    table: Table
    points: dict
    samples: dict

    def at_points(self, figure):
        return {point: values[figure] for point, values in self.points.items()}

    def of_samples(self, figure):
        return {sample: values[figure] for sample, values in self.samples.items()}


def read_bench(folder, bench, samples):
    """The rows of a bench table, at its corner points and at its Monte Carlo samples."""
    figures = BENCHES[bench]
    expected_points = BENCH_POINTS[bench]
    expected_samples = 0 if bench in UNSAMPLED else samples
    table = read_table(Path(folder) / f"{bench}.csv", KEY + figures)
    points, drawn, lines = {}, {}, {}
    for number, fields in table.rows:
        where = f"{table.path}:{number}"
        point = parse_point(fields, where)
        values = {figure: parse_number(fields[figure], where, figure) for figure in figures}
        if fields["sample"] == "":
            if point not in expected_points:
                raise DatasheetError(f"{where}: {describe(point)} is not a point of the {bench} table")
            key = point
        else:
            sample = parse_whole(fields["sample"], where, "sample")
            if sample > expected_samples:
                raise DatasheetError(f"{where}: sample {sample}, where the {bench} table holds "
                                     f"{expected_samples or 'no'} samples")
            if point != TYPICAL:
                raise DatasheetError(f"{where}: sample {sample} at {describe(point)}; samples run at "
                                     f"{describe(TYPICAL)}")
            key = ("sample", sample)
        if key in lines:
            name = describe(point) if key == point else f"sample {key[1]}"
            raise DatasheetError(f"{where}: {name} again, first on line {lines[key]}")
        lines[key] = number
        if key == point:
            points[point] = values
        else:
            drawn[key[1]] = values
    require_all(table.path, points, expected_points, describe)
    require_all(table.path, drawn, range(1, expected_samples + 1), lambda sample: f"sample {sample}")
    return Bench(bench, table, points, drawn)


def read_clock(folder):
    """{point: {clock in MHz: error_lsb}} of the eight-tap clock study."""
    table = read_table(Path(folder) / "clock.csv", CLOCK_COLUMNS)
    errors, lines = {point: {} for point in CLOCK_POINTS}, {}
    for number, fields in table.rows:
        where = f"{table.path}:{number}"
        point = parse_point(fields, where)
        clock = parse_number(fields["clock_mhz"], where, "clock_mhz")
        error = parse_number(fields["error_lsb"], where, "error_lsb")
        if point not in CLOCK_POINTS:
            raise DatasheetError(f"{where}: {describe(point)} is not a point of the clock study")
        if clock not in CLOCKS:
            raise DatasheetError(f"{where}: clock_mhz {fields['clock_mhz']} is none of "
                                 f"{', '.join(map(str, CLOCKS))}")
        if (point, clock) in lines:
            raise DatasheetError(f"{where}: {describe(point)} at {clock:g} MHz again, first on line "
                                 f"{lines[point, clock]}")
        lines[point, clock] = number
        errors[point][int(clock)] = error
    require_all(table.path, lines, [(point, clock) for point in CLOCK_POINTS for clock in CLOCKS],
                lambda key: f"{describe(key[0])} at {key[1]} MHz")
    return table, errors


def read_weight(folder, samples):
    """{weight in uA: ({point: values}, {sample: values})} of the weight-current study."""
    table = read_table(Path(folder) / "weight.csv", WEIGHT_COLUMNS)
    figures = WEIGHT_COLUMNS[5:]
    study = {weight: ({}, {}) for weight in WEIGHTS}
    lines = {}
    for number, fields in table.rows:
        where = f"{table.path}:{number}"
        point = parse_point(fields, where)
        weight = parse_number(fields["iw_ua"], where, "iw_ua")
        values = {figure: parse_number(fields[figure], where, figure) for figure in figures}
        if weight not in WEIGHTS:
            raise DatasheetError(f"{where}: iw_ua {fields['iw_ua']} is none of {', '.join(map(str, WEIGHTS))}")
        if fields["sample"] == "":
            if point not in WEIGHT_POINTS:
                raise DatasheetError(f"{where}: {describe(point)} is not a point of the weight study")
            key, name = (weight, point), describe(point)
            study[int(weight)][0][point] = values
        else:
            sample = parse_whole(fields["sample"], where, "sample")
            if sample > samples or point != TYPICAL:
                raise DatasheetError(f"{where}: sample {sample} at {describe(point)}; the study holds samples 1 "
                                     f"to {samples} at {describe(TYPICAL)}")
            key, name = (weight, sample), f"sample {sample}"
            study[int(weight)][1][sample] = values
        if key in lines:
            raise DatasheetError(f"{where}: {name} at {weight:g} uA again, first on line {lines[key]}")
        lines[key] = number
    expected = [(weight, key) for weight in WEIGHTS for key in (*WEIGHT_POINTS, *range(1, samples + 1))]
    require_all(table.path, lines, expected, lambda key: f"{key[0]:g} uA at " + (
        describe(key[1]) if isinstance(key[1], tuple) else f"sample {key[1]}"))
    return table, study


@dataclass
class Transfer:
    table: Table
    dnl: tuple
    inl: tuple


def read_transfer(folder):
    """DNL (127 steps) and INL (128 codes) of each sign at the worst point of the sweep."""
    table = read_table(Path(folder) / "transfer.csv", TRANSFER_COLUMNS)
    found = {}
    for number, fields in table.rows:
        where = f"{table.path}:{number}"
        code = parse_number(fields["code"], where, "code")
        if code != int(code) or not 0 <= code < CODES:
            raise DatasheetError(f"{where}: code {fields['code']!r} is not one of 0 to {CODES - 1}")
        code = int(code)
        if code in found:
            raise DatasheetError(f"{where}: code {code} again, first on line {found[code][0]}")
        last = code == CODES - 1
        values = {column: parse_number(fields[column], where, column, empty=last and column.startswith("dnl"))
                  for column in TRANSFER_COLUMNS[1:]}
        if last and (values["dnl_s0"] is not None or values["dnl_s1"] is not None):
            raise DatasheetError(f"{where}: code {code} holds a DNL; DNL has {CODES - 1} steps and the last "
                                 f"code leaves it empty")
        found[code] = (number, values)
    require_all(table.path, found, range(CODES), lambda code: f"code {code}")
    dnl = tuple(np.array([found[code][1][f"dnl_s{sign}"] for code in range(CODES - 1)]) for sign in (0, 1))
    inl = tuple(np.array([found[code][1][f"inl_s{sign}"] for code in range(CODES)]) for sign in (0, 1))
    return Transfer(table, dnl, inl)


def read_large_run(folder):
    """{sample: values} of the 500-sample run, or None where the run has not been made."""
    path = Path(folder) / "mc500.csv"
    if not path.exists():
        return None, None
    table = read_table(path, LARGE_RUN_COLUMNS)
    found, lines = {}, {}
    for number, fields in table.rows:
        where = f"{table.path}:{number}"
        sample = parse_whole(fields["sample"], where, "sample")
        if sample > LARGE_RUN:
            raise DatasheetError(f"{where}: sample {sample}, past the {LARGE_RUN} samples of the run")
        if sample in lines:
            raise DatasheetError(f"{where}: sample {sample} again, first on line {lines[sample]}")
        lines[sample] = number
        found[sample] = {column: parse_number(fields[column], where, column) for column in LARGE_RUN_COLUMNS[1:]}
    require_all(table.path, found, range(1, LARGE_RUN + 1), lambda sample: f"sample {sample}")
    return table, found


@dataclass
class Reading:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_signoff(folder, rows):
    """The value at which the sign-off command judged each row: the worst of its points by the row's bound."""
    table = read_table(Path(folder) / "signoff_values.csv", SIGNOFF_COLUMNS)
    found, lines = {}, {}
    for number, fields in table.rows:
        where = f"{table.path}:{number}"
        name = fields["row"]
        if name not in rows:
            raise DatasheetError(f"{where}: row {name!r} has no limit in the sign-off configuration")
        key = name, fields["where"]
        if key in lines:
            raise DatasheetError(f"{where}: row {name} at {fields['where']} again, first on line {lines[key]}")
        lines[key] = number
        found.setdefault(name, []).append(Reading(name, fields["where"], parse_number(fields["value"], where, "value"),
                                                  fields["unit"], fields["netlist"]))
    readings = {}
    for name, values in found.items():
        worst = (greatest if rows[name].bound == "max" else least)(
            {index: reading.value for index, reading in enumerate(values)}, range(len(values)))
        readings[name] = values[worst]
    if "area" not in readings:
        raise DatasheetError(f"{table.path}: no row of area")
    return table, readings


def read_pins(folder):
    """[(port, layer, x0, y0, x1, y1)] in um from pins.csv, or None where the table is absent."""
    path = Path(folder) / "pins.csv"
    if not path.exists():
        return None, None
    table = read_table(path, PIN_COLUMNS)
    pins = []
    for number, fields in table.rows:
        where = f"{table.path}:{number}"
        if fields["port"] not in PORT_NAMES:
            raise DatasheetError(f"{where}: port {fields['port']!r} is not a port of tap_mdac")
        box = tuple(parse_number(fields[column], where, column) for column in PIN_COLUMNS[2:])
        pins.append((fields["port"], fields["layer"], *box))
    return table, pins


# limits

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    bound: str
    limit: float
    unit: str
    stretch: bool
    own: bool
    points: tuple
    samples: int
    statistic: str
    holds: str = ""

    @property
    def kind(self):
        if self.stretch:
            return "stretch"
        if self.holds:
            return self.holds
        return "the project's own" if self.own else "binding"

    def text(self):
        words = "at most" if self.bound == "max" else "at least"
        limit = f"{self.limit:,}" if isinstance(self.limit, int) else str(self.limit)
        text = f"{words} {quantity(limit, self.unit)}"
        if self.statistic:
            return f"{self.statistic} of {self.samples} samples {text}"
        if len(self.points) == 1:
            return f"{text} at {describe(self.points[0])}"
        return text

    def meets(self, value):
        return value <= self.limit if self.bound == "max" else value >= self.limit


def load_rows(path=CONFIGURATION):
    """{name: Row} of the sign-off configuration and the locked limits it includes."""
    path = Path(path)
    try:
        configuration = tomllib.loads(path.read_text())
        parts = [configuration]
        if "include" in configuration:
            parts.insert(0, tomllib.loads((ROOT / configuration["include"]).read_text()))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = {corner["name"]: corner for part in parts for corner in part.get("corner", [])}
    rows = {}
    for part in parts:
        for spec in part.get("spec", []):
            at = spec.get("at", {})
            judged = set()
            for name in spec.get("corners", list(corners)):
                for temp in at.get("temp", [corners[name]["temp"]]):
                    for vdd in at.get("vdd", [corners[name]["vdd"]]):
                        judged.add((name, float(temp), float(vdd)))
            bound = "max" if "max" in spec else "min"
            reason = spec.get("reason", "")
            rows[spec["name"]] = Row(spec["name"], spec["figure"], bound, spec[bound], spec.get("unit", ""),
                                     spec.get("stretch", False), reason.startswith("the project's own"),
                                     tuple(point for point in POINTS if point in judged),
                                     spec.get("samples", 0), spec.get("statistic", ""), held_limit(reason))
    return rows


def held_limit(reason):
    """The specification's limit that a row of the project's own holds at a further condition, from its reason
    ("the project's own row: the specification's supply limit at ..., where ..."), or ""."""
    _, _, clause = reason.partition("the project's own row: ")
    if not clause.startswith("the specification's "):
        return ""
    return clause.split(",")[0]


def rows_of(rows, figure):
    return [row for row in rows.values() if row.figure == figure]


def samples_of(rows):
    counts = {row.samples for row in rows.values() if row.samples}
    if len(counts) != 1:
        raise DatasheetError(f"the sign-off rows give {len(counts)} Monte Carlo sample counts, expected one")
    return counts.pop()


# reductions

def pick(values, order, beats):
    """The first key in order whose value no other key's value beats."""
    chosen = None
    for key in order:
        if key in values and (chosen is None or beats(values[key], values[chosen])):
            chosen = key
    return chosen


def least(values, order=POINTS):
    return pick(values, order, operator.lt)


def greatest(values, order=POINTS):
    return pick(values, order, operator.gt)


def largest_magnitude(values, order):
    return pick(values, order, lambda a, b: abs(a) > abs(b))


@dataclass(frozen=True)
class Spread:
    least: float
    least_at: tuple
    typical: float
    greatest: float
    greatest_at: tuple


def spread(values, order=POINTS):
    """Least, typical and greatest value over the points, with the point of each extreme."""
    low, high = least(values, order), greatest(values, order)
    return Spread(values[low], low, values[TYPICAL], values[high], high)


def judge(row, values):
    """(met, worst value, its point) of a row over the points that it judges."""
    point = (greatest if row.bound == "max" else least)(values, row.points)
    return row.meets(values[point]), values[point], point


def highest_clock(errors, limit):
    """The highest clock up to which every clock run stays within limit, or None where the lowest does not."""
    highest = None
    for clock in sorted(errors):
        if errors[clock] > limit:
            break
        highest = clock
    return highest


def sample_statistics(values):
    array = np.array([values[sample] for sample in sorted(values)], float)
    return float(array.mean()), float(array.std(ddof=1))


# text

def number(value, figure=""):
    if figure in FLAGS:
        return f"{value:.0f}"
    if value == 0:
        return "0"
    decimals = min(6, max(0, 3 - math.floor(math.log10(abs(value)))))
    text = f"{value:,.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def unit(figure):
    return UNITS.get(figure.rsplit("_", 1)[-1], "")


def unit_cell(figure):
    # a cell of a lone % reads to docutils as a possible transition
    return unit(figure).replace("%", "\\%")


def quantity(text, unit_name):
    if not unit_name:
        return text
    return f"{text}%" if unit_name == "%" else f"{text} {unit_name}"


def amount(value, figure):
    return quantity(number(value, figure), unit(figure))


def escape(text):
    for mark in "\\`*|_":
        text = text.replace(mark, "\\" + mark)
    return text


def series(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def literal(text):
    return f"``{text}``"


def list_table(header, rows, caption=""):
    lines = [f".. list-table:: {caption}".rstrip(), "   :header-rows: 1", ""]
    for row in (header, *rows):
        for index, cell in enumerate(row):
            mark = "*" if index == 0 else " "
            lines.append(f"   {mark} - {cell}".rstrip())
    return lines + [""]


def figure_block(name, source, caption):
    return [f".. figure:: {source}/{name}.svg", ""] + textwrap.wrap(
        caption, WIDTH, initial_indent="   ", subsequent_indent="   ", break_long_words=False,
        break_on_hyphens=False) + [""]


def section(title, mark="-"):
    return [title, mark * len(title), ""]


def paragraph(text):
    return textwrap.wrap(text, WIDTH, break_long_words=False, break_on_hyphens=False) + [""]


# plots

def svg(draw, title, sources, size=SIZE):
    with matplotlib.rc_context(STYLE):
        figure = Figure(figsize=size, layout="constrained")
        draw(figure)
        figure.suptitle(title + "\n" + "; ".join(sources), fontsize=8)
        buffer = io.BytesIO()
        figure.savefig(buffer, format="svg", metadata={"Date": None, "Creator": None})
    return buffer.getvalue()


def plot_transfer(transfer):
    def draw(figure):
        upper, lower = figure.subplots(2, 1, sharex=True)
        for sign in (0, 1):
            upper.plot(np.arange(CODES - 1), transfer.dnl[sign], marker=".", label=f"s = {sign}")
            lower.plot(np.arange(CODES), transfer.inl[sign], marker=".", label=f"s = {sign}")
        upper.set_ylabel("DNL of step x to x + 1 (LSB)")
        lower.set_ylabel("INL (LSB)")
        lower.set_xlabel("code x")
        lower.set_xticks(range(0, CODES + 1, 16))
        upper.legend(loc="upper right")
        for axes in (upper, lower):
            axes.axhline(0, color="black", linewidth=0.5)

    notes = " ".join(transfer.table.notes)
    return svg(draw, "DNL and INL against code" + (f", {notes}" if notes else ""), [transfer.table.source])


def plot_corners(codes, step):
    def draw(figure):
        upper, lower = figure.subplots(2, 1, sharex=True)
        for axes, bench, name in ((upper, codes, "fs_error_pct"), (lower, step, "settle_ns")):
            values = bench.at_points(name)
            for temp, marker in zip(TEMPS, "osD"):
                for index, corner in enumerate(CORNERS):
                    points = [(corner, temp, vdd) for vdd in VDDS]
                    places = [POINTS.index(point) for point in points]
                    axes.plot(places, [values[point] for point in points], marker=marker,
                              color=f"C{TEMPS.index(temp)}", label=f"{temp:g} C" if index == 0 else None)
            for boundary in range(len(VDDS) * len(TEMPS), len(POINTS), len(VDDS) * len(TEMPS)):
                axes.axvline(boundary - 0.5, color="black", linewidth=0.5)
            axes.set_ylabel(f"{name} ({unit(name)})")
        group = len(TEMPS) * len(VDDS)
        lower.set_xticks([group * k + (group - 1) / 2 for k in range(len(CORNERS))], CORNERS)
        lower.set_xlabel("corner; within each temperature 3.0, 3.3 and 3.6 V from left to right")
        figure.legend(*upper.get_legend_handles_labels(), loc="outside lower center", ncols=len(TEMPS))

    return svg(draw, "Full-scale error and major-carry settling over the 45 points",
               [codes.table.source, step.table.source])


def plot_montecarlo(codes, large_table, large, limit):
    samples = np.abs([codes.samples[sample]["dnl_lsb"] for sample in sorted(codes.samples)])
    many = None if large is None else np.abs([large[sample]["dnl_lsb"] for sample in sorted(large)])
    width = limit / 20
    top = max(limit, samples.max(), 0 if many is None else many.max())
    bins = np.arange(0, (math.floor(top / width) + 2) * width, width)

    def draw(figure):
        axes = figure.subplots()
        axes.hist(samples, bins, weights=np.full(len(samples), 1 / len(samples)), alpha=0.6,
                  label=f"{len(samples)} samples")
        if many is not None:
            axes.hist(many, bins, weights=np.full(len(many), 1 / len(many)), histtype="step", color="C1",
                      label=f"{len(many)} samples")
        axes.axvline(limit, color="C3", linewidth=1, label=f"dnl row, {limit} LSB")
        axes.set_xlabel("largest |DNL| of a sample (LSB)")
        axes.set_ylabel("share of the samples")
        axes.legend(loc="upper right")

    sources = [codes.table.source] + ([] if large is None else [large_table.source])
    return svg(draw, "Monte Carlo spread of the largest |DNL| at tt, 27 C, 3.3 V", sources)


def plot_clock(table, errors, limit):
    def draw(figure):
        axes = figure.subplots()
        for point, values in errors.items():
            axes.plot(CLOCKS, [values[clock] for clock in CLOCKS], marker="o", label=describe(point))
        axes.axhline(limit, color="C3", linewidth=1, label=f"{limit} LSB")
        if all(values[clock] > 0 for values in errors.values() for clock in CLOCKS):
            axes.set_yscale("log")
        axes.set_xlabel("clock (MHz)")
        axes.set_ylabel("largest error of any tap (LSB)")
        axes.legend(loc="upper left")

    return svg(draw, "Eight-tap impulse error against clock frequency", [table.source])


def weight_worst(study, samples):
    """{weight: {(figure, 'points' or 'samples'): (value, key)}}, the greatest magnitude of each."""
    found = {}
    for weight, (points, drawn) in study.items():
        found[weight] = {}
        for figure in WEIGHT_COLUMNS[5:]:
            for kind, values, order in (("points", points, WEIGHT_POINTS), ("samples", drawn, range(1, samples + 1))):
                column = {key: row[figure] for key, row in values.items()}
                key = largest_magnitude(column, order)
                found[weight][figure, kind] = (column[key], key)
    return found


def plot_weight(table, worst_values, samples, limit):
    def draw(figure):
        axes = figure.subplots()
        for colour, (figure_name, label) in enumerate((("dnl_full_lsb", "|DNL|"), ("inl_full_lsb", "|INL|"))):
            for kind, style, where in (("points", "-", "three points"), ("samples", "--", f"{samples} samples")):
                values = [abs(worst_values[weight][figure_name, kind][0]) for weight in WEIGHTS]
                axes.plot(WEIGHTS, values, style, marker="o", color=f"C{colour}", label=f"largest {label}, {where}")
        axes.axhline(limit, color="C3", linewidth=1, label=f"{limit} LSB")
        axes.set_xscale("log", base=2)
        axes.set_xticks(WEIGHTS, [f"{weight}" for weight in WEIGHTS])
        axes.set_xlabel("weight current iw1 = iw2 (uA)")
        axes.set_ylabel("LSB")
        axes.legend(loc="upper right")

    return svg(draw, "DNL and INL of the full sweep against weight current", [table.source])


# the page

def function_section():
    return section("Function") + paragraph(
        "The tap multiplier, tap_mdac, is a 7-bit two-segment differential MDAC, the multiplier of one tap of "
        "the equaliser tile. "
        "It multiplies the offset-binary word x0 to x6 by a signed weight. The weight magnitude enters twice, as "
        "the currents iw1 and iw2 of the two segments, I = 8 uA each, and the weight sign s corrects each bit "
        "by an XOR. Each bit steers its tail current onto ip or im, which sink current and are held near 2.0 V "
        "by the tile's summing load. With b_i = x_i xor s the differential output current is") + [
        ".. math::", "", "   Y = I(ip) - I(im) = \\frac{I}{8} \\sum_{i=0}^{6} (-1)^{b_i} 2^i", ""] + paragraph(
        "so x = 0 with s = 0 gives the positive full scale, +127/8 I = 127 uA, and s = 1 mirrors the transfer. "
        "One code step is I/4, 2 uA. DNL and INL are given in LSB of the end-point step, and INL against the "
        "end-point line.")


def ports_section():
    return section("Ports") + list_table(("Port", "Direction", "Description"), PORTS)


def limit_cell(rows, bench, figure, values):
    cells = []
    for row in rows_of(rows, f"{bench.name}.{figure}"):
        if row.statistic:
            cells.append(f"{row.text()}, {row.kind}; judged under Monte Carlo")
            continue
        met, value, point = judge(row, values)
        verdict = "met" if met else f"not met, {amount(value, figure)} at {describe(point)}"
        cells.append(f"{row.text()}, {row.kind}; {verdict}")
    return "; ".join(cells)


def characteristics_section(benches, rows):
    lines = section("Electrical characteristics") + paragraph(
        "Each table gives the least, the typical and the greatest value of every figure of a bench over the 45 "
        "points: the process corners tt, ss, ff, sf and fs, each at -40, 27 and 125 C and at 3.0, 3.3 and 3.6 V. "
        "The eight-tap impulse bench runs at 21 of them, each corner at -40 and 125 C and at 3.0 and 3.6 V, "
        f"and {describe(TYPICAL)}. Typical is {describe(TYPICAL)}. Where two points share an extreme, the first "
        "in the order of corners, temperatures and supplies above is named. A row's limit is judged at the "
        "points that the row names.")
    for bench in benches.values():
        body = []
        for figure in BENCHES[bench.name]:
            values = bench.at_points(figure)
            found = spread(values, BENCH_POINTS[bench.name])
            body.append((
                f"{literal(figure)}, {escape(FIGURES[bench.name][figure])}",
                unit_cell(figure),
                f"{number(found.least, figure)} ({describe(found.least_at)})",
                number(found.typical, figure),
                f"{number(found.greatest, figure)} ({describe(found.greatest_at)})",
                limit_cell(rows, bench, figure, values),
            ))
        caption = f"{TITLES[bench.name]} ({escape(bench.table.source)})"
        lines += list_table(("Figure", "Unit", "Least", "Typical", "Greatest", "Limit"), body, caption)
    return lines + rows_summary(benches, rows)


def rows_summary(benches, rows):
    stretch = [row.name for row in rows.values() if row.stretch]
    own = [row.name for row in rows.values() if row.own and not row.holds]
    text = (f"The stretch rows, {series(stretch)}, do not gate sign-off. The rows {series(own)} are the "
            f"project's own, beyond the specification.")
    misses = []
    for row in rows.values():
        bench_name, _, figure = row.figure.partition(".")
        if row.statistic or bench_name not in benches:
            continue
        met, value, point = judge(row, benches[bench_name].at_points(figure))
        if not met:
            misses.append(f"{row.name}, {row.kind}, reaches {amount(value, figure)} at {describe(point)} "
                          f"against {row.text()}")
    if misses:
        text += " Not met: " + "; ".join(misses) + "."
    else:
        text += " Every row of these tables is met."
    return paragraph(text)


def supply_section(benches):
    stream = benches["clocked_stream"].points[TYPICAL]
    toggling = benches["clocked"].points[TYPICAL]
    static = benches["codes"].points[TYPICAL]
    return section("Supply current at the clock") + paragraph(
        f"At {describe(TYPICAL)} the block draws {amount(stream['idd_ua'], 'idd_ua')} at 200 MHz with the fixed "
        f"pseudorandom code stream, the typical supply current in use, and "
        f"{amount(stream['charge_pc'], 'charge_pc')} a period above the static current "
        f"({escape(benches['clocked_stream'].table.source)}). The static current there is "
        f"{amount(static['idd_ua'], 'idd_ua')}, and with every bit toggling every period it is "
        f"{amount(toggling['idd_ua'], 'idd_ua')} ({escape(benches['clocked'].table.source)}).")


def montecarlo_section(benches, rows, samples, large_table, large, source):
    lines = section("Monte Carlo") + paragraph(
        f"Each bench except the code-stream run was run on {samples} fixed-seed mismatch samples at "
        f"{describe(TYPICAL)}. The standard deviation is taken with n - 1 in the denominator. The worst is the "
        "value of greatest magnitude, or the least value for a figure whose row sets a least value, with its "
        "sample.")
    for bench in benches.values():
        if not bench.samples:
            continue
        body = []
        for figure in BENCHES[bench.name]:
            values = bench.of_samples(figure)
            mean, deviation = sample_statistics(values)
            figure_rows = rows_of(rows, f"{bench.name}.{figure}")
            if figure == "bottom_reached":
                worst_cell = ""
            else:
                low = any(row.bound == "min" for row in figure_rows)
                order = range(1, samples + 1)
                key = least(values, order) if low else largest_magnitude(values, order)
                worst_cell = f"{number(values[key], figure)} (sample {key})"
            body.append((literal(figure), unit_cell(figure), number(mean), number(deviation),
                         worst_cell))
        caption = f"{TITLES[bench.name]}, {samples} samples ({escape(bench.table.source)})"
        lines += list_table(("Figure", "Unit", "Mean", "Standard deviation", "Worst"), body, caption)

    codes = benches["codes"]
    dnl_limit = rows_of(rows, "codes.dnl_lsb")[0].limit
    inl_limit = rows_of(rows, "codes.inl_lsb")[0].limit
    passing = sum(abs(values["dnl_lsb"]) <= dnl_limit and abs(values["inl_lsb"]) <= inl_limit
                  for values in codes.samples.values())
    yield_row = rows_of(rows, "codes.linear_pass")[0]
    mean = sample_statistics(codes.of_samples("linear_pass"))[0]
    lines += paragraph(
        f"{passing} of the {samples} samples ({passing / samples:.1%}) meet both linearity limits, "
        f"\\|DNL\\| {rows_of(rows, 'codes.dnl_lsb')[0].text()} and "
        f"\\|INL\\| {rows_of(rows, 'codes.inl_lsb')[0].text()}. "
        f"The mean of {literal('linear_pass')} is {mean:.3f}, against the {yield_row.name} row's "
        f"{yield_row.text()}: {'met' if yield_row.meets(mean) else 'not met'}.")

    sources = escape(codes.table.source)
    if large is None:
        lines += paragraph(f"The {LARGE_RUN}-sample run (``make mc500``) has not been made: the tables hold no "
                           f"mc500.csv.")
        return lines + figure_block("montecarlo", source, f"Largest \\|DNL\\| of each sample against the dnl "
                                                          f"row ({sources}).")
    order = range(1, LARGE_RUN + 1)
    passing = sum(abs(values["dnl_lsb"]) <= dnl_limit and abs(values["inl_lsb"]) <= inl_limit
                  for values in large.values())
    worst_dnl = largest_magnitude({k: v["dnl_lsb"] for k, v in large.items()}, order)
    worst_inl = largest_magnitude({k: v["inl_lsb"] for k, v in large.items()}, order)
    carry_mean, carry_sigma = sample_statistics({k: v["carry_dnl_lsb"] for k, v in large.items()})
    pass_mean = sample_statistics({k: v["linear_pass"] for k, v in large.items()})[0]
    body = [
        ("Samples meeting both linearity limits", f"{passing} of {LARGE_RUN} ({passing / LARGE_RUN:.1%})"),
        (f"Mean of {literal('linear_pass')}", f"{pass_mean:.3f}"),
        ("Worst \\|DNL\\|", f"{number(abs(large[worst_dnl]['dnl_lsb']))} LSB (sample {worst_dnl})"),
        ("Worst \\|INL\\|", f"{number(abs(large[worst_inl]['inl_lsb']))} LSB (sample {worst_inl})"),
        (f"Mean and standard deviation of {literal('carry_dnl_lsb')}",
         f"{number(carry_mean)} LSB and {number(carry_sigma)} LSB"),
    ]
    caption = f"Codes bench, {LARGE_RUN} samples at {describe(TYPICAL)} ({escape(large_table.source)})"
    return lines + list_table(("Figure", "Value"), body, caption) + figure_block(
        "montecarlo", source, f"Largest \\|DNL\\| of each sample against the dnl row ({sources}; "
                              f"{escape(large_table.source)}).")


def clock_section(table, errors, limit, source):
    lines = section("Clock frequency") + paragraph(
        "The eight-tap impulse bench was run at each clock below at two points. The highest clock of a point is "
        f"the highest at which every tap stays within {limit} LSB of its 10 MHz value, with every lower clock "
        "within it as well.")
    body = [(f"{clock}", *(number(errors[point][clock]) for point in CLOCK_POINTS)) for clock in CLOCKS]
    highest = []
    for point in CLOCK_POINTS:
        clock = highest_clock(errors[point], limit)
        highest.append("none" if clock is None else f"{clock} MHz")
    body.append((f"Highest clock within {limit} LSB", *highest))
    lines += list_table(("Clock (MHz)", *(f"error_lsb at {describe(point)}" for point in CLOCK_POINTS)), body,
                        f"Eight-tap impulse error ({escape(table.source)})")
    for point, text in zip(CLOCK_POINTS, highest):
        if text == "none":
            lines += paragraph(f"At {describe(point)} no clock of the study keeps every tap within {limit} LSB, "
                               f"not even {CLOCKS[0]} MHz.")
    return lines + figure_block("clock", source, f"Eight-tap impulse error against clock frequency "
                                                 f"({escape(table.source)}).")


def weight_yield(study, rows):
    """{weight: samples meeting both the dnl and the inl limit} of the full sweep."""
    dnl_limit = rows_of(rows, "codes.dnl_lsb")[0].limit
    inl_limit = rows_of(rows, "codes.inl_lsb")[0].limit
    return {weight: sum(abs(values["dnl_full_lsb"]) <= dnl_limit and abs(values["inl_full_lsb"]) <= inl_limit
                        for values in drawn.values())
            for weight, (_, drawn) in study.items()}


def weight_section(table, worst_values, passing, rows, samples, source):
    lines = section("Weight current") + paragraph(
        f"The full 128-code sweep of both signs was run with iw1 = iw2 at {', '.join(map(str, WEIGHTS[:-1]))} and "
        f"{WEIGHTS[-1]} uA, at {describe(WEIGHT_POINTS[0])}, {describe(WEIGHT_POINTS[1])} and "
        f"{describe(WEIGHT_POINTS[2])}, and on the {samples} mismatch samples. The LSB is I/4 at each weight.")

    def cell(weight, figure, kind):
        value, key = worst_values[weight][figure, kind]
        where = describe(key) if kind == "points" else f"sample {key}"
        return f"{number(value)} ({where})"

    body = [(f"{weight}", cell(weight, "dnl_full_lsb", "points"), cell(weight, "inl_full_lsb", "points"),
             cell(weight, "dnl_full_lsb", "samples"), cell(weight, "inl_full_lsb", "samples"),
             f"{passing[weight]} of {samples}", cell(weight, "fs_error_full_pct", "points")) for weight in WEIGHTS]
    header = ("iw (uA)", "Worst DNL, three points (LSB)", "Worst INL, three points (LSB)",
              f"Worst DNL, {samples} samples (LSB)", f"Worst INL, {samples} samples (LSB)",
              "Samples within both limits", "Worst full-scale error, three points (%)")
    lines += list_table(header, body, f"Worst of the full sweep at each weight current ({escape(table.source)})")

    yield_row = rows_of(rows, "codes.linear_pass")[0]
    missed = [weight for weight in WEIGHTS if not yield_row.meets(passing[weight] / samples)]
    if missed:
        lines += paragraph(
            f"The {yield_row.name} row, {yield_row.text()} of 1 where both linearity limits hold, is not met at "
            + series([f"{weight} uA ({passing[weight]} of {samples})" for weight in missed])
            + ". The row is set at the 8 uA weight, and the lower weights are a study, so the misses gate nothing.")
    else:
        lines += paragraph(f"The {yield_row.name} row, {yield_row.text()}, is met at every weight.")
    return lines + figure_block(
        "weight", source, f"Worst \\|DNL\\| and \\|INL\\| against weight current ({escape(table.source)}).")


def signoff_section(table, readings, rows):
    body = []
    for reading in readings.values():
        row = rows[reading.row]
        met = "met" if row.meets(reading.value) else "not met"
        static = ", the static current" if row.figure == "codes.idd_ua" else ""
        body.append((f"{reading.row} ({literal(row.figure)}){static}", f"{escape(row.text())}, {row.kind}",
                     escape(quantity(number(reading.value), reading.unit)), escape(reading.where),
                     escape(reading.netlist), met))
    return section("Sign-off") + paragraph(
        "The table gives the value at which the sign-off command judged each row, with the row's limit from the "
        "sign-off configuration. The verdict compares the two.") + list_table(
        ("Row", "Limit", "Value", "Where", "Netlist", "Verdict"), body,
        f"Sign-off rows ({escape(table.source)})") + supply_rows(readings, rows)


def supply_rows(readings, rows):
    """The verdict of the clocked supply row, which holds the supply limit at the clock."""
    clocked = rows_of(rows, "clocked.idd_ua")
    if len(clocked) != 1 or clocked[0].name not in readings:
        raise DatasheetError("the sign-off rows need one row judged on clocked.idd_ua")
    row, reading = clocked[0], readings[clocked[0].name]
    value = escape(quantity(number(reading.value), reading.unit))
    verdict = f"is met, at {value}" if row.meets(reading.value) else f"is not met: {value} at {escape(reading.where)}"
    return paragraph(f"{row.name}, {row.kind}, holds {row.text()} with every bit toggling every period, and {verdict}.")


def layout_section(table, readings, rows, pins_table, pins):
    area = readings["area"]
    row = rows["area"]
    lines = section("Area and pins") + paragraph(
        f"The block occupies {escape(quantity(number(area.value), area.unit))}, {escape(area.where)}, against the "
        f"area row's {row.text()} ({escape(table.source)}).")
    if pins is None:
        return lines + paragraph("The tables give no pin positions: they hold no pins.csv.")
    body = [(escape(port), escape(layer), *(f"{value:.3f}" for value in box)) for port, layer, *box in pins]
    return lines + list_table(("Port", "Layer", "x0 (um)", "y0 (um)", "x1 (um)", "y1 (um)"), body,
                              f"Pin boxes ({escape(pins_table.source)})")


def sources_section(tables):
    body = [(table.name, f'"{escape(table.run)}"', escape(" ".join(table.notes))) for table in tables]
    return section("Sources") + paragraph(
        "Each table names the run that made it in its first comment line, quoted here.") + list_table(
        ("Table", "Run", "Further comments"), body)


def place(folder):
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def generate(tables=TABLES, output=OUTPUT, configuration=CONFIGURATION):
    """{path: bytes} of the page and its plots, every table read and checked before anything is drawn."""
    tables, output = Path(tables), Path(output)
    rows = load_rows(configuration)
    samples = samples_of(rows)
    benches = {bench: read_bench(tables, bench, samples) for bench in BENCHES}
    clock_table, errors = read_clock(tables)
    weight_table, study = read_weight(tables, samples)
    transfer = read_transfer(tables)
    large_table, large = read_large_run(tables)
    signoff_table, readings = read_signoff(tables, rows)
    pins_table, pins = read_pins(tables)

    source = output.stem
    plots = output.parent / source
    dnl_limit = rows_of(rows, "codes.dnl_lsb")[0].limit
    clock_limit = rows_of(rows, "impulse8.error_lsb")[0].limit
    worst_values = weight_worst(study, samples)
    drawn = (
        plot_transfer(transfer),
        plot_corners(benches["codes"], benches["step"]),
        plot_montecarlo(benches["codes"], large_table, large, dnl_limit),
        plot_clock(clock_table, errors, clock_limit),
        plot_weight(weight_table, worst_values, samples, dnl_limit),
    )
    files = {plots / f"{name}.svg": content for name, content in zip(PLOTS, drawn)}

    read = [bench.table for bench in benches.values()] + [clock_table, weight_table, transfer.table]
    read += [table for table in (large_table, signoff_table, pins_table) if table is not None]
    sweep = benches["sweep"].at_points("dnl_full_lsb")
    sweep_worst = greatest(sweep)
    codes, step = benches["codes"], benches["step"]
    lines = ["Tap multiplier datasheet", "========================", ""]
    lines += paragraph(
        f"This page is generated. {literal(COMMAND)} (``make datasheet``) writes it and its plots from the tables "
        f"in {literal(place(tables) + '/')}: {', '.join(table.name for table in read)}. The characterisation "
        f"writes the bench tables, and signoff_values.csv is the sign-off command's table of row values. "
        f"Sources names the run that made each table. Edit the tables or the generator, not this page.")
    lines += function_section() + ports_section()
    lines += signoff_section(signoff_table, readings, rows)
    lines += characteristics_section(benches, rows)
    lines += paragraph(
        f"The worst point of {literal('sweep.dnl_full_lsb')} is {describe(sweep_worst)}, "
        f"{amount(sweep[sweep_worst], 'dnl_full_lsb')}. The transfer at that point is plotted below.")
    lines += figure_block("transfer", source, f"DNL and INL against code at the worst point of "
                                              f"{literal('sweep.dnl_full_lsb')} ({escape(transfer.table.source)}"
                                              + (f"; {escape(' '.join(transfer.table.notes))}"
                                                 if transfer.table.notes else "") + ").")
    lines += figure_block("corners", source, f"{literal('codes.fs_error_pct')} and {literal('step.settle_ns')} "
                                             f"over the 45 points ({escape(codes.table.source)}; "
                                             f"{escape(step.table.source)}).")
    lines += supply_section(benches)
    lines += montecarlo_section(benches, rows, samples, large_table, large, source)
    lines += clock_section(clock_table, errors, clock_limit, source)
    lines += weight_section(weight_table, worst_values, weight_yield(study, rows), rows, samples, source)
    lines += layout_section(signoff_table, readings, rows, pins_table, pins)
    lines += sources_section(read)
    while lines[-1] == "":
        lines.pop()
    files[output] = ("\n".join(lines) + "\n").encode()
    return files


def write(files):
    """Stages every file beside its place before moving any of them into place."""
    staged = {}
    for path, content in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        staged[path] = path.with_name(path.name + ".new")
        staged[path].write_bytes(content)
    for path, temporary in staged.items():
        os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--tables", default=str(TABLES), help="folder of the tables")
    parser.add_argument("--output", default=str(OUTPUT), help="the page; its plots go into the folder of its stem")
    arguments = parser.parse_args(argv)
    try:
        files = generate(arguments.tables, arguments.output)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    write(files)
    for path in files:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
