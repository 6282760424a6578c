"""Pair mismatch of the thick-oxide devices in the kit's Monte Carlo models, and its Pelgrom fit."""

import argparse
import dataclasses
import datetime
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np
from scipy.optimize import curve_fit

from batten_tiles import rules
from batten_tiles.primitives.resistor import resistor_model

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "mismatch"
BUILD = ROOT / "build" / "mismatch"
DEFAULT = Path(__file__).with_name("mismatch.toml")
RESISTOR_DEFAULT = Path(__file__).with_name("resistor_mismatch.toml")

PAIRS = 1000
WORKERS = 6
GATE_STEP = 1e-3
FIRST_SEED = 101

MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
POLARITY = {"nfet": 1, "pfet": -1}
DRAIN_VOLTAGE = 1.0


@dataclasses.dataclass(frozen=True)
class Point:
    kind: str
    w_um: float
    l_um: float
    current_ua: float
    seed: int

    @property
    def name(self):
        text = f"{self.kind}_w{self.w_um:g}_l{self.l_um:g}_i{self.current_ua:g}u"
        return text.replace(".", "p")


def _points():
    nfet = [(w, l, i) for w, l in [(0.42, 0.5), (1, 1), (2, 4), (3, 8), (6, 16)] for i in (1, 4, 30)]
    pfet = [(w, l, i) for w, l in [(0.42, 0.5), (1, 1), (4, 4)] for i in (0.3, 2, 20)]
    grid = [("nfet", *point) for point in nfet] + [("pfet", *point) for point in pfet]

    # a seed of its own per point: with one seed, the points of one geometry would share their
    # threshold draws and their sampling errors would move together in the fit
    return tuple(Point(kind, float(w), float(l), float(current), FIRST_SEED + index)
                 for index, (kind, w, l, current) in enumerate(grid))


POINTS = _points()


@dataclasses.dataclass(frozen=True)
class Measurement:
    point: Point
    vgs_v: float
    nominal_ua: float
    gm_over_i_per_v: float
    samples: int
    sigma_pct: float
    member_correlation: float
    spread_ratio: float


class BenchError(RuntimeError):
    pass


# decks

def kit():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set; the bench needs the sky130A kit")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A"
    if not (folder / "libs.tech" / "combined" / "continuous" / "models_fet.spice").is_file():
        raise BenchError(f"no continuous models under {folder}/libs.tech/combined")
    return folder


def _template(name):
    return Template((BENCHES / name).read_text())


def _header(mismatch, seed):
    return _template("header.spice").substitute(kit=kit(), mismatch=int(mismatch), seed=seed).rstrip("\n")


def nominal_deck(point):
    polarity = POLARITY[point.kind]
    reference = "0 g" if polarity > 0 else "g 0"
    return _template("nominal.sp").substitute(
        model=MODELS[point.kind], w=f"{point.w_um:g}", l=f"{point.l_um:g}", current=f"{point.current_ua:g}u",
        header=_header(False, point.seed), reference=reference,
        vds=f"{polarity * DRAIN_VOLTAGE:g}", step=f"{GATE_STEP:g}")


def pairs_deck(point, vgs, count=PAIRS):
    model = MODELS[point.kind]
    vds = f"{POLARITY[point.kind] * DRAIN_VOLTAGE:g}"
    size = f"w={point.w_um:g} l={point.l_um:g}"
    pairs, prints = [], []
    for k in range(count):
        for side in "ab":
            pairs.append(f"x{side}{k} d{side}{k} g 0 0 {model} {size}")
            pairs.append(f"v{side}{k} d{side}{k} 0 {vds}")
        prints.append(f"print i(va{k}) i(vb{k})")
    return _template("pairs.sp").substitute(
        count=count, model=model, w=f"{point.w_um:g}", l=f"{point.l_um:g}", vgs=f"{vgs:.9g}", vds=vds,
        header=_header(True, point.seed), pairs="\n".join(pairs), prints="\n".join(prints))


# runs

# start-up settings of the sign-off runs; hsa is the kit's compatibility mode
SPICEINIT = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                       "set ngbehavior=hsa"]) + "\n"

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open|^undefined parameter|"
                   r"too (few|many) parameters|is not available|no convergence", re.I)
VALUE = re.compile(r"^\s*([a-z_][\w()]*)\s*=\s*(\S+)\s*$", re.I | re.M)


def run_ngspice(deck, folder, stem):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{stem}.sp").write_text(deck)
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / f"{stem}.log"
    log.write_text(done.stdout)
    errors = [line.strip()[:200] for line in done.stdout.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        found = "; ".join(errors[:3]) or f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {log}: {found}")
    return {name.lower(): text for name, text in VALUE.findall(done.stdout)}


def _value(values, name, log):
    try:
        value = float(values[name])
    except KeyError:
        raise BenchError(f"{log}: no value of {name}") from None
    except ValueError:
        raise BenchError(f"{log}: {name} = {values[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{log}: {name} = {value}")
    return value


def nominal(point, folder):
    values = run_ngspice(nominal_deck(point), folder, "nominal")
    log = folder / "nominal.log"
    polarity = POLARITY[point.kind]
    vgs = _value(values, "vgs", log)
    currents = [-polarity * _value(values, name, log) for name in ("id", "id_up", "id_down")]
    if min(currents) <= 0:
        raise BenchError(f"{log}: drain currents {currents} are not all of the device's sign")
    gm_over_i = polarity * (math.log(currents[1]) - math.log(currents[2])) / (2 * GATE_STEP)
    if not polarity * vgs > 0 or not gm_over_i > 0:
        raise BenchError(f"{log}: vgs = {vgs:g} V and gm/I = {gm_over_i:g} /V are not an operating point")
    return vgs, currents[0], gm_over_i


def pair_currents(point, vgs, folder, count=PAIRS):
    values = run_ngspice(pairs_deck(point, vgs, count), folder, "pairs")
    log = folder / "pairs.log"
    polarity = POLARITY[point.kind]
    first = np.array([-polarity * _value(values, f"i(va{k})", log) for k in range(count)])
    second = np.array([-polarity * _value(values, f"i(vb{k})", log) for k in range(count)])
    if min(first.min(), second.min()) <= 0:
        raise BenchError(f"{log}: a drain current is not of the device's sign")
    return first, second


def independence(first, second, where):
    """Correlation of the two members of a pair, and the pair spread over sqrt(2) times the spread of
    single devices. Independent draws give 0 and 1; a shared or missing draw raises BenchError."""
    count = len(first)
    difference = np.log(first / second)
    single = np.log(np.concatenate([first, second]))
    if not difference.std() > 0 or len(np.unique(np.round(difference, 12))) < 0.9 * count:
        raise BenchError(f"{where}: the pairs do not differ from one another; mismatch is off or shared")
    if not single.std() > 0:
        raise BenchError(f"{where}: every device draws the same mismatch")

    # bounds at 4 standard errors of a sample of this size
    correlation = float(np.corrcoef(first, second)[0, 1])
    ratio = float(difference.std(ddof=1) / (math.sqrt(2) * single.std(ddof=1)))
    if abs(correlation) > 4 / math.sqrt(count):
        raise BenchError(f"{where}: the members of a pair are correlated (r = {correlation:.3f})")
    if abs(ratio - 1) > 4 / math.sqrt(count):
        raise BenchError(f"{where}: the pair spread is {ratio:.3f} times sqrt(2) of the single spread")
    return correlation, ratio


def measure(point, folder=BUILD, count=PAIRS):
    folder = Path(folder) / point.name
    vgs, current, gm_over_i = nominal(point, folder)
    first, second = pair_currents(point, vgs, folder, count)
    correlation, ratio = independence(first, second, folder / "pairs.log")
    relative = (first - second) / ((first + second) / 2)
    return Measurement(point, vgs, current * 1e6, gm_over_i, count, 100 * float(relative.std(ddof=1)),
                       correlation, ratio)


def bench(points=POINTS, folder=BUILD, count=PAIRS, workers=WORKERS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda point: measure(point, folder, count), points))


def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    found = re.search(r"ngspice-(\S+)", done.stdout)
    if not found:
        raise BenchError(f"ngspice -v names no version: {done.stdout.strip()[:200]}")
    return f"ngspice-{found[1]}"


# fit

def pair_sigma_pct(w_um, l_um, gm_over_i_per_v, a_vt_mv_um, a_beta_pct_um):
    """Sigma of dI/I of a pair in %, with the pair coefficients: sigma(dVT) = A_VT / sqrt(W L)."""
    threshold = 0.1 * gm_over_i_per_v * a_vt_mv_um
    return np.sqrt(threshold ** 2 + a_beta_pct_um ** 2) / np.sqrt(np.multiply(w_um, l_um))


def fit(w_um, l_um, gm_over_i_per_v, sigma_pct, samples):
    """Weighted least squares of pair sigmas; returns A_VT, its error, A_beta, its error.

    Each sigma weighs by its own standard error, sigma / sqrt(2 (n - 1)), so the fit works in relative
    terms; the errors are scaled by the scatter of the residuals."""
    geometry = np.vstack([np.asarray(w_um, float), np.asarray(l_um, float), np.asarray(gm_over_i_per_v, float)])
    sigma_pct = np.asarray(sigma_pct, float)
    if len(sigma_pct) < 3:
        raise ValueError("a fit of two coefficients needs three or more points")
    error = sigma_pct / np.sqrt(2 * (np.asarray(samples, float) - 1))

    # start from the threshold term alone
    scaled = sigma_pct * np.sqrt(geometry[0] * geometry[1])
    start = [float(np.median(scaled / (0.1 * geometry[2]))), 0.1 * float(scaled.min())]

    values, covariance = curve_fit(lambda x, a_vt, a_beta: pair_sigma_pct(*x, a_vt, a_beta), geometry, sigma_pct,
                                   p0=start, sigma=error, bounds=([0, 0], [np.inf, np.inf]))
    errors = np.sqrt(np.diag(covariance))
    return float(values[0]), float(errors[0]), float(values[1]), float(errors[1])


@dataclasses.dataclass(frozen=True)
class DeviceFit:
    model: str
    a_vt_mv_um: float
    a_vt_error_mv_um: float
    a_beta_pct_um: float
    a_beta_error_pct_um: float
    points: tuple = ()

    def sigma_pct(self, w_um, l_um, gm_over_i_per_v):
        """Sigma of dI/I, in %, of a pair of W x L devices at the given gm/I."""
        if not min(w_um, l_um, gm_over_i_per_v) > 0:
            raise ValueError(f"w = {w_um}, l = {l_um} and gm/I = {gm_over_i_per_v} must all be above zero")
        return float(pair_sigma_pct(w_um, l_um, gm_over_i_per_v, self.a_vt_mv_um, self.a_beta_pct_um))


def fit_device(kind, measurements):
    chosen = [one for one in measurements if one.point.kind == kind]
    columns = [[one.point.w_um for one in chosen], [one.point.l_um for one in chosen],
               [one.gm_over_i_per_v for one in chosen], [one.sigma_pct for one in chosen],
               [one.samples for one in chosen]]
    a_vt, a_vt_error, a_beta, a_beta_error = fit(*columns)
    device = DeviceFit(MODELS[kind], a_vt, a_vt_error, a_beta, a_beta_error)
    points = []
    for one in chosen:
        fitted = device.sigma_pct(one.point.w_um, one.point.l_um, one.gm_over_i_per_v)
        points.append({
            "w_um": one.point.w_um, "l_um": one.point.l_um, "current_ua": one.point.current_ua,
            "vgs_v": one.vgs_v, "gm_over_i_per_v": one.gm_over_i_per_v, "samples": one.samples,
            "seed": one.point.seed, "sigma_pct": one.sigma_pct, "fitted_pct": fitted,
            "residual_pct": one.sigma_pct - fitted})
    return dataclasses.replace(device, points=tuple(points))


# data file

COEFFICIENTS = ("a_vt_mv_um", "a_vt_error_mv_um", "a_beta_pct_um", "a_beta_error_pct_um")
POINT_KEYS = ("w_um", "l_um", "current_ua", "vgs_v", "gm_over_i_per_v", "samples", "seed",
              "sigma_pct", "fitted_pct", "residual_pct")
POSITIVE = {"a_vt_mv_um", "a_beta_pct_um", "w_um", "l_um", "current_ua", "gm_over_i_per_v", "samples",
            "seed", "sigma_pct", "fitted_pct", "a_pair_pct_um", "kit_pct_um", "nominal_kohm"}
INTEGERS = {"samples", "seed"}
ERRORS = {"a_vt_error_mv_um", "a_beta_error_pct_um", "a_pair_error_pct_um"}


def _number(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    text = f"{float(value):.6g}"
    return text if re.search(r"[.e]", text) else f"{text}.0"


def fit_text(fits, run):
    lines = ["# generated by make mismatch (python -m batten_tiles.mismatch mos); edits are overwritten",
             f"# run of {run['date']} with {run['ngspice']}, tt corner at 27 C, {run['samples']} pairs per point,",
             f"# seeds {run['seeds']}, one seed per point in the order below", ""]
    for kind, device in fits.items():
        lines += [f"[{kind}]", f'model = "{device.model}"']
        lines += [f"{key} = {_number(getattr(device, key))}" for key in COEFFICIENTS]
        for point in device.points:
            lines += ["", f"[[{kind}.point]]"] + [f"{key} = {_number(point[key])}" for key in POINT_KEYS]
        lines.append("")
    return "\n".join(lines)


def _checked(value, key, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: {key} = {value!r} is not a number")
    if key in INTEGERS and not isinstance(value, int):
        raise ValueError(f"{where}: {key} = {value!r} is not a whole number")
    if key in POSITIVE and value <= 0:
        raise ValueError(f"{where}: {key} = {value!r} must be above zero")
    if key in ERRORS and value < 0:
        raise ValueError(f"{where}: {key} = {value!r} is negative")
    return value


def _read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read the mismatch fit {path}: {error.strerror or error}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is not valid TOML: {error}") from None


def _table(path, data, name, model, coefficients, point_keys):
    """The coefficients and the points of table [name], each checked."""
    table = data.get(name)
    if not isinstance(table, dict):
        raise ValueError(f"{path}: no [{name}] table")
    missing = [key for key in ("model", *coefficients, "point") if key not in table]
    if missing:
        raise ValueError(f"{path}: [{name}] has no {', '.join(missing)}")
    if table["model"] != model:
        raise ValueError(f"{path}: [{name}] model is {table['model']!r}, not {model}")
    values = {key: _checked(table[key], key, f"{path} [{name}]") for key in coefficients}
    rows = table["point"]
    if not isinstance(rows, list) or not rows:
        raise ValueError(f"{path}: [{name}] has no [[{name}.point]] entries")
    points = []
    for number, row in enumerate(rows, 1):
        where = f"{path} [[{name}.point]] {number}"
        if not isinstance(row, dict):
            raise ValueError(f"{where} is not a table")
        missing = [key for key in point_keys if key not in row]
        if missing:
            raise ValueError(f"{where} has no {', '.join(missing)}")
        points.append({key: _checked(row[key], key, where) for key in point_keys})
    return values, tuple(points)


def load_fit(path=DEFAULT):
    """The fitted pair coefficients per device type, as {"nfet": DeviceFit, "pfet": DeviceFit}."""
    data = _read(path)
    fits = {}
    for kind, model in MODELS.items():
        coefficients, points = _table(path, data, kind, model, COEFFICIENTS, POINT_KEYS)
        fits[kind] = DeviceFit(model, **coefficients, points=points)
    return fits


# resistor pairs

RESISTOR = "sky130_fd_pr__res_xhigh_po"
RESISTOR_VOLTAGE = 0.1
RESISTOR_LENGTHS = (10.0, 50.0, 200.0)
FIRST_RESISTOR_SEED = 201
KIT_TERM = "sw_mm_sky130_fd_pr__res_xhigh_po"


@dataclasses.dataclass(frozen=True)
class ResistorPoint:
    w_um: float
    l_um: float
    seed: int

    @property
    def name(self):
        return f"res_xhigh_po_w{self.w_um:g}_l{self.l_um:g}".replace(".", "p")


RESISTOR_POINTS = tuple(ResistorPoint(w, l, FIRST_RESISTOR_SEED + index) for index, (w, l) in
                        enumerate((w, l) for w in rules.RESISTOR_WIDTHS for l in RESISTOR_LENGTHS))


@dataclasses.dataclass(frozen=True)
class ResistorMeasurement:
    point: ResistorPoint
    nominal_kohm: float
    samples: int
    sigma_pct: float
    member_correlation: float
    spread_ratio: float


def resistor_deck(point, count, mismatch):
    model = resistor_model(point.w_um)
    pairs, prints = [], []
    for k in range(count):
        for side in "ab":
            pairs.append(f"x{side}{k} {side}{k} 0 0 {model} l={point.l_um:g}")
            pairs.append(f"v{side}{k} {side}{k} 0 {RESISTOR_VOLTAGE:g}")
        prints.append(f"print i(va{k}) i(vb{k})")
    return _template("resistor_pairs.sp").substitute(
        count=count, model=model, l=f"{point.l_um:g}", voltage=f"{RESISTOR_VOLTAGE:g}",
        state="on" if mismatch else "off", header=_header(mismatch, point.seed),
        pairs="\n".join(pairs), prints="\n".join(prints))


def resistor_currents(point, folder, count, mismatch):
    stem = "pairs" if mismatch else "nominal"
    values = run_ngspice(resistor_deck(point, count, mismatch), folder, stem)
    log = folder / f"{stem}.log"
    first = np.array([-_value(values, f"i(va{k})", log) for k in range(count)])
    second = np.array([-_value(values, f"i(vb{k})", log) for k in range(count)])
    if min(first.min(), second.min()) <= 0:
        raise BenchError(f"{log}: a resistor current does not flow from its source")
    return first, second


def measure_resistor(point, folder=BUILD, count=PAIRS):
    folder = Path(folder) / point.name
    first, second = resistor_currents(point, folder, 1, False)
    if not math.isclose(first[0], second[0], rel_tol=1e-9):
        raise BenchError(f"{folder / 'nominal.log'}: two resistors differ with mismatch off")
    nominal_kohm = RESISTOR_VOLTAGE / first[0] * 1e-3
    first, second = resistor_currents(point, folder, count, True)
    correlation, ratio = independence(first, second, folder / "pairs.log")
    relative = (first - second) / ((first + second) / 2)
    return ResistorMeasurement(point, nominal_kohm, count, 100 * float(relative.std(ddof=1)), correlation, ratio)


def resistor_bench(points=RESISTOR_POINTS, folder=BUILD, count=PAIRS, workers=WORKERS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda point: measure_resistor(point, folder, count), points))


def kit_resistor_coefficient(path=None):
    """Body mismatch of one res_xhigh_po in the kit's models, in % um: its sigma of dR/R is this
    over sqrt(W L)."""
    path = Path(path) if path is not None else kit() / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit's mismatch terms in {path}: {error.strerror or error}") from None
    found = re.findall(rf"^\+?\s*{KIT_TERM}\s*=\s*([^\s;]+)", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{path}: {KIT_TERM} is stated {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{path}: {KIT_TERM} = {found[0]!r} is not a number") from None
    if not 0 < value < 1:
        raise BenchError(f"{path}: {KIT_TERM} = {value:g} is not a fraction")
    return 100 * value


def resistor_sigma_pct(w_um, l_um, a_pct_um):
    """Sigma of dR/R of a pair in %, with the pair coefficient: A / sqrt(W L)."""
    return a_pct_um / np.sqrt(np.multiply(w_um, l_um))


def fit_resistor(w_um, l_um, sigma_pct, samples):
    """Weighted least squares of pair sigmas against A / sqrt(W L); returns A and its error.

    Each sigma weighs by its own standard error, as in fit(), and the error is scaled by the scatter
    of the residuals."""
    columns = [np.asarray(column, float) for column in (w_um, l_um, sigma_pct, samples)]
    if len({len(column) for column in columns}) != 1:
        raise ValueError("the columns of a fit must have equal lengths")
    w_um, l_um, sigma_pct, samples = columns
    if len(sigma_pct) < 2:
        raise ValueError("a fit of one coefficient and its error needs two or more points")
    if not (np.all(np.isfinite(np.vstack(columns))) and min(w_um.min(), l_um.min(), sigma_pct.min()) > 0
            and samples.min() > 1):
        raise ValueError("every w, l and sigma must be above zero, and every sample count above one")
    error = sigma_pct / np.sqrt(2 * (samples - 1))
    shape = 1 / np.sqrt(w_um * l_um)
    weight = 1 / error ** 2
    a = float(np.sum(weight * shape * sigma_pct) / np.sum(weight * shape ** 2))
    scatter = float(np.sum(weight * (sigma_pct - a * shape) ** 2) / (len(sigma_pct) - 1))
    return a, math.sqrt(scatter / float(np.sum(weight * shape ** 2)))


@dataclasses.dataclass(frozen=True)
class ResistorFit:
    model: str
    a_pair_pct_um: float
    a_pair_error_pct_um: float
    kit_pct_um: float
    points: tuple = ()

    @property
    def a_single_pct_um(self):
        """The fitted term of one resistor, which compares with the kit's."""
        return self.a_pair_pct_um / math.sqrt(2)

    def sigma_pct(self, w_um, l_um):
        """Sigma of dR/R, in %, between two res_xhigh_po bodies of W x L."""
        if not min(w_um, l_um) > 0:
            raise ValueError(f"w = {w_um} and l = {l_um} must both be above zero")
        return float(resistor_sigma_pct(w_um, l_um, self.a_pair_pct_um))


def fit_resistor_device(measurements, kit_pct_um):
    columns = [[one.point.w_um for one in measurements], [one.point.l_um for one in measurements],
               [one.sigma_pct for one in measurements], [one.samples for one in measurements]]
    a, a_error = fit_resistor(*columns)
    device = ResistorFit(RESISTOR, a, a_error, kit_pct_um)
    points = []
    for one in measurements:
        fitted = device.sigma_pct(one.point.w_um, one.point.l_um)
        points.append({
            "w_um": one.point.w_um, "l_um": one.point.l_um, "nominal_kohm": one.nominal_kohm,
            "samples": one.samples, "seed": one.point.seed, "sigma_pct": one.sigma_pct, "fitted_pct": fitted,
            "residual_pct": one.sigma_pct - fitted})
    return dataclasses.replace(device, points=tuple(points))


RESISTOR_COEFFICIENTS = ("a_pair_pct_um", "a_pair_error_pct_um", "kit_pct_um")
RESISTOR_POINT_KEYS = ("w_um", "l_um", "nominal_kohm", "samples", "seed", "sigma_pct", "fitted_pct",
                       "residual_pct")


def resistor_fit_text(device, run):
    lines = ["# generated by make mismatch (python -m batten_tiles.mismatch resistor); edits are overwritten",
             f"# run of {run['date']} with {run['ngspice']}, tt corner at 27 C, {run['samples']} pairs per point "
             f"at {RESISTOR_VOLTAGE:g} V,",
             f"# seeds {run['seeds']}, one seed per point in the order below. a_pair_pct_um is the fitted term",
             f"# of a pair, and kit_pct_um the kit's term of one resistor ({KIT_TERM})", "",
             "[res_xhigh_po]", f'model = "{device.model}"']
    lines += [f"{key} = {_number(getattr(device, key))}" for key in RESISTOR_COEFFICIENTS]
    for point in device.points:
        lines += ["", "[[res_xhigh_po.point]]"] + [f"{key} = {_number(point[key])}" for key in RESISTOR_POINT_KEYS]
    lines.append("")
    return "\n".join(lines)


def load_resistor_fit(path=RESISTOR_DEFAULT):
    """The fitted pair coefficient of res_xhigh_po beside the kit's term of one resistor."""
    coefficients, points = _table(path, _read(path), "res_xhigh_po", RESISTOR, RESISTOR_COEFFICIENTS,
                                  RESISTOR_POINT_KEYS)
    return ResistorFit(RESISTOR, **coefficients, points=points)


# command

def _run(points, samples):
    seeds = [point.seed for point in points]
    return {"date": datetime.date.today().isoformat(), "ngspice": ngspice_version(), "samples": samples,
            "seeds": f"{min(seeds)} to {max(seeds)}"}


def main_mos(folder=BUILD, output=DEFAULT, workers=WORKERS):
    started = time.monotonic()
    run = _run(POINTS, PAIRS)
    measurements = bench(folder=folder, workers=workers)
    fits = {kind: fit_device(kind, measurements) for kind in MODELS}
    Path(output).write_text(fit_text(fits, run))
    load_fit(output)

    for one in measurements:
        print(f"{one.point.name:28s} vgs {one.vgs_v:8.4f} V  id {one.nominal_ua:7.3f} uA  "
              f"gm/I {one.gm_over_i_per_v:6.2f} /V  sigma {one.sigma_pct:7.3f} %  r {one.member_correlation:+.3f}  spread ratio {one.spread_ratio:.3f}")
    for kind, device in fits.items():
        print(f"{kind}: A_VT = {device.a_vt_mv_um:.3f} +- {device.a_vt_error_mv_um:.3f} mV um, "
              f"A_beta = {device.a_beta_pct_um:.3f} +- {device.a_beta_error_pct_um:.3f} % um")
    print(f"wrote {output} in {time.monotonic() - started:.0f} s")
    return fits


def main_resistor(folder=BUILD, output=RESISTOR_DEFAULT, workers=WORKERS):
    started = time.monotonic()
    run = _run(RESISTOR_POINTS, PAIRS)
    kit_pct_um = kit_resistor_coefficient()
    measurements = resistor_bench(folder=folder, workers=workers)
    device = fit_resistor_device(measurements, kit_pct_um)
    Path(output).write_text(resistor_fit_text(device, run))
    load_resistor_fit(output)

    for one in measurements:
        print(f"{one.point.name:28s} R {one.nominal_kohm:10.3f} kohm  sigma {one.sigma_pct:7.3f} %  "
              f"r {one.member_correlation:+.3f}  spread ratio {one.spread_ratio:.3f}")
    print(f"res_xhigh_po: A = {device.a_pair_pct_um:.3f} +- {device.a_pair_error_pct_um:.3f} % um a pair, "
          f"{device.a_single_pct_um:.3f} % um a resistor against the kit's {kit_pct_um:.3f} % um")
    print(f"wrote {output} in {time.monotonic() - started:.0f} s")
    return device


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batten_tiles.mismatch")
    parser.add_argument("devices", choices=("mos", "resistor"))
    parser.add_argument("folder", nargs="?", default=str(BUILD))
    parser.add_argument("--jobs", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error(f"--jobs {arguments.jobs} must be 1 or more")
    if arguments.devices == "mos":
        return main_mos(Path(arguments.folder), workers=arguments.jobs)
    return main_resistor(Path(arguments.folder), workers=arguments.jobs)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"mismatch bench: {error}")
