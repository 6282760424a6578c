"""Synthetic tables of the datasheet tests in the characterisation's format, written into tests/cases/datasheet/:
python -m tests.cases.datasheet_tables"""

import csv
import math
from pathlib import Path

import numpy as np

from batten_tiles.views.datasheet import (BENCH_POINTS, BENCHES, CLOCK_COLUMNS, CLOCK_POINTS, CLOCKS, KEY,
                                          LARGE_RUN, LARGE_RUN_COLUMNS, PIN_COLUMNS, POINTS, SIGNOFF_COLUMNS,
                                          TRANSFER_COLUMNS, TYPICAL, UNSAMPLED, WEIGHT_COLUMNS, WEIGHT_POINTS,
                                          WEIGHTS, describe)

FOLDER = Path(__file__).resolve().parent / "datasheet"
RUN = "# synthetic table of the datasheet tests; no simulation run"
SAMPLES = 40

# middle value of each figure and the share by which it wanders over the points
BASES = {
    "dnl_lsb": (0.02, 0.3), "inl_lsb": (0.018, 0.3), "fs_error_pct": (0.1, 0.4), "idd_ua": (143.0, 0.02),
    "linear_pass": (1, 0), "sign_error_lsb": (0.0015, 0.3), "carry_rebuild_lsb": (0.0005, 0.3),
    "carry_dnl_lsb": (0.01, 1.5),
    "dnl_full_lsb": (0.008, 0.3), "inl_full_lsb": (0.0066, 0.3), "rebuild_error_lsb": (0.0006, 0.3),
    "fs_error_full_pct": (0.1, 0.4), "idd_full_ua": (143.0, 0.02), "sign_error_full_lsb": (0.0017, 0.3),
    "settle_ns": (4.0, 0.3), "sign_settle_ns": (5.0, 0.3), "sign_rise_ns": (4.5, 0.3), "sign_fall_ns": (5.0, 0.3),
    "carry_up_ns": (3.8, 0.3), "carry_down_ns": (4.0, 0.3), "overlap_v": (2.5, 0.05),
    "charge_pc": (0.6, 0.3), "vout_min_v": (0.95, 0.04), "fs_drop_lsb": (0.4, 0.2), "bottom_reached": (0, 0),
    "error_lsb": (0.17, 0.3),
}
CLOCKED_IDD = {"clocked": (260.0, 0.2), "clocked_stream": (180.0, 0.1)}

# the study at ss, 125 C, 3.0 V has a clock past a miss that is within the limit again
CLOCK_ERRORS = {
    TYPICAL: (0.05, 0.17, 0.3, 0.45, 0.7, 1.2, 2.5, 5.0),
    CLOCK_POINTS[1]: (0.1, 0.3, 0.6, 0.4, 0.9, 1.5, 3.0, 6.0),
}

PINS = (
    ("vss", "met3", 0, 31.33, 179.27, 32.33),
    ("vdd", "met3", 0, 37.39, 179.27, 38.39),
    ("ip", "met3", 0, 54.855, 179.27, 55.855),
    ("im", "met3", 0, 56.255, 179.27, 57.255),
)


def text(value):
    return f"{value:.6g}"


def wander(figure, index, offset=0.0):
    base, share = BASES[figure]
    return base * (1 + share * math.sin(1.7 * index + 0.9 * len(figure) + offset))


def write(name, columns, rows, notes=()):
    with (FOLDER / name).open("w", newline="") as file:
        file.write("\n".join([RUN, *notes]) + "\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def sample_linearity(rng, count):
    dnl = np.abs(rng.normal(0, 0.16, count))
    inl = np.abs(rng.normal(0, 0.1, count))
    return dnl, inl


def bench_rows(bench, rng):
    rows = []
    for point in BENCH_POINTS[bench]:
        index = POINTS.index(point)
        values = [CLOCKED_IDD[bench][0] * (1 + CLOCKED_IDD[bench][1] * math.sin(1.3 * index))
                  if bench in CLOCKED_IDD and figure == "idd_ua" else wander(figure, index)
                  for figure in BENCHES[bench]]
        rows.append([point[0], f"{point[1]:g}", f"{point[2]:.1f}", "", *map(text, values)])
    if bench in UNSAMPLED:
        return rows
    dnl, inl = sample_linearity(rng, SAMPLES)
    dnl[16] = 0.52
    for sample in range(1, SAMPLES + 1):
        values = []
        for figure in BENCHES[bench]:
            if figure == "dnl_lsb":
                value = dnl[sample - 1]
            elif figure == "inl_lsb":
                value = inl[sample - 1]
            elif figure == "linear_pass":
                value = int(dnl[sample - 1] <= 0.5 and inl[sample - 1] <= 0.5)
            elif figure == "carry_dnl_lsb":
                value = rng.normal(0, 0.16)
            elif bench in CLOCKED_IDD and figure == "idd_ua":
                value = CLOCKED_IDD[bench][0] * (1 + 0.01 * rng.normal())
            else:
                value = wander(figure, 0) * (1 + 0.05 * rng.normal())
            values.append(value)
        rows.append(["tt", "27", "3.3", str(sample), *map(text, values)])
    return rows


def main():
    FOLDER.mkdir(exist_ok=True)
    rng = np.random.default_rng(7)
    for bench in BENCHES:
        write(f"{bench}.csv", KEY + BENCHES[bench], bench_rows(bench, rng))

    write("clock.csv", CLOCK_COLUMNS, [[point[0], f"{point[1]:g}", f"{point[2]:.1f}", clock, text(error)]
                                       for point in CLOCK_POINTS for clock, error in zip(CLOCKS, CLOCK_ERRORS[point])])

    rows = []
    for weight in WEIGHTS:
        scale = math.sqrt(8 / weight)
        for index, point in enumerate(WEIGHT_POINTS):
            rows.append([point[0], f"{point[1]:g}", f"{point[2]:.1f}", "", weight,
                         text(0.008 * scale * (1 + 0.2 * index)), text(0.0066 * scale * (1 + 0.1 * index)),
                         text(0.1 * (1 + 0.3 * index))])
        dnl, inl = sample_linearity(rng, SAMPLES)
        for sample in range(1, SAMPLES + 1):
            rows.append(["tt", "27", "3.3", sample, weight, text(dnl[sample - 1] * scale),
                         text(inl[sample - 1] * scale), text(0.1 + 0.02 * rng.normal())])
    write("weight.csv", WEIGHT_COLUMNS, rows)

    sweep = {point: wander("dnl_full_lsb", POINTS.index(point)) for point in POINTS}
    worst = max(POINTS, key=lambda point: (sweep[point], -POINTS.index(point)))
    codes = np.arange(128)
    steps = [0.006 * np.sin(0.37 * codes[:-1] + sign) for sign in (0, 1)]
    steps[0][63] = sweep[worst]
    inl = [np.concatenate([[0], np.cumsum(step)]) - np.arange(128) / 127 * np.sum(step) for step in steps]
    rows = [[code, *(text(step[code]) if code < 127 else "" for step in steps), *(text(line[code]) for line in inl)]
            for code in codes]
    write("transfer.csv", TRANSFER_COLUMNS, rows,
          [f"# worst point of sweep.dnl_full_lsb: {describe(worst)}"])

    dnl, inl = sample_linearity(rng, LARGE_RUN)
    write("mc500.csv", LARGE_RUN_COLUMNS, [[sample, text(dnl[sample - 1]), text(inl[sample - 1]),
                                            int(dnl[sample - 1] <= 0.5 and inl[sample - 1] <= 0.5),
                                            text(rng.normal(0, 0.16))] for sample in range(1, LARGE_RUN + 1)])

    write("signoff_values.csv", SIGNOFF_COLUMNS, [
        ("dnl", "fs temp=125 vdd=3.0", 0.0263, "LSB", "extracted"),
        ("inl", "fs temp=125 vdd=3.0", 0.0223, "LSB", "extracted"),
        ("yield", "tt, mean of 40 samples", 0.975, "", "extracted"),
        ("full_scale", "fs temp=-40 vdd=3.6", 0.146, "%", "extracted"),
        ("settling", "ss temp=125 vdd=3.0", 5.53, "ns", "extracted"),
        ("supply", "fs temp=-40 vdd=3.6", 143.2, "uA", "extracted"),
        ("supply_clocked", "ff temp=125 vdd=3.6", 308.9, "uA", "extracted"),
        ("area", "the bounding box of tap_mdac", 10264, "um2", "extracted"),
        ("short_form", "tt", 0.0006, "LSB", "extracted"),
        ("sign_settling", "ss temp=125 vdd=3.0", 6.6, "ns", "extracted"),
        ("compliance", "sf temp=125 vdd=3.0", 0.95, "V", "extracted"),
        ("impulse", "tt", 0.172, "LSB", "extracted"),
        ("sign_symmetry", "ff temp=27 vdd=3.0", 0.0017, "LSB", "extracted"),
        ("make_before_break", "sf temp=125 vdd=3.0", 2.49, "V", "extracted"),
    ])

    write("pins.csv", PIN_COLUMNS, PINS)


if __name__ == "__main__":
    main()
