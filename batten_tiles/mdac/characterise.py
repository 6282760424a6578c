"""Characterisation of the extracted multiplier, run outside CI by make characterise:
python -m batten_tiles.mdac.characterise targets [PART] | run TARGET | tables"""

import argparse
import csv
import datetime
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/tap_mdac.toml"
BUILD = ROOT / "build" / "characterise"
TABLES = ROOT / "doc" / "datasheets" / "tap_mdac"
SIGNOFF_VALUES = ROOT / "build" / "signoff" / "tap_mdac" / "spec" / "values.csv"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.0, 3.3, 3.6)
TYPICAL = ("tt", 27, 3.3)
POINTS = tuple((corner, temp, vdd) for corner in CORNERS for temp in TEMPERATURES for vdd in SUPPLIES)

# a point's runs take --samples 0, since the sign-off command would run the yield row's samples with them

# the points that the specification names: each corner at -40 and 125 C and 3.0 and 3.6 V, and tt
NAMED = tuple((corner, temp, vdd) for corner in CORNERS for temp in (-40, 125) for vdd in (3.0, 3.6)) + (TYPICAL,)

SAMPLES = 40
FIGURES = {
    "sweep": ("dnl_full_lsb", "inl_full_lsb", "rebuild_error_lsb", "fs_error_full_pct", "idd_full_ua",
              "sign_error_full_lsb"),
    "codes": ("dnl_lsb", "inl_lsb", "fs_error_pct", "idd_ua", "linear_pass", "sign_error_lsb", "carry_rebuild_lsb",
              "carry_dnl_lsb"),
    "step": ("settle_ns", "sign_settle_ns", "sign_rise_ns", "sign_fall_ns", "carry_up_ns", "carry_down_ns",
             "overlap_v"),
    "clocked": ("idd_ua", "charge_pc"),
    "clocked_stream": ("idd_ua", "charge_pc"),
    "compliance": ("vout_min_v", "fs_drop_lsb", "bottom_reached"),
    "impulse8": ("error_lsb",),
}
CORNER_POINTS = {bench: NAMED if bench == "impulse8" else POINTS for bench in FIGURES}
SAMPLED = ("sweep", "codes", "step", "clocked", "compliance", "impulse8")

# studies: the eight-tap impulse against the clock, and the full sweep against the weight current
CLOCKS_MHZ = (100, 200, 300, 400, 500, 600, 800, 1000)
CLOCK_POINTS = (TYPICAL, ("ss", 125, 3.0))
WEIGHTS_UA = (1, 2, 4, 8)
WEIGHT_POINTS = (TYPICAL, ("ss", 125, 3.0), ("ff", -40, 3.6))

PART_NAMES = ("corners", "samples", "studies")


class CharacteriseError(RuntimeError):
    pass


def point_name(point):
    corner, temp, vdd = point
    return f"{corner}_{temp}_{vdd:g}"


def _period(clock_mhz):
    return f"{1e3 / clock_mhz:.6g}n"


def targets():
    """{target: signoff sim arguments}, every target 'part/bench/name'."""
    found = {}
    for bench, points in CORNER_POINTS.items():
        for point in points:
            corner, temp, vdd = point
            found[f"corners/{bench}/{point_name(point)}"] = [bench, "--corner", corner, "--at", f"temp={temp}",
                                                              "--at", f"vdd={vdd:g}", "--samples", "0"]
    for bench in SAMPLED:
        found[f"samples/{bench}/tt"] = [bench, "--corner", "tt", "--samples", str(SAMPLES)]
    for point in CLOCK_POINTS:
        corner, temp, vdd = point
        for clock in CLOCKS_MHZ:
            found[f"studies/impulse8/{point_name(point)}_{clock}mhz"] = [
                "impulse8", "--corner", corner, "--at", f"temp={temp}", "--at", f"vdd={vdd:g}",
                "--at", f"period={_period(clock)}", "--samples", "0"]
    for weight in WEIGHTS_UA:
        for point in WEIGHT_POINTS:
            corner, temp, vdd = point
            found[f"studies/sweep/{point_name(point)}_{weight}ua"] = [
                "sweep", "--corner", corner, "--at", f"temp={temp}", "--at", f"vdd={vdd:g}", "--at", f"iw={weight}u",
                "--samples", "0"]
        found[f"studies/sweep/samples_{weight}ua"] = ["sweep", "--corner", "tt", "--samples", str(SAMPLES),
                                                      "--at", f"iw={weight}u"]
    return found


def _commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CharacteriseError(f"cannot read the commit: {done.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return done.stdout.strip() + ("+" if dirty else "")


def _marker(target):
    """The file beside a target's folder that make reads; a point name such as tt_27_3.3 holds a dot."""
    folder = BUILD / target
    return folder.parent / f"{folder.name}.done"


def run(target, jobs=1):
    """One signoff sim into its own folder; the marker beside it names the commit and the date."""
    found = targets()
    if target not in found:
        raise CharacteriseError(f"no target {target!r}; 'targets' lists them")
    folder = BUILD / target
    shutil.rmtree(folder, ignore_errors=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, *found[target], "-j", str(jobs), "--out", str(folder)]
    before = _children_cpu()
    done = subprocess.run(command, cwd=ROOT)
    cpu = _children_cpu() - before

    # signoff sim exits with 1 where a row misses, as supply_clocked does, so every run is held to
    # its post step's figures instead
    if done.returncode not in (0, 1):
        raise CharacteriseError(f"{target}: signoff sim exited with {done.returncode}")
    bench = found[target][0]
    runs = _runs(target, bench)
    if not runs:
        raise CharacteriseError(f"{target}: signoff sim made no run folder")
    for run_folder in runs:
        if not read_figures(run_folder):
            raise CharacteriseError(f"{run_folder}: the post step printed no figure")
    marker = _marker(target)
    marker.write_text(f"{_commit()} {datetime.date.today().isoformat()} {cpu:.1f}\n")
    return marker


def _children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def _marker_fields(target):
    """(commit, date, CPU s or None) of a target that has run; markers before the CPU field hold two fields."""
    marker = _marker(target)
    if not marker.is_file():
        raise CharacteriseError(f"{target} has not run; 'make characterise' runs it")
    fields = marker.read_text().split()
    if len(fields) not in (2, 3):
        raise CharacteriseError(f"{marker}: {' '.join(fields)!r} is not 'commit date [cpu_s]'")
    try:
        cpu = float(fields[2]) if len(fields) == 3 else None
    except ValueError:
        raise CharacteriseError(f"{marker}: {fields[2]!r} is not a CPU time") from None
    return fields[0], fields[1], cpu


# tables

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def read_figures(folder):
    """{name: value} printed by one run's post step."""
    log = folder / "post.log"
    if not log.is_file():
        raise CharacteriseError(f"{folder}: no post.log; the run did not finish")
    figures = {}
    for number, line in enumerate(log.read_text().splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise CharacteriseError(f"{log}:{number}: {match.group(2)!r} is not a number") from None
    return figures


def _runs(target, bench):
    """Run folders of a target: the one point, or {sample: folder} of a Monte Carlo target."""
    base = BUILD / target / "spec" / bench
    if not base.is_dir():
        raise CharacteriseError(f"{target}: no runs under {base}; run 'make characterise'")
    return sorted(base.iterdir())


def _single(target, bench):
    folders = [folder for folder in _runs(target, bench) if "_sample_" not in folder.name]
    if len(folders) != 1:
        raise CharacteriseError(f"{target}: {len(folders)} run folders, expected one")
    return folders[0]


def _samples(target, bench):
    found = {}
    for folder in _runs(target, bench):
        match = re.search(r"_sample_(\d+)$", folder.name)
        if match:
            found[int(match.group(1))] = folder
    if sorted(found) != list(range(1, SAMPLES + 1)):
        raise CharacteriseError(f"{target}: samples {sorted(found)}, expected 1 to {SAMPLES}")
    return found


def _row(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CharacteriseError(f"{where}: no {', '.join(missing)}")
    return [f"{figures[name]:.6g}" for name in names]


def provenance(*prefixes):
    """The commits and dates of the runs under the target prefixes given, from the markers; every
    target must have run."""
    found = {}
    for target in targets():
        _marker_fields(target)
    for target, arguments in targets().items():
        if target.startswith(prefixes):
            commit, date, _ = _marker_fields(target)
            runs = int(arguments[arguments.index("--samples") + 1]) or 1
            found[commit, date] = found.get((commit, date), 0) + runs
    return "; ".join(f"{count} run{'s' if count > 1 else ''} of commit {commit} on {date}"
                     for (commit, date), count in sorted(found.items()))


def _write(name, header, rows, source, command="tables"):
    TABLES.mkdir(parents=True, exist_ok=True)
    with open(TABLES / name, "w", newline="") as stream:
        stream.write(f"# generated by python -m batten_tiles.mdac.characterise {command}; {source}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def tables(signoff_run=None):
    provenance()
    for bench, names in FIGURES.items():
        source = provenance(f"corners/{bench}/", f"samples/{bench}/")
        rows = []
        for point in CORNER_POINTS[bench]:
            target = f"corners/{bench}/{point_name(point)}"
            rows.append([*point[:2], f"{point[2]:g}", "", *_row(read_figures(_single(target, bench)), names, target)])
        if bench in SAMPLED:
            for sample, folder in sorted(_samples(f"samples/{bench}/tt", bench).items()):
                rows.append([*TYPICAL[:2], f"{TYPICAL[2]:g}", sample, *_row(read_figures(folder), names, folder)])
        _write(f"{bench}.csv", ["corner", "temp", "vdd", "sample", *names], rows, source)

    rows = []
    for point in CLOCK_POINTS:
        for clock in CLOCKS_MHZ:
            target = f"studies/impulse8/{point_name(point)}_{clock}mhz"
            rows.append([*point[:2], f"{point[2]:g}", clock,
                         *_row(read_figures(_single(target, "impulse8")), ("error_lsb",), target)])
    _write("clock.csv", ["corner", "temp", "vdd", "clock_mhz", "error_lsb"], rows, provenance("studies/impulse8/"))

    names = ("dnl_full_lsb", "inl_full_lsb", "fs_error_full_pct")
    rows = []
    for weight in WEIGHTS_UA:
        for point in WEIGHT_POINTS:
            target = f"studies/sweep/{point_name(point)}_{weight}ua"
            rows.append([*point[:2], f"{point[2]:g}", "", weight, *_row(read_figures(_single(target, "sweep")), names,
                                                                       target)])
        for sample, folder in sorted(_samples(f"studies/sweep/samples_{weight}ua", "sweep").items()):
            rows.append([*TYPICAL[:2], f"{TYPICAL[2]:g}", sample, weight, *_row(read_figures(folder), names, folder)])
    _write("weight.csv", ["corner", "temp", "vdd", "sample", "iw_ua", *names], rows, provenance("studies/sweep/"))

    _transfer(provenance("corners/sweep/"))
    _pins()
    if not SIGNOFF_VALUES.is_file():
        raise CharacteriseError(f"{SIGNOFF_VALUES}: no such file; run signoff run {CONFIG} first")
    text = SIGNOFF_VALUES.read_text()
    signoff_run = signoff_run or f"commit {_commit()}"
    (TABLES / "signoff_values.csv").write_text(f"# copied by python -m batten_tiles.mdac.characterise tables from "
                                               f"the values of signoff run {CONFIG} of {signoff_run}\n" + text)


def _pins():
    """The block's pins on met2 to met4, where the tile's wiring reaches them, in um."""
    from batten_tiles.component import microns
    from batten_tiles.mdac.layout import tap_mdac_cell
    from batten_tiles.mdac.schematic import load_sizes

    cell = tap_mdac_cell(load_sizes())
    rows = []
    for port in cell.ports:
        for layer, box in cell.pins[port]:
            if layer in ("met2", "met3", "met4"):
                rows.append([port, layer, *(f"{microns(value):g}" for value in box)])
    _write("pins.csv", ["port", "layer", "x0", "y0", "x1", "y1"], rows,
           f"the pins of tap_mdac as drawn at commit {_commit()}")


def _transfer(source):
    """DNL and INL against code, both signs, at the worst point of the full sweep."""
    from batten_tiles.measure.codes import CODES, dnl, inl, outputs, read_points

    worst, where = -1.0, None
    for point in POINTS:
        target = f"corners/sweep/{point_name(point)}"
        value = read_figures(_single(target, "sweep"))["dnl_full_lsb"]
        if value > worst:
            worst, where = value, (point, _single(target, "sweep"))
    point, folder = where
    points = read_points(folder / "sweep.dat")
    swept = [outputs(points, sign, range(CODES)) for sign in (0, 1)]
    steps = [dnl(transfer) for transfer in swept]
    levels = [inl(transfer) for transfer in swept]
    rows = []
    for code in range(CODES):
        rows.append([code] + [f"{values[code]:.6g}" if code < len(values) else "" for values in steps]
                    + [f"{values[code]:.6g}" for values in levels])
    corner, temp, vdd = point
    _write("transfer.csv", ["code", "dnl_s0", "dnl_s1", "inl_s0", "inl_s1"], rows,
           f"{source}; the worst point of sweep.dnl_full_lsb, {corner}, {temp} C, {vdd:g} V")


def mc500(folder, samples=500, run=None):
    """The codes bench's figures of every sample of make mc500, as mc500.csv."""
    names = ("dnl_lsb", "inl_lsb", "linear_pass", "carry_dnl_lsb")
    found = {}
    for run_folder in sorted(Path(folder).iterdir()):
        match = re.search(r"_sample_(\d+)$", run_folder.name)
        if match:
            found[int(match.group(1))] = run_folder
    if sorted(found) != list(range(1, samples + 1)):
        raise CharacteriseError(f"{folder}: {len(found)} sample runs, expected 1 to {samples}")
    rows = [[sample, *_row(read_figures(run_folder), names, run_folder)] for sample, run_folder in sorted(found.items())]
    run = run or f"commit {_commit()} on {datetime.date.today().isoformat()}"
    _write("mc500.csv", ["sample", *names], rows, f"{samples} samples of signoff sim {CONFIG} codes of {run}", "mc500")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batten_tiles.mdac.characterise")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("targets")
    listing.add_argument("part", nargs="?", choices=PART_NAMES)
    one = commands.add_parser("run")
    one.add_argument("target")
    one.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("CHARACTERISE_JOBS", "1")))
    tabled = commands.add_parser("tables")
    tabled.add_argument("--signoff-run", help="the commit and date of the sign-off run where it ran before")
    sampled = commands.add_parser("mc500")
    sampled.add_argument("folder")
    sampled.add_argument("--run", help="the commit and date of the run where the table is written later")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "targets":
            for target in targets():
                if arguments.part is None or target.startswith(arguments.part + "/"):
                    print(f"build/characterise/{target}.done")
        elif arguments.command == "run":
            run(arguments.target, arguments.jobs)
        elif arguments.command == "mc500":
            mc500(arguments.folder, run=arguments.run)
        else:
            tables(arguments.signoff_run)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
