"""Eight-tap impulse figure, the 200 MHz samples against the 10 MHz operating points:
python3 -m batten_tiles.measure.impulse FILE"""

import argparse
import sys

from batten_tiles.measure.codes import COMMENT, LSB, MeasureError, parse_number, read_text, report

PERIODS = range(1, 9)
KINDS = ("reference", "sample")


def read_outputs(path):
    """{(kind, period): y} from lines 'kind period y', kind reference or sample."""
    lines = read_text(path).splitlines()
    found = {}
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if not line.strip() or (number == 1 and line.lstrip().startswith(COMMENT)):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in KINDS or fields[1] not in {str(period) for period in PERIODS}:
            raise MeasureError(f"{where}: expected 'reference|sample period y', read {line!r}")
        key = (fields[0], int(fields[1]))
        if key in found:
            raise MeasureError(f"{where}: {key[0]} of period {key[1]} is given twice")
        found[key] = parse_number(fields[2], where)
    missing = [f"{kind} {period}" for kind in KINDS for period in PERIODS if (kind, period) not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def error_lsb(outputs):
    """The largest |sample - reference| over the eight periods, in LSB of 2 uA."""
    return max(abs(outputs[("sample", period)] - outputs[("reference", period)]) for period in PERIODS) / LSB


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batten_tiles.measure.impulse")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)
    return report("impulse", lambda: {"error_lsb": error_lsb(read_outputs(arguments.file))})


if __name__ == "__main__":
    sys.exit(main())
