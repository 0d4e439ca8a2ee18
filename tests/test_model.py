import json

import numpy as np
import pytest

from vigilladder import bench_noise, coding, linearity, model, model_report, trim

UNIT = 250e3
VREFH, VREFL = 1.5, 0.3
LSB = 2 * (VREFH - VREFL) / 256


def ideal(**changes):
    values = dict(units=np.full((2, model.LEGS), 2 * UNIT), series=np.full((2, coding.LEGS - 1), UNIT),
                  switch=np.zeros((2, model.LEGS, 3)), trim_step=1e3, vrefh=VREFH, vrefl=VREFL, source_ohm=0.0)
    values |= changes
    return model.Die(**values)


# ideal ladder

def test_equal_units_give_the_ideal_transfer():
    volts = ideal().transfer()
    expected = [coding.ideal_differential(code, VREFH, VREFL) for code in range(256)]
    assert np.max(np.abs(volts - expected)) < 1e-9
    dnl, inl = model.figures(volts)
    assert dnl < 1e-9 and inl < 1e-9


def test_vcm_offset_leaves_the_differential_output():
    shifted = ideal(vcm=0.95).transfer()
    assert np.max(np.abs(shifted - ideal().transfer())) < 1e-9


# a known error at the major transition

@pytest.mark.parametrize("side, sign", [(0, 1), (1, 1), (0, -1), (1, -1)])
def test_long_first_leg_gives_the_expected_dnl_at_the_major_transitions(side, sign):
    # leg 1 weighs 1 / (2 + e) against the rest's (1 + e) / (2 + e): about 32 e LSB lost at 63/64 and 191/192
    error = sign * 0.01
    units = np.full((2, model.LEGS), 2 * UNIT)
    units[side, 0] *= 1 + error
    dnl = linearity.dnl(ideal(units=units).transfer())
    assert dnl[63] == pytest.approx(-32 * error, rel=0.03)
    assert dnl[191] == pytest.approx(dnl[63], rel=1e-6)
    assert np.max(np.abs(np.delete(dnl, [63, 191]))) < 0.01


def test_switch_resistance_adds_to_its_leg_at_its_level_only():
    switch = np.zeros((2, model.LEGS, 3))
    switch[0, 0, model.level_index(coding.HIGH)] = 5e3
    units = np.full((2, model.LEGS), 2 * UNIT)
    units[0, 0] += 5e3
    with_switch, with_unit, plain = ideal(switch=switch).transfer(), ideal(units=units).transfer(), ideal().transfer()
    high = np.array([coding.digits(code)[0] == coding.HIGH for code in range(256)])
    assert np.max(np.abs(with_switch - with_unit)[high]) < 1e-12
    assert np.max(np.abs(with_switch - plain)[~high]) < 1e-12
    assert np.min(np.abs(with_switch - plain)[high]) > 1e-6


def test_trim_step_changes_only_its_leg():
    base = ideal().transfer()
    volts = ideal().transfer(trims={"T1P": 12, "T1N": 8, "T2P": 8, "T2N": 8})
    assert not np.allclose(volts, base)
    assert ideal(trim_step=0).transfer(trims={"T1P": 12, "T1N": 8, "T2P": 8, "T2N": 8}) == pytest.approx(base, abs=1e-12)


# production trim on the model

@pytest.mark.parametrize("sign", [1, -1])
def test_production_trim_removes_a_known_error(sign):
    units = np.full((2, model.LEGS), 2 * UNIT)
    units[0, 0] += sign * 4e3
    die = ideal(units=units)
    codes, before, after = model.trimmed(die, die)
    assert before[0] > 0.2
    assert after[0] < 0.01
    # the correction of one long leg is split between the segment's two legs
    assert codes == {"T1P": trim.NOMINAL - sign * 2, "T1N": trim.NOMINAL - sign * 2, "T2P": 8, "T2N": 8}


# noise

def test_one_resistor_on_a_capacitor_gives_kt_over_c():
    kelvin = 300.15
    rms = model.integrated_noise([(0, -1, 10e6)], [(0, 2e-12)], 1, (0, None), kelvin)
    assert rms == pytest.approx(np.sqrt(model.BOLTZMANN * kelvin / 2e-12), rel=0.02)
    assert rms == pytest.approx(bench_noise.band_limited_kt_c(10e6, 2e-12, kelvin), rel=0.005)


def test_noise_doubles_with_four_times_the_temperature():
    cold = model.integrated_noise([(0, -1, 10e6)], [(0, 2e-12)], 1, (0, None), 100.0)
    hot = model.integrated_noise([(0, -1, 10e6)], [(0, 2e-12)], 1, (0, None), 400.0)
    assert hot / cold == pytest.approx(2.0, rel=1e-6)


def test_ideal_ladder_noise_is_both_outputs_band_limited_kt_over_c():
    # each ladder is R behind its 2 pF, so its pole (318 kHz) lies inside the band
    rms = ideal().noise(0, 27.0)
    assert rms == pytest.approx(np.sqrt(2) * bench_noise.band_limited_kt_c(UNIT, model.LOAD_FARAD, 300.15), rel=0.01)


# worst picks, both orders

@pytest.mark.parametrize("order", [(0.2, 0.4), (0.4, 0.2)])
def test_figures_pick_the_larger_error_in_either_order(order):
    volts = np.array([coding.ideal_differential(code, VREFH, VREFL) for code in range(256)])
    volts[100] += order[0] * LSB
    volts[150] -= order[1] * LSB
    dnl, inl = model.figures(volts)
    assert inl == pytest.approx(max(order), rel=0.02)
    assert dnl == pytest.approx(max(order), rel=0.02)


# missing or garbled input

def test_missing_parameter_fails():
    values = ideal().to_dict()
    del values["series"]
    with pytest.raises(ValueError, match="series"):
        model.Die.from_dict(values)


@pytest.mark.parametrize("field, value", [("units", [[1.0] * 3]), ("switch", np.full((2, model.LEGS, 3), np.nan)),
                                          ("series", np.zeros((2, coding.LEGS - 1)))])
def test_garbled_parameter_fails(field, value):
    values = ideal().to_dict() | {field: value}
    with pytest.raises(ValueError):
        model.Die.from_dict(values)


def test_round_trip_through_json():
    die = ideal(vcm_ohm=2e3, source_ohm=1e3, draw_high=3e-7, draw_low=3e-7)
    again = model.Die.from_dict(json.loads(json.dumps(die.to_dict())))
    assert again.transfer() == pytest.approx(die.transfer(), abs=1e-12)


def test_unreadable_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        model.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{corner: ")
    with pytest.raises(ValueError, match="not JSON"):
        model.load(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"corner": {}}))
    with pytest.raises(ValueError, match="trim setting"):
        model.load(partial)


# make model's tables

def test_report_fails_on_a_missing_seed(tmp_path):
    from vigilladder import model_report
    folder = tmp_path / "tt_1v80_27_sample_1"
    folder.mkdir()
    (folder / "command.log").write_text("inl_trimmed_model_lsb = 0.25\ninl_trimmed_transistors_lsb = 0.24\ninl_error_lsb = 0.01\n")
    assert "0.0100" in model_report.agreement(tmp_path, "tt_1v80_27", 1)
    with pytest.raises(ValueError, match="no log"):
        model_report.agreement(tmp_path, "tt_1v80_27", 2)
    (folder / "command.log").write_text("inl_trimmed_model_lsb = 0.25\n")
    with pytest.raises(ValueError, match="printed no"):
        model_report.agreement(tmp_path, "tt_1v80_27", 1)


@pytest.mark.parametrize("errors", [(0.01, 0.03), (0.03, 0.01)])
def test_report_names_the_largest_difference_in_either_order(tmp_path, errors):
    from vigilladder import model_report
    for seed, error in enumerate(errors, start=1):
        folder = tmp_path / f"tt_1v80_27_sample_{seed}"
        folder.mkdir()
        (folder / "command.log").write_text(
            f"inl_trimmed_model_lsb = 0.25\ninl_trimmed_transistors_lsb = 0.24\ninl_error_lsb = {error}\n")
    last = model_report.agreement(tmp_path, "tt_1v80_27", 2).splitlines()[-1]
    assert last.startswith(f"largest difference 0.0300 LSB at seed {errors.index(0.03) + 1}")


def test_block_deck_refuses_a_netlist_without_a_leaf():
    from vigilladder import bench_model
    text = ".subckt vl_switch3 a b\n.ends\n.subckt vl_trim4 a b\n.ends\n.subckt vl_vcm_buffer a b\n.ends\n"
    with pytest.raises(ValueError, match="leaf"):
        bench_model.leaf_cells(text)
    assert bench_model.leaf_cells(text + ".subckt vl_supply_guard a b\n.ends\n").count(".subckt") == 4


def test_block_deck_keeps_the_first_of_a_leaf_given_twice():
    from vigilladder import bench_model
    text = "".join(f".subckt {name} a b\n.ends\n" for name in ("vl_switch3", "vl_trim4", "vl_vcm_buffer", "vl_supply_guard"))
    cells = bench_model.leaf_cells(text + ".subckt vl_switch3 a b c\n.ends\n")
    assert cells.count(".subckt") == 4 and "a b c" not in cells


# the model's mismatch draws

SEGMENT_OHM, SEGMENT_AREA = 125e3, 0.69 * 265.0


def drawn_parameters():
    """A nominal die whose legs hold four segments and whose series units hold two, at both settings."""
    geometry = {side: {"legs": [[SEGMENT_OHM] * 4] * model.LEGS, "series": [[SEGMENT_OHM] * 2] * (coding.LEGS - 1),
                       "leg_areas": [[SEGMENT_AREA] * 4] * model.LEGS,
                       "series_areas": [[SEGMENT_AREA] * 2] * (coding.LEGS - 1)} for side in model.SIDES}
    block = {"switch": [0.0, 0.0, 0.0], "switch_trim": [0.0, 0.0, 0.0]}
    die = ideal().to_dict()
    return {"segments": {"corner": geometry, "trim": geometry}, "blocks": {"corner": block, "trim": block},
            "corner": die, "trim": die}


def test_draw_gives_each_leg_and_unit_the_kits_sigma():
    # sigma of a segment is 2.06 % um / sqrt(W L) = 0.152 %; four in a leg give half that, two in a unit 1/sqrt(2)
    parameters = drawn_parameters()
    zero = {setting: {"switch": np.zeros(3), "switch_trim": np.zeros(3)} for setting in model_report.SETTINGS}
    rng = np.random.default_rng(1)
    dice = [model_report.draw(parameters, zero, rng)["corner"] for _ in range(3000)]
    legs = np.array([die.units for die in dice]) / (4 * SEGMENT_OHM) - 1
    units = np.array([die.series for die in dice]) / (2 * SEGMENT_OHM) - 1
    segment = 0.0206 / np.sqrt(SEGMENT_AREA)
    assert segment == pytest.approx(0.001523, rel=1e-3)
    assert np.std(legs) == pytest.approx(segment / 2, rel=0.02)
    assert np.std(units) == pytest.approx(segment / np.sqrt(2), rel=0.02)
    assert abs(np.mean(legs)) < 0.02 * segment and abs(np.mean(units)) < 0.02 * segment


def test_sigmas_of_the_band_follow_the_same_equation():
    legs, series = model_report.segment_sigmas(drawn_parameters())
    segment = 0.0206 / np.sqrt(SEGMENT_AREA)
    assert legs == pytest.approx(np.full((2, model.LEGS), 4 * SEGMENT_OHM * segment / 2), rel=1e-9)
    assert series == pytest.approx(np.full((2, coding.LEGS - 1), 2 * SEGMENT_OHM * segment / np.sqrt(2)), rel=1e-9)


def test_first_order_curve_follows_the_full_solve():
    nominal = ideal(switch=np.full((2, model.LEGS, 3), 1e3))
    spread = {"switch": [1.0, 0.5, 1.0], "switch_trim": [100.0, 120.0, 90.0]}
    curve, jacobian, sigmas, names = model_report.first_order(nominal, drawn_parameters(), spread)
    assert len(names) == 2 * model.LEGS + 2 * (coding.LEGS - 1) + 2 * model.LEGS * 3
    rng = np.random.default_rng(2)
    for _ in range(3):
        change = rng.standard_normal(len(sigmas)) * sigmas
        values = nominal.to_dict()
        values = {field: np.array(values[field], dtype=float) for field in ("units", "series", "switch")}
        for (field, index), delta in zip(names, change):
            values[field][index] += delta
        exact = ideal(**values).transfer()
        # the second-order terms of a drawn die stay under 1e-4 LSB
        assert np.max(np.abs(curve + change @ jacobian - exact)) < 1e-4 * LSB


def test_band_of_worst_of_forty_holds_full_solves_of_the_model():
    # 25 sets of 40 dice drawn and solved in full: the median of their worst lies inside the band,
    # which a sigma twice the kit's would push well past the top
    parameters = drawn_parameters()
    band = model_report.worst_of_set_band(ideal(), parameters, sets=400)
    zero = {setting: {"switch": np.zeros(3), "switch_trim": np.zeros(3)} for setting in model_report.SETTINGS}
    rng = np.random.default_rng(3)
    worst = []
    for _ in range(25):
        figures = [model.figures(model_report.draw(parameters, zero, rng)["corner"].transfer()) for _ in range(40)]
        worst.append(np.max(figures, axis=0))
    median = np.median(worst, axis=0)
    for column, name in enumerate(("dnl", "inl")):
        low, high = band[name]
        assert low < median[column] < high
        assert 2 * median[column] > high
