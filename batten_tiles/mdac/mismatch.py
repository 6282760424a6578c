"""Pair mismatch of the thick-oxide devices in the kit's Monte Carlo models, and its Pelgrom fit."""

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

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "mismatch"
BUILD = ROOT / "build" / "mismatch"
DEFAULT = Path(__file__).with_name("mismatch.toml")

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
            "seed", "sigma_pct", "fitted_pct"}
INTEGERS = {"samples", "seed"}
ERRORS = {"a_vt_error_mv_um", "a_beta_error_pct_um"}


def _number(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    text = f"{float(value):.6g}"
    return text if re.search(r"[.e]", text) else f"{text}.0"


def fit_text(fits, run):
    lines = ["# generated by make mismatch (python -m batten_tiles.mdac.mismatch); edits are overwritten",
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


def load_fit(path=DEFAULT):
    """The fitted pair coefficients per device type, as {"nfet": DeviceFit, "pfet": DeviceFit}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read the mismatch fit {path}: {error.strerror or error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is not valid TOML: {error}") from None

    fits = {}
    for kind, model in MODELS.items():
        table = data.get(kind)
        if not isinstance(table, dict):
            raise ValueError(f"{path}: no [{kind}] table")
        missing = [key for key in ("model", *COEFFICIENTS, "point") if key not in table]
        if missing:
            raise ValueError(f"{path}: [{kind}] has no {', '.join(missing)}")
        if table["model"] != model:
            raise ValueError(f"{path}: [{kind}] model is {table['model']!r}, not {model}")
        coefficients = {key: _checked(table[key], key, f"{path} [{kind}]") for key in COEFFICIENTS}
        rows = table["point"]
        if not isinstance(rows, list) or not rows:
            raise ValueError(f"{path}: [{kind}] has no [[{kind}.point]] entries")
        points = []
        for number, row in enumerate(rows, 1):
            where = f"{path} [[{kind}.point]] {number}"
            if not isinstance(row, dict):
                raise ValueError(f"{where} is not a table")
            missing = [key for key in POINT_KEYS if key not in row]
            if missing:
                raise ValueError(f"{where} has no {', '.join(missing)}")
            points.append({key: _checked(row[key], key, where) for key in POINT_KEYS})
        fits[kind] = DeviceFit(model, **coefficients, points=tuple(points))
    return fits


# command

def main(folder=BUILD, output=DEFAULT):
    started = time.monotonic()
    version = ngspice_version()
    measurements = bench(folder=folder)
    fits = {kind: fit_device(kind, measurements) for kind in MODELS}
    seeds = [point.seed for point in POINTS]
    run = {"date": datetime.date.today().isoformat(), "ngspice": version, "samples": PAIRS,
           "seeds": f"{min(seeds)} to {max(seeds)}"}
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


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD)
    except BenchError as error:
        sys.exit(f"mismatch bench: {error}")
