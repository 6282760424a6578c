"""The sizing's predicted sigma of the rising threshold held to Monte Carlo samples of the ramp bench:
python -m batten_tiles.por.montecarlo FOLDER --samples N"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from batten_tiles.por.schematic import SIZES

FIGURE = "vrise_v"
TOLERANCE = 0.3
LINE = re.compile(rf"^{FIGURE} = (\S+)$", re.M)
SAMPLE = re.compile(r"_sample_(\d+)$")


class ComparisonError(ValueError):
    pass


def predicted_sigma_mv(path=SIZES):
    try:
        value = tomllib.loads(Path(path).read_text())["prediction"]["sigma_mv"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ComparisonError(f"no predicted sigma in {path}: {error!r}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
        raise ComparisonError(f"{path}: predicted sigma {value!r} is not a number above zero")
    return float(value)


def sample_values(folder, samples):
    """vrise_v of every sample run under folder, in volts, from the post step's log of each."""
    folder = Path(folder)
    runs = [path for path in folder.glob("*_sample_*") if path.is_dir() and SAMPLE.search(path.name)]
    runs.sort(key=lambda path: int(SAMPLE.search(path.name)[1]))
    if len(runs) != samples:
        raise ComparisonError(f"{folder}: {len(runs)} sample runs, expected {samples}")
    numbers = [int(SAMPLE.search(path.name)[1]) for path in runs]
    if numbers != list(range(1, samples + 1)):
        raise ComparisonError(f"{folder}: the samples are numbered {numbers[0]} to {numbers[-1]} with gaps or "
                              f"repeats, expected 1 to {samples}")
    values = []
    for run in runs:
        try:
            found = LINE.findall((run / "post.log").read_text())
        except OSError as error:
            raise ComparisonError(f"{run}: {error}") from None
        if len(found) != 1:
            raise ComparisonError(f"{run}/post.log: {len(found)} lines of {FIGURE}, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise ComparisonError(f"{run}/post.log: {FIGURE} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise ComparisonError(f"{run}/post.log: {FIGURE} = {value}")
        values.append(value)
    return np.array(values)


def compare(values, predicted_mv, tolerance=TOLERANCE):
    """(sigma of the samples in mV, its ratio to the prediction, whether the ratio lies within tolerance of 1)."""
    if len(values) < 2:
        raise ComparisonError("a sigma needs two or more samples")
    sigma = float(np.std(values, ddof=1)) * 1e3
    ratio = sigma / predicted_mv
    return sigma, ratio, abs(ratio - 1) <= tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batten_tiles.por.montecarlo")
    parser.add_argument("folder", help="the ramp bench's run folder of a signoff run or sim")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--sizes", default=str(SIZES))
    arguments = parser.parse_args(argv)
    try:
        predicted = predicted_sigma_mv(arguments.sizes)
        values = sample_values(arguments.folder, arguments.samples)
        sigma, ratio, passed = compare(values, predicted)
    except ComparisonError as error:
        print(f"{error}: FAIL")
        print("FAIL")
        return 1
    print(f"rising threshold over {len(values)} samples: mean {values.mean():.4f} V, sigma {sigma:.2f} mV; "
          f"predicted {predicted:.2f} mV; ratio {ratio:.3f}, within {TOLERANCE:.0%}: {'yes' if passed else 'no'}")
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
