import numpy as np
import pytest

from batten_tiles.measure.ramp import main, ramp_figures
from tests.figures import fails_without_figures, run_module

MS = 1e-3
US = 1e-6
TOLERANCE = 1e-4

# the bench's supply: 0 to 3.0 V in 1 ms, held 0.1 ms, down to 2.0 V in 1/3 ms, held 50 us
BREAKS = ([0, 1 * MS, 1.1 * MS, 1.1 * MS + MS / 3, 1.1 * MS + MS / 3 + 50 * US], [0, 3.0, 3.0, 2.0, 2.0])
TIMES = np.linspace(0, BREAKS[0][-1], 30001)

# half the width of an rst edge, so that the edge crosses half the supply exactly at its centre
EDGE = 0.2 * US


def supply(t=TIMES, breaks=BREAKS):
    return np.interp(t, *breaks)


def when(level, rising=True, t=TIMES, breaks=BREAKS):
    """The time at which the supply passes level, on its rise or on its fall."""
    times, levels = breaks
    for k in range(len(times) - 1):
        low, high = sorted((levels[k], levels[k + 1]))
        if levels[k] != levels[k + 1] and (levels[k + 1] > levels[k]) == rising and low <= level <= high:
            return times[k] + (level - levels[k]) / (levels[k + 1] - levels[k]) * (times[k + 1] - times[k])
    raise ValueError(f"the supply never passes {level} V")


def edge(t, at, falling):
    """0 before at and 1 after it, through a straight edge 2 EDGE long centred on at."""
    share = np.clip((t - at + EDGE) / (2 * EDGE), 0, 1)
    return 1 - share if falling else share


def waveform(rise=2.75, fall=2.65, t=TIMES, breaks=BREAKS, events=None):
    """rst follows the supply while asserted; events lists (time, 'release' or 'assert') in order."""
    vdd = supply(t, breaks)
    if events is None:
        events = [(when(rise, True, t, breaks), "release"), (when(fall, False, t, breaks), "assert")]
    level = np.ones_like(t)
    for at, kind in events:
        level = level * edge(t, at, True) if kind == "release" else np.maximum(level, edge(t, at, False))
    rst = vdd * level
    return t, vdd, rst, vdd - rst


def test_thresholds_and_hysteresis_against_hand_values():
    result = ramp_figures(*waveform())
    assert result["vrise_v"] == pytest.approx(2.75, abs=TOLERANCE)
    assert result["vfall_v"] == pytest.approx(2.65, abs=TOLERANCE)
    assert result["hyst_mv"] == pytest.approx(100, abs=0.1)
    assert result["release_us"] == pytest.approx((when(2.75) - 1 * MS) / US, abs=0.05)
    assert result["hold_error_pct"] <= 1.0


@pytest.mark.parametrize("rise", [2.599, 2.601, 2.899, 2.901])
def test_rising_threshold_just_inside_and_just_past_the_window(rise):
    result = ramp_figures(*waveform(rise=rise, fall=rise - 0.1))
    assert result["vrise_v"] == pytest.approx(rise, abs=TOLERANCE)


@pytest.mark.parametrize("hysteresis", [49, 51])
def test_hysteresis_just_either_side_of_50_mv(hysteresis):
    result = ramp_figures(*waveform(rise=2.75, fall=2.75 - hysteresis / 1000))
    assert result["hyst_mv"] == pytest.approx(hysteresis, abs=0.1)


def test_fall_first_gives_the_same_thresholds():
    # the supply starts at 3.0 V, falls to 2.0 V and rises again: the assertion comes before the release
    breaks = ([0, 50 * US, 50 * US + MS / 3, 100 * US + MS / 3, 100 * US + 4 * MS / 3, 150 * US + 4 * MS / 3],
              [3.0, 3.0, 2.0, 2.0, 3.0, 3.0])
    t = np.linspace(0, breaks[0][-1], 30001)
    vdd = supply(t, breaks)
    rst = vdd * edge(t, when(2.65, False, t, breaks), False) * edge(t, when(2.75, True, t, breaks), True)
    result = ramp_figures(t, vdd, rst, vdd - rst)
    assert result["vrise_v"] == pytest.approx(2.75, abs=TOLERANCE)
    assert result["vfall_v"] == pytest.approx(2.65, abs=TOLERANCE)
    assert result["hyst_mv"] == pytest.approx(100, abs=0.1)


def test_release_on_the_top_of_a_fast_rise():
    # 1 us rise, released 6 us after the supply reaches 3.0 V, asserted again at 2.5 V
    breaks = ([0, 1 * US, 41 * US, 41 * US + US / 3, 61 * US], [0, 3.0, 3.0, 2.0, 2.0])
    t = np.linspace(0, breaks[0][-1], 61001)
    events = [(7 * US, "release"), (when(2.5, False, t, breaks), "assert")]
    result = ramp_figures(*waveform(t=t, breaks=breaks, events=events))
    assert result["vrise_v"] == pytest.approx(3.0, abs=TOLERANCE)
    assert result["release_us"] == pytest.approx(6.0, abs=0.01)
    assert result["vfall_v"] == pytest.approx(2.5, abs=TOLERANCE)


def test_shortfall_of_rst_after_the_floor():
    t, vdd, rst, rst_n = waveform()
    sagging = np.where((vdd >= 1.0) & (vdd <= 1.2) & (t < 0.5 * MS), 0.85 * vdd, rst)
    result = ramp_figures(t, vdd, sagging, vdd - sagging)
    assert result["hold_error_pct"] == pytest.approx(15, abs=0.01)


def test_crossings_below_the_floor_are_not_thresholds():
    # rst is released at 0.5 V and asserted at 0.8 V, before the floor, then behaves
    t, vdd, rst, _ = waveform()
    early = (t > when(0.5)) & (t < when(0.8))
    rst = np.where(early, 0.0, rst)
    result = ramp_figures(t, vdd, rst, vdd - rst)
    assert result["vrise_v"] == pytest.approx(2.75, abs=TOLERANCE)


def test_never_released_fails():
    t, vdd, _, _ = waveform()
    with pytest.raises(ValueError, match="never released"):
        ramp_figures(t, vdd, vdd, np.zeros_like(t))


def test_never_asserted_again_fails():
    events = [(when(2.75), "release")]
    with pytest.raises(ValueError, match="never asserted again"):
        ramp_figures(*waveform(events=events))


def test_second_release_on_the_rise_fails():
    events = [(when(2.70), "release"), (when(2.72), "assert"), (when(2.75), "release"),
              (when(2.65, False), "assert")]
    with pytest.raises(ValueError, match="released 2 times"):
        ramp_figures(*waveform(events=events))


def test_supply_that_only_rises_fails():
    t = np.linspace(0, 1 * MS, 1001)
    vdd = 3.0 * t / t[-1]
    with pytest.raises(ValueError, match="both rise and fall"):
        ramp_figures(t, vdd, vdd, np.zeros_like(t))


# the post step's file and its command

def write(path, t, vdd, rst, rst_n):
    lines = [f" {a:.9e}  {b:.9e}  {a:.9e}  {c:.9e}  {a:.9e}  {d:.9e}" for a, b, c, d in zip(t, vdd, rst, rst_n)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_command_prints_the_figures(tmp_path):
    figures = run_module("batten_tiles.measure.ramp", write(tmp_path / "ramp.dat", *waveform()))
    assert figures["vrise_v"] == pytest.approx(2.75, abs=TOLERANCE)
    assert figures["hyst_mv"] == pytest.approx(100, abs=0.1)


@pytest.mark.parametrize("fault, says", [
    ("missing", "no such file"),
    ("garbled", "is not a number"),
    ("columns", "expected 6 fields"),
    ("times", "time columns differ"),
    ("cut", "cut short"),
    ("empty", "holds no point"),
    ("backwards", "time does not increase"),
    ("flat", "never released"),
])
def test_refused_input_fails_without_figures(tmp_path, capsys, fault, says):
    path = tmp_path / "ramp.dat"
    t, vdd, rst, rst_n = waveform()
    if fault != "missing":
        write(path, t, vdd, vdd if fault == "flat" else rst, rst_n)
        text = path.read_text()
        lines = text.splitlines()
        if fault == "garbled":
            lines[100] = lines[100].replace("e", "x", 1)
        elif fault == "columns":
            lines[100] = " ".join(lines[100].split()[:5])
        elif fault == "times":
            fields = lines[100].split()
            fields[2] = f"{float(fields[2]) + 1e-9:.9e}"
            lines[100] = " ".join(fields)
        elif fault == "backwards":
            lines[100], lines[101] = lines[101], lines[100]
        text = "\n".join(lines) + "\n"
        if fault == "cut":
            text = text[:-20]
        elif fault == "empty":
            text = ""
        path.write_text(text)
    fails_without_figures(main, [path], capsys, says)
