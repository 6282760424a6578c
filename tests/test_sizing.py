import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from batten_tiles.mdac import sizing
from batten_tiles.mdac.logic import COLUMNS
from batten_tiles.mismatch import load_fit

EXACT_1 = np.zeros((1, 15))
EXACT_2 = np.zeros((1, 32))


def test_exact_units_give_the_ideal_transfer():
    bits = sizing.bit_currents(EXACT_1, EXACT_2)
    assert bits.tolist() == [[1, 2, 4, 8, 16, 32, 64]]
    transfer = sizing.transfer(bits)[0]
    assert transfer[0] == 127 and transfer[127] == -127
    dnl, inl = sizing.linearity(sizing.transfer(bits))
    assert np.abs(dnl).max() < 1e-12 and np.abs(inl).max() < 1e-12


def test_major_carry_sigma_against_the_hand_calculation():
    # bit 6: 16 units at 4 in I/8; bits 3 to 5: 14 units at -4; the two reference units of
    # segment 2 carry -(64 - 56) / 2 each; bits 0 to 2: 7 units at -1; the eight reference units of
    # segment 1 carry +7 / 8 each
    sigma_1, sigma_2 = 0.01, 0.005
    variance = (16 * 4 ** 2 + 14 * 4 ** 2 + 2 * 4 ** 2) * sigma_2 ** 2 + (7 * 1 + 8 * (7 / 8) ** 2) * sigma_1 ** 2
    assert variance == pytest.approx(512 * sigma_2 ** 2 + 13.125 * sigma_1 ** 2)
    predicted = sizing.transition_sigmas(sigma_1, sigma_2)[63]
    assert predicted == pytest.approx(math.sqrt(variance), rel=1e-12)
    assert predicted == pytest.approx(0.11880, abs=1e-5)
    assert abs(predicted - math.sqrt(variance) / 2) > 0.05


def test_major_carry_sigma_against_draws():
    sigma_1, sigma_2 = 0.012, 0.006
    generator = np.random.default_rng(7)
    bits = sizing.bit_currents(generator.normal(0, sigma_1, (40000, 15)), generator.normal(0, sigma_2, (40000, 32)))
    drawn = sizing.carry_dnl(bits, 63).std()
    assert drawn == pytest.approx(sizing.transition_sigmas(sigma_1, sigma_2)[63], rel=0.03)


def test_one_strong_msb_unit():
    errors_2 = EXACT_2.copy()
    errors_2[0, 2 + 2 + 4 + 8] = 0.01
    bits = sizing.bit_currents(EXACT_1, errors_2)
    assert bits[0, 6] == pytest.approx(64.04)
    assert sizing.carry_dnl(bits, 63)[0] == pytest.approx(4 * 0.01)


def test_one_strong_reference_unit_lowers_its_segment():
    errors_1 = EXACT_1.copy()
    errors_1[0, 0] = 0.08
    bits = sizing.bit_currents(errors_1, EXACT_2)
    assert bits[0, :3] == pytest.approx(np.array([1, 2, 4]) * 8 / 8.08)
    assert bits[0, 3:] == pytest.approx([8, 16, 32, 64])


def test_imbalance_against_the_hand_calculation():
    # iw2 1% high: bits 3 to 6 are 8.08, 16.16, 32.32 and 64.64 in I/8. The end-point LSB is
    # 2 (7 + 121.2) / 127 and the step from 7 to 8 is 2 (8.08 - 7)
    lsb = 2 * (7 + 121.2) / 127
    dnl, inl = sizing.imbalance_dnl(0.01)
    assert dnl == pytest.approx(2 * (8.08 - 7) / lsb - 1, rel=1e-9)
    assert dnl == pytest.approx(0.06989, abs=1e-5)
    assert inl <= dnl


def record(area, yield_, stack=0.5, w=1.0):
    return sizing.Candidate(w, 8.0, 1.0, area, 0.01, 0.005, 0.16, 63, 0.16, yield_, stack)


@pytest.mark.parametrize("short, chosen", [(0.9901, 10.0), (0.9899, 20.0), (0.99, 10.0)])
def test_yield_just_past_or_short_of_the_target(short, chosen):
    small, large = record(10.0, short), record(20.0, 0.995)
    assert sizing.choose([small, large]).area_um2 == chosen
    assert sizing.choose([large, small]).area_um2 == chosen


@pytest.mark.parametrize("stack, chosen", [(0.9, 10.0), (0.905, 20.0)])
def test_headroom_just_past_the_limit(stack, chosen):
    small, large = record(10.0, 0.999, stack), record(20.0, 0.999)
    assert sizing.choose([small, large]).area_um2 == chosen
    assert sizing.choose([large, small]).area_um2 == chosen


def test_equal_areas_go_to_the_narrower_unit_in_either_order():
    narrow, wide = record(10.0, 0.999, w=1.0), record(10.0, 0.999, w=2.0)
    assert sizing.choose([narrow, wide]) == sizing.choose([wide, narrow]) == narrow


def test_no_passing_candidate_is_an_error():
    with pytest.raises(ValueError, match="no candidate"):
        sizing.choose([record(10.0, 0.98), record(20.0, 0.999, stack=1.2)])


def test_worst_transition_in_either_order():
    assert sizing.worst([0.1, 0.3, 0.2]) == sizing.worst([0.2, 0.3, 0.1]) == 1
    assert sizing.worst([0.3, 0.1]) == 0 and sizing.worst([0.1, 0.3]) == 1
    assert sizing.worst([0.3, 0.3]) == 0


def test_yield_falls_with_sigma():
    wide = sizing.yield_estimate(0.02, 0.01, draws=4000)
    narrow = sizing.yield_estimate(0.01, 0.005, draws=4000)
    assert 0 <= wide < narrow <= 1
    assert sizing.yield_estimate(0.0, 0.0, draws=10) == 1.0


@pytest.mark.parametrize("sigmas", [(-0.01, 0.01), (0.01, -0.01), (math.nan, 0.01)])
def test_negative_or_garbled_sigma_fails(sigmas):
    with pytest.raises(ValueError):
        sizing.transition_sigmas(*sigmas)
    with pytest.raises(ValueError):
        sizing.yield_estimate(*sigmas, draws=10)


def test_wrong_number_of_unit_errors_fails():
    with pytest.raises(ValueError, match="unit errors"):
        sizing.bit_currents(np.zeros((1, 14)), EXACT_2)


def test_gm_over_i_refuses_to_extrapolate():
    gm = sizing.gm_over_i(load_fit()["nfet"].points)
    assert gm(3.0, 8.0, 4.0) > gm(3.0, 8.0, 30.0)
    with pytest.raises(ValueError, match="outside the fitted span"):
        gm(30.0, 1.0, 1.0)
    assert gm(30.0, 1.0, 1.0, clamp=True) == gm(1.0, 1.0, 1.0)


def test_fit_file_faults_reach_the_sizing(tmp_path):
    with pytest.raises(ValueError):
        sizing.main(["--fit", str(tmp_path / "absent.toml"), "--output", str(tmp_path / "sizes.toml")])
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[nfet\nmodel = 1\n")
    with pytest.raises(ValueError):
        sizing.main(["--fit", str(garbled), "--output", str(tmp_path / "sizes.toml")])


def test_one_candidate_from_the_committed_fit():
    fit = load_fit()["nfet"]
    candidate = sizing.evaluate(3.0, 8.0, 1.0, fit, sizing.gm_over_i(fit.points), draws=2000)
    assert candidate.area_um2 == pytest.approx(53.09, abs=0.01)
    assert candidate.sigma_1 > candidate.sigma_2 > 0
    assert candidate.worst_code == 63
    assert candidate.major_sigma_lsb == pytest.approx(
        math.sqrt(512 * candidate.sigma_2 ** 2 + 13.125 * candidate.sigma_1 ** 2))


def test_committed_sizes_name_the_chosen_unit():
    sizes = tomllib.loads(sizing.SIZES.read_text())
    assert sizing.SIZES.read_text().startswith("# generated by python -m batten_tiles.mdac.sizing")
    unit = sizes["unit"]
    assert unit["predicted_yield"] >= sizing.TARGET_YIELD
    assert unit["stack_v"] <= sizing.COMPLIANCE_V - sizing.SWITCH_DROP_V
    switch = sizing.switches(sizing.load_switch())
    assert {f"bit{bit}": {"w": w, "nf": nf} for bit, (w, nf) in switch.items()} == \
        {key: value for key, value in sizes["switch"].items() if key != "l"}


# steering switches from the switch characterisation

def test_switches_against_the_hand_calculation():
    # 15.8642 uA/um: bit 6 needs 64 / 15.8642 = 4.0342 um a side, two fingers of 2.0171 um, drawn at
    # 2.02; bits 5 and 4 take 1.01 and 0.51 um fingers at the same current density; bit 3 would need
    # 0.5043 um and takes the two least fingers
    found = sizing.switches(15.8642)
    assert found == {0: (0.42, 2), 1: (0.42, 2), 2: (0.42, 2), 3: (0.42, 2), 4: (0.51, 2), 5: (1.01, 2),
                     6: (2.02, 2)}
    assert found[6][0] * found[6][1] * 15.8642 >= 64


@pytest.mark.parametrize("ua_per_um, bit, expected", [
    (64 / 6.72, 6, (3.36, 2)), (64 / 6.72 - 0.001, 6, (2.25, 3)),
    (8 / 0.84, 3, (0.42, 2)), (8 / 0.845, 3, (0.43, 2)),
])
def test_switch_finger_limits(ua_per_um, bit, expected):
    assert sizing.switches(ua_per_um)[bit] == expected


def test_committed_switch_characterisation():
    assert sizing.SWITCH.read_text().startswith("# generated by python -m batten_tiles.mdac.switch")
    found = tomllib.loads(sizing.SWITCH.read_text())
    least = min(point["ua_per_um"] for point in found["point"])
    assert sizing.load_switch() == least
    assert len(found["point"]) == 15


@pytest.mark.parametrize("text, says", [
    ("", "is not a current above zero"),
    ("least_ua_per_um = -1\ndrop_v = 0.1\ndrain_v = 1.0\n", "is not a current above zero"),
    ("least_ua_per_um = 15\ndrop_v = 0.2\ndrain_v = 1.0\n", "not at the compliance point"),
    ("least_ua_per_um = 15\ndrop_v = 0.1\n", "not at the compliance point"),
    ("least_ua_per_um = [15\n", "cannot read"),
])
def test_refused_switch_characterisation(tmp_path, text, says):
    path = tmp_path / "switch.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=says):
        sizing.load_switch(path)


def test_missing_switch_characterisation(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        sizing.load_switch(tmp_path / "switch.toml")


# switching charge

def test_gate_capacitance_against_the_hand_calculation():
    # 3.9 x 8.854 aF/um / 11.6 nm = 2.9768 fF/um2 of gate, and 2 x 0.2755 fF/um of overlap
    assert sizing.gate_capacitance_ff("nfet", 0.42, 0.5) == pytest.approx(2.9768 * 0.21 + 0.551 * 0.42, abs=1e-4)
    assert sizing.gate_capacitance_ff("nfet", 0.42, 0.5) == pytest.approx(0.8566, abs=1e-4)
    assert sizing.gate_capacitance_ff("pfet", 0.84, 0.5) == pytest.approx(2.9387 * 0.42 + 0.3884 * 0.84, abs=1e-4)


def test_switched_capacitance_against_the_hand_calculation():
    # xn drives a 0.42 um nfet and pfet of the xor; b drives the nand's nfet and 0.84 um pfet and the
    # inverter; bn, gp and gm each drive an nfet and a 0.84 um pfet. Half of xn, one of b and bn and
    # one of gp and gm rise, with one side of the pair: 0.84 um a side for bits 0 to 3, then 1.02,
    # 2.02 and 4.04 um
    logic = {name: {"w": w, "l": l} for name, (w, l, _) in sizing.LOGIC.items()}
    switch = tomllib.loads(sizing.SIZES.read_text())["switch"]
    n, p, p_wide = (sizing.gate_capacitance_ff("nfet", 0.42, 0.5), sizing.gate_capacitance_ff("pfet", 0.42, 0.5),
                    sizing.gate_capacitance_ff("pfet", 0.84, 0.5))
    per_bit = (n + p) / 2 + ((2 * n + p_wide + p) + (n + p_wide)) / 2 + (n + p_wide)
    sides = sizing.gate_capacitance_ff("nfet", 4 * 0.84 + 1.02 + 2.02 + 4.04, 0.5)
    found = sizing.switched_capacitance_ff(COLUMNS, logic, switch)
    assert found == pytest.approx(7 * per_bit + sides, rel=1e-9)
    assert found == pytest.approx(66.59, abs=0.01)


def test_clocked_supply_against_the_hand_calculation():
    # 143 uA with 66.59 fF x 3.6 V at 200 MHz = 47.94 uA
    assert sizing.clocked_supply_ua(66.59, 3.6) == pytest.approx(143 + 47.945, abs=0.01)


def test_predicted_charge_against_the_schematic_simulation():
    # the clocked bench on the schematic, which holds no wiring
    text = (Path(__file__).parent / "cases" / "clocked_schematic.txt").read_text()
    simulated = float(text.split("charge_pc = ")[1].split()[0])
    predicted = tomllib.loads(sizing.SIZES.read_text())["charge"]["transition_pc_3v3"]
    assert predicted == pytest.approx(simulated, rel=0.25)
    assert not predicted / 2 == pytest.approx(simulated, rel=0.25)
