import math

import numpy as np
import pytest

from vigilladder import bench_current, bench_ladder, bench_noise, bench_sim, bench_startup, coding, stimulus

VREFH, VREFL, VDD = 1.5, 0.3, 1.8
LSB = 2 * (VREFH - VREFL) / 256


def sim_record(tau=0.3e-6, scale=1.0, delay=20e-9, ivdd=-2e-6, ivrefl=1e-6):
    pattern = stimulus.sim_pattern()
    edges, end = stimulus.update_times(pattern)
    time = np.unique(np.concatenate([np.linspace(0, end, 400001), np.array(edges) + stimulus.EDGE / 2]))
    update = np.zeros_like(time)
    differential = np.full_like(time, 0.0)
    for at, (code, _) in zip(edges, pattern):
        update[(time >= at) & (time < at + stimulus.STROBE)] = VDD
    for at, (code, _) in zip(edges, pattern):
        target = scale * coding.ideal_differential(code, VREFH, VREFL)
        after = time >= at + delay
        start = np.interp(at + delay, time, differential) if at > edges[0] else 0.0
        differential[after] = target + (start - target) * np.exp(-(time[after] - at - delay) / tau)
    return {"time": time, "v(outp)": 0.9 + differential / 2, "v(outn)": 0.9 - differential / 2, "v(update)": update,
            "i(vdd)": np.full_like(time, ivdd), "i(vrefh)": np.full_like(time, -3e-6), "i(vrefl)": np.full_like(time, ivrefl)}


def test_sim_figures_of_a_clean_single_pole():
    values = bench_sim.figures(sim_record(), VDD, VREFH, VREFL)
    expected = (20e-9 + 0.3e-6 * math.log(510)) * 1e6
    assert values["settle_us"] == pytest.approx(expected, abs=0.01)
    assert values["settle_rise_us"] == pytest.approx(values["settle_fall_us"], abs=0.01)
    assert values["pattern_error_lsb"] < 0.01
    assert values["idle_ua"] == pytest.approx(5.0, abs=1e-3)
    assert values["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-3)


@pytest.mark.parametrize("slow_step", ["rise", "fall"])
def test_sim_reports_the_slower_direction_in_either_order(slow_step):
    record = sim_record(tau=0.3e-6)
    slow = sim_record(tau=0.6e-6)
    # the rise runs from the second edge (0 to 255), the fall from the third
    edges, _ = stimulus.update_times(stimulus.sim_pattern())
    span = (record["time"] >= edges[1]) & (record["time"] < edges[2]) if slow_step == "rise" else record["time"] >= edges[2]
    for key in ("v(outp)", "v(outn)"):
        record[key][span] = slow[key][span]
    values = bench_sim.figures(record, VDD, VREFH, VREFL)
    other = "fall" if slow_step == "rise" else "rise"
    assert values[f"settle_{slow_step}_us"] > values[f"settle_{other}_us"] + 1
    assert values["settle_us"] == values[f"settle_{slow_step}_us"]


@pytest.mark.parametrize("scale", [-1.0, 0.5])
def test_inverted_or_half_scale_output_gives_no_pattern_error(scale):
    values = bench_sim.figures(sim_record(scale=scale), VDD, VREFH, VREFL)
    assert "pattern_error_lsb" not in values
    assert values["transfer_error_lsb"] > 60


def test_sim_needs_every_update_edge():
    record = sim_record()
    record["v(update)"][record["time"] > 200e-6] = 0
    with pytest.raises(ValueError):
        bench_sim.figures(record, VDD, VREFH, VREFL)


def startup_record(supply_first=True, tau=5e-6, bias_tau=2e-6, final_offset=0.0, dead_current=1e-6):
    time = np.linspace(0, 120e-6, 24001)
    supply_at, refs_at = (1e-6, 21e-6) if supply_first else (21e-6, 1e-6)
    supply = np.clip((time - supply_at) / 10e-6, 0, 1) * VDD
    refs = np.clip((time - refs_at) / 10e-6, 0, 1)
    vrefh, vrefl = refs * VREFH, refs * VREFL
    midpoint = (vrefh + vrefl) / 2
    after = np.clip(time - 31e-6, 0, None)
    vcm = np.where(time < 31e-6, 0.0, midpoint + final_offset - (0.9 + final_offset) * np.exp(-after / tau))
    bias = np.where(time < 31e-6, 0.0, 0.6 * (1 - np.exp(-after / bias_tau)))
    dead = (supply == 0) & (refs == 1)
    current = np.where(dead, dead_current, 2.5e-6)
    return {"time": time, "v(vcm)": vcm, "v(vrefh)": vrefh, "v(vrefl)": vrefl, "v(vdd_src)": supply,
            "v(refh_src)": vrefh, "v(refl_src)": vrefl, "v(xdut.xbuffer.x)": bias, "i(vrefh)": -current}


def test_startup_counts_from_the_later_ramp():
    # both ramps end by 31 us; VCM needs 5 us * ln(0.9 / 0.02) there, the bias 2 us * ln(0.6 / 0.02)
    for supply_first in (True, False):
        settled = bench_startup.startup_time(startup_record(supply_first))
        assert settled == pytest.approx(5e-6 * math.log(0.9 / 0.02), abs=0.1e-6)


def test_startup_waits_for_the_shunt_bias():
    settled = bench_startup.startup_time(startup_record(tau=1e-6, bias_tau=6e-6))
    assert settled == pytest.approx(6e-6 * math.log(0.6 / 0.02), abs=0.1e-6)


def test_startup_takes_the_slower_order_with_supply_first_slow():
    records = [startup_record(True, tau=8e-6), startup_record(False, tau=3e-6)]
    assert bench_startup.slowest_startup(records) == pytest.approx(8e-6 * math.log(0.9 / 0.02), abs=0.1e-6)


def test_startup_takes_the_slower_order_with_references_first_slow():
    records = [startup_record(True, tau=3e-6), startup_record(False, tau=8e-6)]
    assert bench_startup.slowest_startup(records) == pytest.approx(8e-6 * math.log(0.9 / 0.02), abs=0.1e-6)


def test_buffer_that_never_starts_gives_no_figure():
    record = startup_record()
    record["v(vcm)"] = np.zeros_like(record["time"])
    assert bench_startup.startup_time(record) is None
    assert bench_startup.slowest_startup([startup_record(), record]) is None


def test_vcm_off_the_midpoint_gives_no_figure():
    assert bench_startup.startup_time(startup_record(final_offset=0.03)) is None


def test_bias_that_settles_too_late_to_be_seen_gives_no_figure():
    record = startup_record()
    late = record["time"] > 100e-6
    record["v(xdut.xbuffer.x)"][late] = 0.8
    assert bench_startup.startup_time(record) is None


def test_dead_supply_current_of_the_references_first_run():
    record = startup_record(False, dead_current=37e-6)
    assert bench_startup.dead_supply_current(record) == pytest.approx(37e-6)
    assert bench_startup.dead_supply_current(startup_record(True)) is None


def test_dead_supply_current_leaves_out_the_ramp_charge():
    record = startup_record(False, dead_current=2e-6)
    time = record["time"]
    charge = (time >= 11e-6) & (time < 11.5e-6)
    record["i(vrefh)"][charge] = -40e-6
    assert bench_startup.dead_supply_current(record) == pytest.approx(2e-6)
    record["i(vrefh)"][(time > 18e-6) & (time < 19e-6)] = -6e-6
    assert bench_startup.dead_supply_current(record) == pytest.approx(6e-6)


def dead_junction_record(vcm=0.6, leg=0.75, drain=0.4, legs_drain=0.0):
    record = startup_record(False)
    refs = record["v(refh_src)"] / VREFH
    record["v(vdd)"] = record["v(vdd_src)"]
    record["v(vcm)"] = refs * vcm
    record["v(xdut.xbuffer.x)"] = refs * drain
    record["v(xdut.xbuffer.y)"] = refs * legs_drain
    record["v(xdut.xcore.sp1)"] = refs * leg
    record["v(xdut.xcore.xtp1_net1)"] = refs * leg
    return record


def test_dead_forward_bias_of_a_reverse_biased_hold():
    bias, group = bench_startup.dead_forward_bias(dead_junction_record(legs_drain=-0.01))
    assert bias == pytest.approx(-0.01)
    assert group == "source legs' drain in the VDD well"


def test_dead_forward_bias_finds_each_junction():
    cases = [
        (dict(vcm=0.0, drain=0.0), 0.3, "n+ in the VREFL p-well"),
        (dict(leg=0.25), 0.05, "n+ in the VREFL p-well"),
        (dict(leg=1.6), 0.1, "p+ in the VREFH n-well"),
        (dict(drain=0.7), 0.1, "M1 drain in its VCM well"),
        (dict(legs_drain=0.025), 0.025, "source legs' drain in the VDD well"),
    ]
    for changes, expected, junction in cases:
        bias, group = bench_startup.dead_forward_bias(dead_junction_record(**changes))
        assert bias == pytest.approx(expected)
        assert group == junction
    assert bench_startup.dead_forward_bias(startup_record(True) | {
        "v(vdd)": np.zeros(24001), "v(xdut.xbuffer.y)": np.zeros(24001), "v(xdut.xcore.sp1)": np.zeros(24001)}) is None


def test_startup_record_missing_the_bias_fails():
    record = startup_record()
    del record["v(xdut.xbuffer.x)"]
    with pytest.raises(KeyError):
        bench_startup.startup_time(record)


def ladder_record(ternary, binary, flip=False, codes=256):
    sweep = np.arange(codes) + 0.5
    ideal = np.array([coding.ideal_differential(int(code), VREFH, VREFL) for code in sweep]) * (-1 if flip else 1)
    return {"v-sweep": sweep, "i(vrefht)": -np.array([ternary(int(c)) for c in sweep]),
            "i(vrefhn)": -np.array([binary(int(c)) for c in sweep]),
            "v(outp_t)": ideal / 2, "v(outn_t)": -ideal / 2, "v(outp_b)": ideal / 2, "v(outn_b)": -ideal / 2}


def test_ladder_ratio_of_known_means():
    values = bench_ladder.figures(ladder_record(lambda c: 1e-6 if c % 2 else 3e-6, lambda c: 8e-6), VREFH, VREFL)
    assert values["ratio_pct"] == pytest.approx(25.0)
    values = bench_ladder.figures(ladder_record(lambda c: 8e-6, lambda c: 1e-6 if c % 2 else 3e-6), VREFH, VREFL)
    assert values["ratio_pct"] == pytest.approx(400.0)


def test_ladder_refuses_a_wrong_output_or_a_short_sweep():
    with pytest.raises(ValueError):
        bench_ladder.figures(ladder_record(lambda c: 1e-6, lambda c: 2e-6, flip=True), VREFH, VREFL)
    with pytest.raises(ValueError):
        bench_ladder.figures(ladder_record(lambda c: 1e-6, lambda c: 2e-6, codes=200), VREFH, VREFL)


def test_band_limited_thermal_noise():
    # 250 kOhm and 2 pF: pole 318 kHz, 45.5 uV rms over all frequencies, 80.6 % of the power below 1 MHz
    value = bench_noise.band_limited_kt_c(250e3, 2e-12, 300.15)
    full = math.sqrt(1.380649e-23 * 300.15 / 2e-12)
    assert value == pytest.approx(full * math.sqrt(2 / math.pi * math.atan(2 * math.pi * 250e3 * 2e-12 * 1e6)), rel=1e-4)


def noise_log(unit_scale, outputs):
    unit = bench_noise.band_limited_kt_c(250e3, 2e-12, 300.15) * unit_scale
    lines = ["unit_resistor 250000", f"unit_noise {unit}"] + [f"output_noise {code} {value}" for code, value in outputs.items()]
    return "\n".join(lines) + "\n"


def test_noise_takes_the_largest_code_in_either_order():
    outputs = dict(zip(bench_noise.CODES, [50e-6, 60e-6, 70e-6, 65e-6, 55e-6, 52e-6]))
    assert bench_noise.figures(noise_log(1.0, outputs), 27.0)["vn_uvrms"] == pytest.approx(70.0)
    reversed_outputs = dict(zip(bench_noise.CODES, [70e-6, 52e-6, 50e-6, 55e-6, 65e-6, 60e-6]))
    values = bench_noise.figures(noise_log(1.0, reversed_outputs), 27.0)
    assert values["vn_uvrms"] == pytest.approx(70.0) and values["vn_worst_code"] == 0


def test_silent_resistors_give_no_noise_figure():
    outputs = dict(zip(bench_noise.CODES, [1e-6] * 6))
    assert "vn_uvrms" not in bench_noise.figures(noise_log(0.0, outputs), 27.0)


def test_noise_log_missing_a_code_fails():
    outputs = dict(zip(bench_noise.CODES[:5], [1e-6] * 5))
    with pytest.raises(ValueError):
        bench_noise.figures(noise_log(1.0, outputs), 27.0)


def forced_record(up, down, current):
    time = np.linspace(0, 20e-6, 201)
    return {"time": time, "v(xdut.up1)": np.full_like(time, up), "v(xdut.dn1)": np.full_like(time, down),
            "i(vrefh)": np.where(time > 1e-6, -current, -1e-6), "i(vrefl)": np.full_like(time, 0.5e-6)}


def test_forced_pair_reports_the_shoot_through():
    assert bench_startup.forced_pair_current(forced_record(1.8, 1.8, 200e-6), VDD) == pytest.approx(200e-6)
    assert bench_startup.forced_pair_current(forced_record(1.8, 1.8, 2e-6), VDD) == pytest.approx(2e-6)


def test_forced_pair_that_did_not_hold_gives_no_figure():
    assert bench_startup.forced_pair_current(forced_record(1.8, 0.0, 200e-6), VDD) is None


def current_record(extra=lambda code: 1e-9 * code):
    pattern = stimulus.current_pattern()
    edges, end = stimulus.update_times(pattern)
    time = np.linspace(0, end, 200001)
    update = np.zeros_like(time)
    vrefh_delivered = np.full_like(time, 2e-6)
    for at, (code, hold) in zip(edges, pattern):
        update[(time >= at) & (time < at + stimulus.STROBE)] = VDD
        vrefh_delivered[(time >= at) & (time < at + hold)] = 2e-6 + extra(code)
    return {"time": time, "v(update)": update, "v(vcm)": np.full_like(time, 0.905),
            "v(vrefh)": np.full_like(time, VREFH), "v(vrefl)": np.full_like(time, VREFL),
            "i(vdd)": np.full_like(time, -1e-6), "i(vrefh)": -vrefh_delivered, "i(vrefl)": np.full_like(time, 0.5e-6)}


def test_current_average_of_a_known_record():
    values, per_code = bench_current.figures(current_record(), VDD)
    # VDD 1 uA, VREFH 2 uA plus code nA, VREFL sinking counts zero
    assert values["average_ua"] == pytest.approx(1 + 2 + 0.1275, abs=1e-4)
    assert values["peak_code"] == 255 and values["peak_code_ua"] == pytest.approx(3.255, abs=1e-4)
    assert per_code[10][0] == 10 and per_code[10][1] == pytest.approx(3.01e-6, abs=1e-12)


def test_current_peak_code_in_either_order():
    values, _ = bench_current.figures(current_record(lambda code: 1e-9 * (255 - code)), VDD)
    assert values["peak_code"] == 0 and values["peak_code_ua"] == pytest.approx(3.255, abs=1e-4)


def test_current_still_settling_gives_no_figure():
    record = current_record()
    pattern = stimulus.current_pattern()
    edges, _ = stimulus.update_times(pattern)
    at, hold = edges[64], pattern[64][1]
    late = (record["time"] > at + hold - stimulus.SETUP - 0.5e-6) & (record["time"] < at + hold)
    record["i(vrefh)"][late] -= 0.2e-6
    with pytest.raises(ValueError, match="not settled at codes \\[64\\]"):
        bench_current.figures(record, VDD)


def test_current_needs_every_update_edge():
    record = current_record()
    record["v(update)"][record["time"] > 500e-6] = 0
    with pytest.raises(ValueError):
        bench_current.figures(record, VDD)


# the model bench's nominal die in a sampled run

HEADER = "* tt_1v80_27\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n"


def test_nominal_header_turns_only_the_mismatch_off():
    from vigilladder import bench_model
    nominal = bench_model.without_mismatch(HEADER)
    assert bench_model.sampled(HEADER) and not bench_model.sampled(nominal)
    assert nominal == HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    with pytest.raises(ValueError):
        bench_model.without_mismatch("* no switch\n")


def test_segment_deviations_of_a_known_die():
    from vigilladder import bench_model
    nominal = {side: {"legs": [[100.0, 200.0]], "series": [[100.0]], "leg_areas": [[4.0, 4.0]], "series_areas": [[9.0]]}
               for side in "pn"}
    die = {side: {"legs": [[101.0, 198.0]], "series": [[100.5]], "leg_areas": [[4.0, 4.0]], "series_areas": [[9.0]]}
           for side in "pn"}
    deviations, areas = bench_model.segment_deviations(die, nominal)
    assert deviations == pytest.approx([0.01, -0.01, 0.005] * 2)
    assert list(areas) == [4.0, 4.0, 9.0] * 2
