import math

import numpy as np
import pytest

from vigilladder import bench_power_down

VREFH, VREFL, VDD = 1.5, 0.3, 1.8
LSB = 2 * (VREFH - VREFL) / 256
RISE, FALL, END = 30e-6, 330e-6, 430e-6


def power_down_record(tau=2e-6, vcm_tau=8e-6, pd_current=(5e-9, 12e-9, -3e-9), rise=RISE, fall=FALL, end=END):
    time = np.linspace(0, end, 43001)
    pd = np.where((time >= rise) & (time < fall), VDD, 0.0)
    code = 145 * LSB / 2
    after = np.clip(time - fall, 0, None)
    differential = np.where(time < rise, code, np.where(time < fall, 0.0, code * (1 - np.exp(-after / tau))))
    midpoint = (VREFH + VREFL) / 2
    vcm = np.where(time < rise, midpoint, np.where(time < fall, VREFL, midpoint - (midpoint - VREFL) * np.exp(-after / vcm_tau)))
    awake = (pd == 0)
    record = {"time": time, "v(pd)": pd, "v(outp)": vcm + differential / 2, "v(outn)": vcm - differential / 2,
              "v(vcm)": vcm, "v(vrefh)": np.full_like(time, VREFH), "v(vrefl)": np.full_like(time, VREFL)}
    for column, current, awake_current in zip(("i(vdd)", "i(vrefh)", "i(vrefl)"), pd_current, (1.2e-6, 2e-6, -1.5e-6)):
        record[column] = -np.where(awake, awake_current, current)
    return record


def test_currents_of_each_supply_and_their_total():
    record = power_down_record()
    rise, fall = bench_power_down.pd_edges(record, VDD)
    assert rise == pytest.approx(RISE, abs=20e-9) and fall == pytest.approx(FALL, abs=20e-9)
    currents = bench_power_down.power_down_currents(record, rise, fall)
    assert currents["vdd"] == pytest.approx(5e-9, rel=1e-6)
    assert currents["vrefh"] == pytest.approx(12e-9, rel=1e-6)
    assert currents["vrefl"] == pytest.approx(-3e-9, rel=1e-6)


def test_wake_up_of_a_single_pole():
    # code 200 sits 72.5 LSB from zero, so it is within 0.5 LSB after tau * ln(145)
    for tau in (2e-6, 4e-6):
        record = power_down_record(tau=tau)
        rise, fall = bench_power_down.pd_edges(record, VDD)
        output, vcm, before = bench_power_down.wake_up(record, rise, fall, VREFH, VREFL)
        assert before == pytest.approx(145 * LSB / 2)
        assert output == pytest.approx(tau * math.log(145), abs=30e-9)
        assert vcm == pytest.approx(8e-6 * math.log(0.6 / 0.02), abs=30e-9)


def test_inverted_pd_or_a_second_pulse_fails():
    record = power_down_record()
    record["v(pd)"] = VDD - record["v(pd)"]
    with pytest.raises(ValueError):
        bench_power_down.pd_edges(record, VDD)
    record = power_down_record()
    record["v(pd)"][(record["time"] > 380e-6) & (record["time"] < 390e-6)] = VDD
    with pytest.raises(ValueError):
        bench_power_down.pd_edges(record, VDD)


def test_short_power_down_fails():
    record = power_down_record(fall=130e-6)
    rise, fall = bench_power_down.pd_edges(record, VDD)
    with pytest.raises(ValueError, match="shorter"):
        bench_power_down.power_down_currents(record, rise, fall)


def test_output_that_never_returns_gives_no_figure():
    record = power_down_record()
    late = record["time"] >= FALL
    record["v(outp)"][late] = record["v(vcm)"][late]
    record["v(outn)"][late] = record["v(vcm)"][late]
    rise, fall = bench_power_down.pd_edges(record, VDD)
    output, _, _ = bench_power_down.wake_up(record, rise, fall, VREFH, VREFL)
    assert output is None


def test_wake_up_too_late_to_be_seen_holding_gives_no_figure():
    record = power_down_record(tau=15e-6)
    rise, fall = bench_power_down.pd_edges(record, VDD)
    output, _, _ = bench_power_down.wake_up(record, rise, fall, VREFH, VREFL)
    assert output is None


def test_record_without_a_supply_fails():
    record = power_down_record()
    del record["i(vrefl)"]
    with pytest.raises(KeyError):
        bench_power_down.power_down_currents(record, RISE, FALL)
