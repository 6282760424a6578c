"""The Verilog-A model of the tap multiplier held to its extracted netlist at every code, both signs and
three pairs of weight currents: python -m batten_tiles.views.modelcheck NETLIST MODEL"""

import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from batten_tiles.mismatch import ERROR, SPICEINIT, BenchError, kit
from batten_tiles.measure.codes import MeasureError, parse_number

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "tap_mdac" / "modelcheck.sp"
HEADER = ROOT / "benches" / "mismatch" / "header.spice"
WORK = ROOT / "build" / "modelcheck"

BITS = 7
CODES = 1 << BITS
UA = 1e-6

# (iw1, iw2) in uA, as the deck sweeps them
SETS = ((8, 8), (4, 4), (8, 6))
COLUMNS = ("v-sweep", "sign", "weight1", "weight2", "into_p", "into_m", "pin1", "pin2")
WEIGHT_TOLERANCE = 1e-3

SUBCIRCUIT = """.subckt tap_mdac x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd vss
ndut x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd vss tap_mdac_model
.model tap_mdac_model tap_mdac
.ends
"""


class ModelCheckError(Exception):
    """The check cannot decide: a file is missing, ngspice failed, or what it wrote is garbled."""


@dataclass(frozen=True)
class Transfer:
    """Y in A, indexed [s][code], and the weight pin voltages at code 0 with s = 0."""
    y: np.ndarray
    pin1: float
    pin2: float


@dataclass(frozen=True)
class Verdict:
    weights: tuple
    difference: float
    code: int
    sign: int
    gain: float
    limit: float

    @property
    def passed(self):
        return abs(self.difference) <= self.limit


def set_name(weights):
    return f"iw1 {weights[0]:g} uA, iw2 {weights[1]:g} uA"


def data_name(weights):
    return f"iw_{weights[0]:g}_{weights[1]:g}.dat"


def limit(weights):
    """A quarter of the smaller weight current of the set, in A."""
    return min(weights) / 4 * UA


# equation (9)

def equation9(codes, sign, iw1, iw2):
    """Y in A at each code, with iw1 and iw2 in A feeding bits 0 to 2 and bits 3 to 6."""
    codes = np.asarray(codes, int)
    steered = ((codes[:, None] >> np.arange(BITS)) & 1) ^ sign
    bit_currents = np.where(np.arange(BITS) < 3, iw1, iw2) / 8 * 2.0 ** np.arange(BITS)
    return ((1 - 2 * steered) * bit_currents).sum(axis=1)


# reading

def _whole(value, name, where):
    if abs(value - round(value)) > 1e-6:
        raise ModelCheckError(f"{where}: {name} {value!r} is not a whole number")
    return int(round(value))


def _spans(codes):
    spans = []
    for code in codes:
        if spans and code == spans[-1][1] + 1:
            spans[-1][1] = code
        else:
            spans.append([code, code])
    return ", ".join(str(first) if first == last else f"{first}..{last}" for first, last in spans)


def read_transfer(path, weights):
    """The transfer that the deck wrote for one set, checked against the set's weight currents."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelCheckError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelCheckError(f"{path}: cannot read: {error}") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]

    # comments may lead, as in a table kept as a test case; the deck writes none
    while lines and lines[0][1].lstrip().startswith("#"):
        lines = lines[1:]
    if not lines:
        raise ModelCheckError(f"{path}: holds no point")
    number, header = lines[0]
    if tuple(header.split()) != COLUMNS:
        raise ModelCheckError(f"{path}:{number}: columns {' '.join(header.split())!r}, "
                              f"expected {' '.join(COLUMNS)!r}")
    if len(lines) == 1:
        raise ModelCheckError(f"{path}: holds no point")

    y = np.full((2, CODES), np.nan)
    pins = {}
    for number, line in lines[1:]:
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ModelCheckError(f"{where}: expected {len(COLUMNS)} fields, found {len(fields)}")
        try:
            values = [parse_number(field, where) for field in fields]
        except MeasureError as error:
            raise ModelCheckError(str(error)) from None
        code = _whole(values[0], "code", where)
        sign = _whole(values[1], "sign", where)
        if sign not in (0, 1):
            raise ModelCheckError(f"{where}: sign {sign} is neither 0 nor 1")
        if not 0 <= code < CODES:
            raise ModelCheckError(f"{where}: code {code} is outside 0..{CODES - 1}")
        for column, weight in zip((2, 3), weights):
            if abs(values[column] - weight * UA) > WEIGHT_TOLERANCE * weight * UA:
                raise ModelCheckError(f"{where}: {COLUMNS[column]} is {values[column] / UA:g} uA, "
                                      f"not the set's {weight:g} uA")
        if not math.isnan(y[sign, code]):
            raise ModelCheckError(f"{where}: code {code} with s = {sign} appears twice")
        y[sign, code] = values[4] - values[5]
        if (sign, code) == (0, 0):
            pins = {"pin1": values[6], "pin2": values[7]}

    for sign in (0, 1):
        missing = [code for code in range(CODES) if math.isnan(y[sign, code])]
        if len(missing) == 1:
            raise ModelCheckError(f"{path}: s = {sign}: code {missing[0]} is missing")
        if missing:
            raise ModelCheckError(f"{path}: s = {sign}: codes {_spans(missing)} are missing")
    return Transfer(y, **pins)


# judging

def judge(model, extracted, weights):
    """The worst difference of Y, model less extracted, over both signs and all codes of one set. The
    first of equal differences is taken, s = 0 before s = 1 and codes upwards."""
    model = np.asarray(model, float)
    extracted = np.asarray(extracted, float)
    if model.shape != (2, CODES) or extracted.shape != (2, CODES):
        raise ModelCheckError(f"{set_name(weights)}: expected 2 x {CODES} points, found {model.shape} "
                              f"and {extracted.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(extracted))):
        raise ModelCheckError(f"{set_name(weights)}: a point is not a finite value")
    power = float(np.sum(extracted ** 2))
    if power == 0:
        raise ModelCheckError(f"{set_name(weights)}: the extracted block gives no output at any code")

    difference = model - extracted
    index = int(np.argmax(np.abs(difference).ravel()))
    sign, code = divmod(index, CODES)

    # least-squares gain of the model against the block, which tells a scaled, swapped or sign-blind
    # model apart; rounding it here keeps -0.00 out of the report
    gain = round(float(np.sum(model * extracted)) / power, 2) + 0.0
    return Verdict(tuple(weights), float(difference[sign, code]), code, sign, gain, limit(weights))


def report_line(verdict):
    return (f"{set_name(verdict.weights)}: worst {verdict.difference / UA:+.3f} uA at code {verdict.code}, "
            f"s = {verdict.sign} (limit {verdict.limit / UA:.3f} uA), gain {verdict.gain:.2f}: "
            f"{'PASS' if verdict.passed else 'FAIL'}")


def pins_line(weights, model, extracted):
    return (f"{set_name(weights)}: weight pins at {extracted.pin1:.3f} V and {extracted.pin2:.3f} V, "
            f"model {model.pin1:.3f} V and {model.pin2:.3f} V")


# runs

def deck(netlist, model=None):
    header = Template(HEADER.read_text()).substitute(kit=kit(), mismatch=0, seed=1).rstrip("\n")
    osdi = f"pre_osdi {Path(model).resolve()}" if model else ""
    return Template(DECK.read_text()).substitute(header=header, netlist=Path(netlist).resolve(), osdi=osdi)


def run(netlist, folder, model=None):
    """{weights: Transfer} of one netlist, from one ngspice run in its own folder."""
    try:
        text = deck(netlist, model)
    except BenchError as error:
        raise ModelCheckError(str(error)) from None

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "modelcheck.sp").write_text(text)
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    try:
        done = subprocess.run(["ngspice", "-b", "modelcheck.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise ModelCheckError("ngspice is not on PATH") from None
    log = folder / "modelcheck.log"
    log.write_text(done.stdout)
    errors = [line.strip()[:200] for line in done.stdout.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise ModelCheckError(f"ngspice failed in {log}: {'; '.join(errors[:3]) or f'exit code {done.returncode}'}")
    return {weights: read_transfer(folder / data_name(weights), weights) for weights in SETS}


def write_subcircuit(work):
    work.mkdir(parents=True, exist_ok=True)
    path = work / "tap_mdac_model.spice"
    path.write_text(SUBCIRCUIT)
    return path


def check(netlist, model, work=WORK):
    """Report lines and the verdict of every set."""
    netlist, model = Path(netlist), Path(model)
    for path, what in ((netlist, "netlist"), (model, "compiled model")):
        if not path.is_file():
            raise ModelCheckError(f"{path}: no such {what}")
    modelled = run(write_subcircuit(work), work / "model", model)
    extracted = run(netlist, work / "extracted")
    lines, verdicts = [], []
    for weights in SETS:
        verdict = judge(modelled[weights].y, extracted[weights].y, weights)
        lines += [pins_line(weights, modelled[weights], extracted[weights]), report_line(verdict)]
        verdicts.append(verdict)
    return lines, verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batten_tiles.views.modelcheck")
    parser.add_argument("netlist", help="the extracted netlist of tap_mdac, from signoff extract")
    parser.add_argument("model", help="the compiled model, tap_mdac.osdi")
    parser.add_argument("--work", default=str(WORK), help="folder of the two runs")
    arguments = parser.parse_args(argv)
    try:
        lines, verdicts = check(arguments.netlist, arguments.model, Path(arguments.work))
    except ModelCheckError as error:
        print(f"{error}: FAIL")
        print("FAIL")
        return 1
    print("\n".join(lines))
    passed = all(verdict.passed for verdict in verdicts)
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
