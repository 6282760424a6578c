import shutil
from pathlib import Path

import pytest

from batten_tiles.views import datasheet
from batten_tiles.views.datasheet import BENCHES, KEY, PLOTS, POINTS, TYPICAL, highest_clock, read_bench, spread

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
COMMITTED = ROOT / "doc" / "datasheets"
RUN = "# synthetic table of the datasheet tests; no simulation run"


@pytest.fixture
def tables(tmp_path):
    return Path(shutil.copytree(CASES, tmp_path / "tables"))


def generate(tables, folder):
    output = folder / "tap_mdac.rst"
    return datasheet.main(["--tables", str(tables), "--output", str(output)]), output


def codes_spread(folder, values, order=POINTS):
    """Spread of codes.dnl_lsb from a codes table whose corner rows are written in the order given."""
    folder.mkdir(exist_ok=True)
    rows = [RUN, ",".join(KEY + BENCHES["codes"])]
    for point in order:
        rows.append(f"{point[0]},{point[1]:g},{point[2]:.1f},," + ",".join([repr(values[point])] * 8))
    (folder / "codes.csv").write_text("\n".join(rows) + "\n")
    return spread(read_bench(folder, "codes", 0).at_points("dnl_lsb"))


# reductions

@pytest.mark.parametrize("sign", [1, -1])
def test_extremes_at_the_first_and_the_last_row(tmp_path, sign):
    found = codes_spread(tmp_path, {point: sign * float(index) for index, point in enumerate(POINTS)})
    first, last = POINTS[0], POINTS[-1]
    assert (found.least_at, found.greatest_at) == ((first, last) if sign > 0 else (last, first))
    assert (found.least, found.greatest) == ((0.0, 44.0) if sign > 0 else (-44.0, 0.0))


def test_typical_is_taken_at_tt_27_c_3_3_v(tmp_path):
    values = {point: float(index) for index, point in enumerate(POINTS)}
    values[TYPICAL] = 17.5
    assert codes_spread(tmp_path, values).typical == 17.5


def test_a_tie_names_the_first_point_in_order(tmp_path):
    values = {point: 1.0 for point in POINTS}
    values["fs", 125.0, 3.6] = values["ss", -40.0, 3.0] = 5.0
    found = codes_spread(tmp_path, values, order=POINTS[::-1])
    assert found.greatest_at == ("ss", -40.0, 3.0)
    assert found.least_at == ("tt", -40.0, 3.0)
    assert datasheet.describe(found.greatest_at) == "ss, -40 C, 3.0 V"


@pytest.mark.parametrize("errors, highest", [
    ({100: 0.1, 200: 0.2, 300: 0.5}, 300),
    ({100: 0.1, 200: 0.6, 300: 0.4, 400: 0.3}, 100),
    ({300: 0.4, 100: 0.1, 200: 0.6}, 100),
    ({100: 0.51, 200: 0.1}, None),
])
def test_highest_clock_needs_every_lower_clock_within(errors, highest):
    assert highest_clock(errors, 0.5) == highest


def test_rows_and_limits_come_from_the_signoff_configuration():
    rows = datasheet.load_rows()
    assert (rows["supply_clocked"].limit, rows["supply_clocked"].own) == (200, True)
    assert rows["compliance"].stretch and rows["make_before_break"].bound == "min"
    assert rows["short_form"].points == (TYPICAL,) and len(rows["dnl"].points) == 45
    assert datasheet.samples_of(rows) == 40


@pytest.mark.parametrize("reason, held", [
    ("the project's own row: the specification's supply limit at the 200 MHz clock, where the gates switch",
     "the specification's supply limit at the 200 MHz clock"),
    ("the project's own row: a bound on the rebuild", ""),
    ("the specification's supply limit, at a clock", ""),
    ("", ""),
])
def test_a_held_limit_is_read_from_the_reason(reason, held):
    assert datasheet.held_limit(reason) == held


@pytest.mark.parametrize("value, verdict", [(200.1, "is not met: 200.1 uA at"), (199.9, "is met, at 199.9 uA")])
def test_the_supply_rows_are_named_and_the_clocked_one_judged(value, verdict):
    rows = datasheet.load_rows()
    assert rows["supply_clocked"].kind.startswith("the specification's supply limit at")
    _, readings = datasheet.read_signoff(CASES, rows)
    readings["supply_clocked"].value = value
    text = " ".join(" ".join(datasheet.supply_rows(readings, rows)).split())
    assert text.startswith("supply_clocked, the specification's supply limit at the reference paper's 200 MHz clock, "
                           "holds at most 200 uA")
    assert verdict in text


def test_the_supply_rows_need_a_clocked_reading():
    rows = datasheet.load_rows()
    _, readings = datasheet.read_signoff(CASES, rows)
    del readings["supply_clocked"]
    with pytest.raises(datasheet.DatasheetError, match="clocked.idd_ua"):
        datasheet.supply_rows(readings, rows)


def test_a_row_is_judged_only_at_its_own_points():
    # short_form holds sweep.rebuild_error_lsb at tt, 27 C, 3.3 V alone, and supply_clocked at all 45 points
    rows = datasheet.load_rows()
    values = {point: 0.01 for point in POINTS}
    values["ss", 125.0, 3.0] = 0.2
    assert datasheet.judge(rows["short_form"], values) == (True, 0.01, TYPICAL)
    values = {point: 150.0 for point in POINTS}
    values["ff", 125.0, 3.6] = values["fs", 125.0, 3.6] = 308.9
    assert datasheet.judge(rows["supply_clocked"], values) == (False, 308.9, ("ff", 125.0, 3.6))


# the page

def test_page_is_byte_identical_when_regenerated_and_names_every_run(tables, tmp_path):
    assert generate(tables, tmp_path / "first")[0] == 0
    assert generate(tables, tmp_path / "second")[0] == 0
    for name in ["tap_mdac.rst"] + [f"tap_mdac/{plot}.svg" for plot in PLOTS]:
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes(), name

    text = (tmp_path / "first" / "tap_mdac.rst").read_text()
    assert text.startswith("Tap multiplier datasheet\n")
    assert "This page is generated." in text and "python -m batten_tiles.views.datasheet" in text
    for table in sorted(CASES.glob("*.csv")):
        assert f"   * - {table.name}\n" + '     - "synthetic table of the datasheet tests; no simulation run"' in text
    for plot in PLOTS:
        assert f".. figure:: tap_mdac/{plot}.svg" in text
        assert b"no simulation run" in (tmp_path / "first" / "tap_mdac" / f"{plot}.svg").read_bytes(), plot
    flat = " ".join(text.split())
    assert ("Not met: supply_clocked, the specification's supply limit at the reference paper's 200 MHz clock, "
            "reaches") in flat
    assert "Highest clock within 0.5 LSB - 400 MHz - 200 MHz" in " ".join(flat.replace("*", "").split())


def test_missing_large_run_and_pins_are_said(tables, tmp_path):
    (tables / "mc500.csv").unlink()
    (tables / "pins.csv").unlink()
    code, output = generate(tables, tmp_path / "out")
    text = " ".join(output.read_text().split())
    assert code == 0
    assert "The 500-sample run (``make mc500``) has not been made" in text
    assert "The tables give no pin positions" in text


def drop(line_start):
    def change(lines):
        return [line for line in lines if not line.startswith(line_start)]
    return change


def duplicate(line_start):
    def change(lines):
        return lines + [next(line for line in lines if line.startswith(line_start))]
    return change


def replace(number, old, new):
    def change(lines):
        lines[number - 1] = lines[number - 1].replace(old, new, 1)
        return lines
    return change


def set_field(number, index, value):
    def change(lines):
        fields = lines[number - 1].split(",")
        fields[index] = value
        lines[number - 1] = ",".join(fields)
        return lines
    return change


def cut(number):
    def change(lines):
        lines[number - 1] = lines[number - 1].rsplit(",", 1)[0]
        return lines
    return change


# (table, change, what stderr must hold); None as change removes the table
FAULTS = {
    "point_missing": ("step.csv", drop("ss,125,3.0,,"), "step.csv: no row of ss, 125 C, 3.0 V"),
    "sample_missing": ("codes.csv", drop("tt,27,3.3,40,"), "codes.csv: no row of sample 40"),
    "impulse_point_missing": ("impulse8.csv", drop("fs,-40,3.6,,"), "impulse8.csv: no row of fs, -40 C, 3.6 V"),
    "point_twice": ("sweep.csv", duplicate("sf,27,3.6,,"), "sweep.csv:88: sf, 27 C, 3.6 V again, first on line 35"),
    "sample_twice": ("compliance.csv", duplicate("tt,27,3.3,5,"),
                     "compliance.csv:88: sample 5 again, first on line 52"),
    "field_missing": ("codes.csv", cut(10), "codes.csv:10: 11 fields, expected 12"),
    "not_a_number": ("clocked.csv", set_field(5, 4, "1.2.3"), "clocked.csv:5: idd_ua '1.2.3' is not a number"),
    "not_finite": ("compliance.csv", set_field(7, 4, "nan"), "compliance.csv:7: vout_min_v 'nan' is not a finite"),
    "sample_off_typical": ("codes.csv", set_field(48, 0, "ss"), "codes.csv:48: sample 1 at ss, 27 C, 3.3 V"),
    "unknown_corner": ("step.csv", replace(3, "tt,", "typ,"), "step.csv:3: corner 'typ'"),
    "point_outside": ("impulse8.csv", set_field(8, 1, "27"), "impulse8.csv:8: ss, 27 C, 3.0 V is not a point"),
    "no_run_named": ("clock.csv", drop("#"), "clock.csv:1: no first comment line"),
    "wrong_header": ("weight.csv", replace(2, "iw_ua", "iw"), "weight.csv:2: header"),
    "clock_missing": ("clock.csv", drop("ss,125,3.0,800,"), "clock.csv: no row of ss, 125 C, 3.0 V at 800 MHz"),
    "weight_twice": ("weight.csv", duplicate("tt,27,3.3,3,4,"), "sample 3 at 4 uA again"),
    "last_code_with_dnl": ("transfer.csv", replace(131, "127,,", "127,0.1,"), "transfer.csv:131: code 127 holds a DNL"),
    "code_missing": ("transfer.csv", drop("64,"), "transfer.csv: no row of code 64"),
    "area_missing": ("signoff_values.csv", drop("area,"), "signoff_values.csv: no row of area"),
    "unknown_row": ("signoff_values.csv", replace(3, "dnl,", "dnl_typo,"), "signoff_values.csv:3: row 'dnl_typo'"),
    "row_point_twice": ("signoff_values.csv", duplicate("settling,"),
                        "row settling at ss temp=125 vdd=3.0 again, first on line 7"),
    "large_run_short": ("mc500.csv", drop("500,"), "mc500.csv: no row of sample 500"),
    "table_missing": ("impulse8.csv", None, "impulse8.csv: no such table"),
    "transfer_missing": ("transfer.csv", None, "transfer.csv: no such table"),
}


@pytest.mark.parametrize("name", FAULTS)
def test_fault_fails_naming_file_and_line_and_writes_nothing(tables, tmp_path, capsys, name):
    table, change, says = FAULTS[name]
    path = tables / table
    if change is None:
        path.unlink()
    else:
        path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    code, output = generate(tables, tmp_path / "out")
    assert code != 0
    assert says in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# the sign-off command writes a value of a row at each of its points

@pytest.mark.parametrize("row, values, worst", [
    ("settling", (5.53, 5.54), 5.54), ("settling", (5.54, 5.53), 5.54),
    ("make_before_break", (2.49, 2.48), 2.48), ("make_before_break", (2.48, 2.49), 2.48)])
def test_a_row_is_quoted_at_its_worst_point_by_its_bound(tables, row, values, worst):
    path = tables / "signoff_values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith(row + ",")]
    wheres = ("ss temp=125 vdd=3.0", "tt temp=27 vdd=3.3")
    lines += [f"{row},{where},{value},ns,layout" for where, value in zip(wheres, values)]
    path.write_text("\n".join(lines) + "\n")
    _, readings = datasheet.read_signoff(tables, datasheet.load_rows())
    assert readings[row].value == worst
    assert readings[row].where == wheres[values.index(worst)]


def test_committed_datasheet_is_regenerated_from_the_committed_tables(tmp_path):
    tables = COMMITTED / "tap_mdac"
    if not (tables / "sweep.csv").exists():
        pytest.fail("the characterisation tables are missing: doc/datasheets/tap_mdac/sweep.csv is not in the "
                    "repository, so the committed datasheet cannot be checked")
    code, output = generate(tables, tmp_path)
    assert code == 0
    assert output.read_bytes() == (COMMITTED / "tap_mdac.rst").read_bytes()
    for plot in PLOTS:
        assert (tmp_path / "tap_mdac" / f"{plot}.svg").read_bytes() == (tables / f"{plot}.svg").read_bytes(), plot


@pytest.mark.parametrize("dnl, inl, passing", [(0.5, 0.5, 40), (0.5001, 0.1, 39), (0.1, 0.5001, 39), (-0.5001, 0.1, 39)])
def test_weight_yield_counts_samples_within_both_limits(tables, dnl, inl, passing):
    _, study = datasheet.read_weight(tables, 40)
    for values in study[2][1].values():
        values.update(dnl_full_lsb=0.1, inl_full_lsb=0.1)
    study[2][1][7].update(dnl_full_lsb=dnl, inl_full_lsb=inl)
    assert datasheet.weight_yield(study, datasheet.load_rows())[2] == passing
