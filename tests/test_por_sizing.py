import math
import tomllib

import pytest

from batten_tiles.por import sizing
from batten_tiles.por.schematic import SIZES

# coefficients chosen so that one device of 16 x 16 um (pfet), 4 x 40 um (nfet) or 8 x 8 um (pfet) has a
# threshold sigma of exactly 1, 1 and 2 mV
A_PFET = 16 * math.sqrt(2)
A_NFET = math.sqrt(2) * math.sqrt(160)

POINT = sizing.OperatingPoint(divider_gain=1.05, reference_v=1.5, pair_slope_v=0.10, output_slope_v=0.06,
                              output_body_ratio=0.0, pair_drop_v=0.12, ptat_drop_v=0.4, mirror_gm_over_i=5.0,
                              load_to_input_gm=0.3)


def sizes(**changed):
    found = sizing.with_choice((16.0, 16.0), 7, 20)
    found["divider"] = {"top": 1, "bottom": 20}
    for group, values in changed.items():
        found[group] = found[group] | values
    return found


def test_loop_and_gain_by_hand():
    # loop 1 / (1 - (0.10 - 0.06) / 0.12) = 1.5; gain (0.4 + 1/5) / 0.12 * 1.5 = 7.5
    assert POINT.loop == pytest.approx(1.5)
    assert POINT.gain == pytest.approx(7.5)


def test_body_effect_of_the_eight_shortens_the_loop():
    # loop 1 / (1 + 0.25 - (0.10 - 0.06) / 0.12) = 12 / 11; gain (0.4 + 1/5) / 0.12 * 12 / 11 = 60 / 11
    body = sizing.OperatingPoint(**{**POINT.__dict__, "output_body_ratio": 0.25})
    assert body.loop == pytest.approx(12 / 11)
    assert body.gain == pytest.approx(60 / 11)


def test_committed_gain_against_its_simulation():
    # the first-order gain against the reference's change under an offset on the single pair device; a
    # loop without the body term gave 8.20 against 5.46
    point = tomllib.loads(SIZES.read_text())["operating_point"]
    assert point["reference_gain"] == pytest.approx(point["reference_gain_simulated"], rel=0.05)


def test_threshold_sigma_by_hand():
    terms = sizing.threshold_terms(POINT, sizes(), A_NFET, A_PFET, resistor_pct_um=4.64)

    # pair: 1.05 * 7.5 * sqrt(1 + 1/8) mV
    assert terms["reference_pair"] == pytest.approx(8.3527, abs=1e-4)
    # mirror: 1.05 * hypot(1 + 3.75, 3.75) mV, 3.75 = 7.5 * 0.10 V * 5 /V
    assert terms["mirror"] == pytest.approx(6.3544, abs=1e-4)
    # PTAT resistor, 7 x 2 x 25 um: 1.05 * 400 mV * 4.64 % / sqrt(0.35 * 350)
    assert terms["ptat_resistor"] == pytest.approx(1.7607, abs=1e-4)
    # pair resistor, 4 x 4 x 25 um: 1.05 * 600 mV * 1.5 * 4.64 % / sqrt(0.35 * 400)
    assert terms["pair_resistor"] == pytest.approx(3.7059, abs=1e-4)
    assert terms["divider_diode"] == pytest.approx(2.0, abs=1e-4)
    # divider 1 over 20 segments: 1.05 * 1500 mV / 21 * hypot(4.64 / sqrt(8.75), 4.64 / sqrt(175)) %
    assert terms["divider_ratio"] == pytest.approx(1.2055, abs=1e-4)
    # comparator: 1.05 * hypot(A_NFET / 8, 0.3 * A_PFET / sqrt(40))
    assert terms["comparator"] == pytest.approx(2.6044, abs=1e-4)
    assert sizing.threshold_sigma_mv(terms) == pytest.approx(11.799, abs=1e-3)


def test_four_times_the_pair_area_halves_its_term():
    small = sizing.threshold_terms(POINT, sizes(), A_NFET, A_PFET)
    large = sizing.threshold_terms(POINT, sizes(pair={"w": 32.0, "l": 32.0}), A_NFET, A_PFET)
    assert large["reference_pair"] == pytest.approx(small["reference_pair"] / 2)
    assert large["mirror"] == pytest.approx(small["mirror"])


def test_pair_term_without_the_loop_is_smaller():
    # the pair in weak inversion: both slopes equal, loop 1
    weak = sizing.OperatingPoint(**{**POINT.__dict__, "pair_slope_v": 0.06})
    assert weak.loop == pytest.approx(1.0)
    terms = sizing.threshold_terms(weak, sizes(), A_NFET, A_PFET)
    assert terms["reference_pair"] == pytest.approx(1.05 * 5.0 * math.sqrt(1.125))


def points(values):
    return {("tt", index): (value, 1.5) for index, value in enumerate(values)}


@pytest.mark.parametrize("bottom, allowed", [(49, True), (50, False)])
def test_divider_share_of_the_hysteresis_just_either_side(monkeypatch, bottom, allowed):
    # against 60.5 mV: 1.5 V * 2 / 49 = 61.2 mV passes, 1.5 V * 2 / 50 = 60.0 mV does not
    monkeypatch.setattr(sizing, "DIVIDER_BOTTOM", range(bottom, bottom + 1))
    monkeypatch.setattr(sizing, "HYSTERESIS_MV", 60.5)
    size = sizes(divider={"top": 2, "bottom": bottom})
    if allowed:
        assert sizing.choose_bottom(points([2.70, 2.80]), size, 10.0) == bottom
    else:
        with pytest.raises(ValueError, match="mV of hysteresis"):
            sizing.choose_bottom(points([2.70, 2.80]), size, 10.0)


def test_bottom_centres_the_budget():
    # with K = 40 / 38, a bottom of b moves every point by 1.5 V * (1 + 2 / b - 40 / 38)
    chosen = sizing.choose_bottom(points([2.70, 2.80]), sizes(divider={"top": 2, "bottom": 38}), 10.0)
    moved = [value for value, _ in sizing.shifted(points([2.70, 2.80]), sizes(divider={"top": 2, "bottom": 38}),
                                                   chosen).values()]
    assert abs((max(moved) + min(moved)) / 2 - 2.75) <= 0.02


@pytest.mark.parametrize("budget, allowed", [
    ([2.80, 2.889], True),    # highest plus 3 x 20 mV is 2.949 V
    ([2.80, 2.891], False),   # 2.951 V, past the 2.95 V ceiling
    ([2.601, 2.80], True),
    ([2.599, 2.80], False),   # a point below the stretch window
])
def test_limits_of_the_bottom_just_either_side(monkeypatch, budget, allowed):
    # one bottom only, the one the sizes hold, so the budget is not moved
    monkeypatch.setattr(sizing, "DIVIDER_BOTTOM", range(40, 41))
    size = sizes(divider={"top": 2, "bottom": 40})
    if allowed:
        assert sizing.choose_bottom(points(budget), size, 20.0) == 40
    else:
        with pytest.raises(ValueError, match="no divider bottom"):
            sizing.choose_bottom(points(budget), size, 20.0)


def test_spread_either_order():
    assert sizing.spread(points([2.7, 2.8])) == pytest.approx(0.1)
    assert sizing.spread(points([2.8, 2.7])) == pytest.approx(0.1)


def test_corners_come_from_the_lock():
    found, temperatures = sizing.corners()
    assert [corner[0] for corner in found] == ["tt", "ss", "ff", "sf", "fs"]
    assert found[1] == ("ss", "high", "high") and found[2] == ("ff", "low", "low")
    assert found[3] == ("sf", "typical", "typical")
    assert temperatures == [-40, 27, 125]


@pytest.mark.parametrize("text", ["", "[[corner]]\nprocess = \"tt\"\n", "kind = \n"])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises((ValueError, KeyError)):
        sizing.corners(path)


def test_committed_sizes_meet_their_own_budget():
    committed = tomllib.loads(SIZES.read_text())
    prediction, budget = committed["prediction"], committed["budget"]
    assert prediction["sigma_mv"] <= sizing.SIGMA_TARGET_MV < sizing.SIGMA_LIMIT_MV
    thresholds = [point["threshold_v"] for point in budget["point"]]
    assert len(thresholds) == 15
    assert min(thresholds) >= sizing.STRETCH_V[0] and max(thresholds) <= sizing.STRETCH_V[1]
    assert max(thresholds) + 3 * prediction["sigma_mv"] / 1000 < sizing.CEILING_V
    names = sizing.threshold_terms(POINT, sizes(), A_NFET, A_PFET)
    terms = {name: prediction[f"{name}_mv"] for name in names}
    assert math.sqrt(sum(value ** 2 for value in terms.values())) == pytest.approx(prediction["sigma_mv"], abs=2e-3)
