"""Linearity, full scale, sign symmetry and supply figures of the tap multiplier from its code benches."""

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BITS = 7
CODES = 1 << BITS
REFERENCE = 8e-6
FULL_SCALE = (CODES - 1) / 8 * REFERENCE
LSB = REFERENCE / 4
LINEAR_LIMIT_LSB = 0.5

ZERO = 0
SINGLE_BITS = tuple(1 << i for i in range(BITS))
CARRIES = tuple(sorted({code for k in range(1, BITS) for code in ((1 << k) - 1, 1 << k)}))
SHORT_FORM = tuple(sorted({ZERO, *SINGLE_BITS, *CARRIES}))

# (-1)^x_i, one row per code x
BIT_SIGNS = 1 - 2 * ((np.arange(CODES)[:, None] >> np.arange(BITS)) & 1)

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
COMMENT = ("*", "#")


class MeasureError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    sign: int
    code: int
    i_ip: float
    i_im: float
    i_vss: float

    @property
    def output(self):
        return self.i_ip - self.i_im


# reading

def parse_number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {token!r} is not a finite value")

    # float() also reads forms such as 1_0, which no deck writes
    if not NUMBER.fullmatch(token):
        raise MeasureError(f"{where}: {token!r} is not a number")
    return value


def _whole(token, name, where):
    value = parse_number(token, where)
    if not value.is_integer():
        raise MeasureError(f"{where}: {name} {token!r} is not a whole number")
    return int(value)


def parse_line(line, where):
    fields = line.split()
    if len(fields) != 5:
        raise MeasureError(f"{where}: expected 5 fields 's code i_ip i_im i_vss', found {len(fields)}")
    sign = _whole(fields[0], "sign", where)
    code = _whole(fields[1], "code", where)
    if sign not in (0, 1):
        raise MeasureError(f"{where}: sign {sign} is neither 0 nor 1")
    if not 0 <= code < CODES:
        raise MeasureError(f"{where}: code {code} is outside 0..{CODES - 1}")
    i_ip, i_im, i_vss = (parse_number(token, where) for token in fields[2:])

    # a reversed vss probe would read negative and pass any supply limit
    if i_vss < 0:
        raise MeasureError(f"{where}: i_vss {fields[4]} is negative; the deck must write the current "
                           f"returning through vss as positive")
    return Point(sign, code, i_ip, i_im, i_vss)


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None


def read_points(path):
    path = Path(path)
    text = read_text(path)

    points = {}
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if lines and lines[0][1].lstrip().startswith(COMMENT):
        lines = lines[1:]
    for number, line in lines:
        where = f"{path}:{number}"
        if line.lstrip().startswith(COMMENT):
            raise MeasureError(f"{where}: a comment is allowed only on the first line")
        point = parse_line(line, where)
        key = (point.sign, point.code)
        if key in points:
            raise MeasureError(f"{where}: code {point.code} with s = {point.sign} appears twice")
        points[key] = point
    if not points:
        raise MeasureError(f"{path}: holds no point")
    return points


def _spans(codes):
    spans = []
    for code in codes:
        if spans and code == spans[-1][1] + 1:
            spans[-1][1] = code
        else:
            spans.append([code, code])
    return ", ".join(str(first) if first == last else f"{first}..{last}" for first, last in spans)


def require(points, sign, codes):
    missing = sorted(code for code in codes if (sign, code) not in points)
    if len(missing) == 1:
        raise MeasureError(f"s = {sign}: code {missing[0]} is missing")
    if missing:
        raise MeasureError(f"s = {sign}: codes {_spans(missing)} are missing")


def outputs(points, sign, codes):
    """Y = I(ip) - I(im) of one sign at the codes given, in A."""
    codes = list(codes)
    require(points, sign, codes)
    return np.array([points[(sign, code)].output for code in codes], float)


# transfer

def bit_currents(zero, singles, sign):
    """Tail current of each bit, in A, from Y at code 0 and at the seven single-bit codes of one sign."""
    steps = np.asarray(zero, float) - np.asarray(singles, float)
    return steps / 2 if sign == 0 else -steps / 2


def rebuild(currents, sign):
    """Y of all 128 codes of one sign, in A, as the sum of the bit currents steered by x_i XOR s."""
    signs = BIT_SIGNS if sign == 0 else -BIT_SIGNS
    return signs @ np.asarray(currents, float)


def short_form_currents(points, sign):
    return bit_currents(outputs(points, sign, [ZERO])[0], outputs(points, sign, SINGLE_BITS), sign)


def short_form(points, sign):
    return rebuild(short_form_currents(points, sign), sign)


def major_carry_dnl(currents):
    """DNL(63 to 64) = (I6 - (I0 + ... + I5) - I/8) / (I/8), signed, from the bit currents."""
    unit = REFERENCE / 8
    return (currents[6] - sum(currents[:6]) - unit) / unit


def end_point_lsb(transfer):
    lsb = (transfer[-1] - transfer[0]) / (CODES - 1)
    if not math.isfinite(lsb) or lsb == 0:
        raise MeasureError(f"the end-point step is {lsb!r} A, so DNL and INL are undefined")
    return lsb


def dnl(transfer):
    transfer = np.asarray(transfer, float)
    return np.diff(transfer) / end_point_lsb(transfer) - 1


def inl(transfer):
    transfer = np.asarray(transfer, float)
    return (transfer - transfer[0]) / end_point_lsb(transfer) - np.arange(CODES)


# worst values

def largest(values):
    """Largest magnitude in values."""
    return float(np.max(np.abs(np.asarray(values, float))))


def worst_dnl(transfers):
    return max(largest(dnl(transfer)) for transfer in transfers)


def worst_inl(transfers):
    return max(largest(inl(transfer)) for transfer in transfers)


def linear_pass(dnl_lsb, inl_lsb):
    return int(dnl_lsb <= LINEAR_LIMIT_LSB and inl_lsb <= LINEAR_LIMIT_LSB)


def full_scale_error_pct(positive, negative, weight=REFERENCE):
    """Worse full-scale error of Y(0, 0) against +127/8 I and Y(0, 1) against -127/8 I, in % of 127/8 I."""
    full_scale = (CODES - 1) / 8 * weight
    return max(abs(positive - full_scale), abs(negative + full_scale)) / full_scale * 100


def sign_error_lsb(positive, negative, weight=REFERENCE):
    """Largest |Y(x, 0) + Y(x, 1)| over the codes given, in nominal LSB of I/4."""
    return largest(np.asarray(positive, float) + np.asarray(negative, float)) / (weight / 4)


def largest_supply_ua(points):
    return max(point.i_vss for point in points.values()) * 1e6


# figures

def finite_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value!r}")
    return figures


def codes_figures(points):
    """Figures of the codes bench, from the transfer rebuilt from bit currents."""
    for sign in (0, 1):
        require(points, sign, SHORT_FORM)
    rebuilt = [short_form(points, sign) for sign in (0, 1)]
    carry_error = [outputs(points, sign, CARRIES) - rebuilt[sign][list(CARRIES)] for sign in (0, 1)]
    dnl_lsb = worst_dnl(rebuilt)
    inl_lsb = worst_inl(rebuilt)

    # full scale from the measured code 0, which keeps any output offset that the rebuild drops
    return finite_figures({
        "dnl_lsb": dnl_lsb,
        "inl_lsb": inl_lsb,
        "fs_error_pct": full_scale_error_pct(points[(0, ZERO)].output, points[(1, ZERO)].output),
        "idd_ua": largest_supply_ua(points),
        "linear_pass": linear_pass(dnl_lsb, inl_lsb),
        "sign_error_lsb": sign_error_lsb(rebuilt[0], rebuilt[1]),
        "carry_rebuild_lsb": largest(np.concatenate(carry_error)) / LSB,
        "carry_dnl_lsb": major_carry_dnl(short_form_currents(points, 0)),
    })


def sweep_figures(points, weight=REFERENCE):
    """Figures of the full sweep at the weight current given, and how far the short-form rebuild from its
    own points departs from it."""
    swept = [outputs(points, sign, range(CODES)) for sign in (0, 1)]
    rebuilt = [short_form(points, sign) for sign in (0, 1)]
    return finite_figures({
        "dnl_full_lsb": worst_dnl(swept),
        "inl_full_lsb": worst_inl(swept),
        "rebuild_error_lsb": largest(np.concatenate([rebuilt[s] - swept[s] for s in (0, 1)])) / (weight / 4),
        "fs_error_full_pct": full_scale_error_pct(swept[0][ZERO], swept[1][ZERO], weight),
        "idd_full_ua": largest_supply_ua(points),
        "sign_error_full_lsb": sign_error_lsb(swept[0], swept[1], weight),
    })


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
QUANTITY = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumk])?\Z", re.I)


def weight_current(environment=os.environ):
    """The weight current of the run, from the bench's iw parameter where the run sets one."""
    text = environment.get("SIGNOFF_IW")
    if text is None:
        return REFERENCE
    match = QUANTITY.match(text.strip())
    if not match:
        raise MeasureError(f"the weight current iw = {text!r} is not a quantity")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not value > 0:
        raise MeasureError(f"the weight current iw = {text!r} is not above zero")
    return value


MODES = {"codes": codes_figures, "sweep": lambda points: sweep_figures(points, weight_current())}


def report(name, compute):
    """Prints the figures that compute returns as 'name = value' lines, or, on a MeasureError, the
    error on stderr and no figure at all. Returns the exit code."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batten_tiles.measure.codes")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("file")
    arguments = parser.parse_args(argv)
    return report(arguments.mode, lambda: MODES[arguments.mode](read_points(arguments.file)))


if __name__ == "__main__":
    sys.exit(main())
