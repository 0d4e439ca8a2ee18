from pathlib import Path

import numpy as np
import pytest

from vigilladder import bench_supply_sweep

CASE = Path(__file__).resolve().parent / "cases/supply_sweep"
VDD, VREFH, VREFL = 1.8, 1.5, 0.3


def figures(capsys, monkeypatch, folder=CASE):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREFH", str(VREFH))
    monkeypatch.setenv("SIGNOFF_VREFL", str(VREFL))
    bench_supply_sweep.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def record(name):
    return bench_supply_sweep.read_record(CASE / f"supply_sweep_{name}.txt")


def test_planted_currents_and_trips(capsys, monkeypatch):
    # the case's records plant 7 uA parked at 0.6 V rising (code 0), 3 uA held at 1.2 V falling and 4 uA held
    # at 1.3 V rising (code 255), 2 uA into VREFH and 1 uA into VREFL in the supply-first run, a guard that
    # trips at 1.55 V rising and 1.50 V falling on 20 us samples, and its rail vhigh 60 mV under VREFH with VDD
    # between 0.85 and 1.05 V (code 0)
    values = figures(capsys, monkeypatch)
    assert values["vrefh_excess_rising_park_ua"] == pytest.approx(7, abs=0.1)
    assert values["vrefh_excess_falling_park_ua"] == pytest.approx(0, abs=1e-6)
    assert values["vrefh_own_code0_ua"] == pytest.approx(1.1)
    assert values["vrefh_own_code255_ua"] == pytest.approx(1.3)
    assert values["vrefh_excess_rising_code0_ua"] == pytest.approx(0, abs=1e-6)
    assert values["vrefh_excess_falling_code0_ua"] == pytest.approx(0, abs=1e-6)
    assert values["vrefh_excess_rising_held_ua"] == pytest.approx(4)
    assert values["vrefh_excess_falling_held_ua"] == pytest.approx(3)
    assert values["vdd_into_vrefh_ua"] == pytest.approx(2, abs=0.02)
    assert values["vdd_into_vrefl_ua"] == pytest.approx(1)
    assert values["brownout_error_lsb"] == pytest.approx(2)
    assert values["trip_rising_v"] == pytest.approx(1.55, abs=0.02)
    assert values["trip_falling_v"] == pytest.approx(1.50, abs=0.02)
    assert values["vhigh_deficit_mv"] == pytest.approx(60, abs=0.5)


def test_vhigh_deficit_counts_only_while_the_switches_are_held_off():
    held = record("code0")
    # the same sag with the guard reporting VDD present is the rail at VDD, not a deficit
    held["v(xdut.xcore.vdd_ok)"] = held["v(vdd)"]
    assert bench_supply_sweep.vhigh_deficit(held, "v(xdut.xcore.vdd_ok)", VREFH) is None


def test_guard_output_without_its_rail_fails():
    held = record("code0")
    del held["v(xdut.xcore.vhigh)"]
    with pytest.raises(ValueError, match="vhigh"):
        bench_supply_sweep.vhigh_deficit(held, "v(xdut.xcore.vdd_ok)", VREFH)


def test_core_without_a_guard_prints_no_trip(capsys, monkeypatch, tmp_path):
    for path in CASE.glob("*.txt"):
        lines = path.read_text().splitlines()
        kept = [" ".join(line.split()[:-1]) for line in lines]
        (tmp_path / path.name).write_text("\n".join(kept) + "\n")
    values = figures(capsys, monkeypatch, tmp_path)
    assert "trip_rising_v" not in values and "trip_falling_v" not in values
    assert values["vrefh_excess_rising_park_ua"] == pytest.approx(7, abs=0.1)


def test_guard_that_holds_through_the_brown_out_fails_the_falling_trip():
    held = record("code255")
    held["v(xdut.xcore.vdd_ok)"] = np.where(held["time"] > 2.2e-3, held["v(vdd)"], held["v(xdut.xcore.vdd_ok)"])
    rising, falling = bench_supply_sweep.trips(held, "v(xdut.xcore.vdd_ok)", VREFH)
    assert min(falling) <= 0.3 + 0.02


def test_guard_that_never_rises_fails_the_rising_trip():
    held = record("code0")
    held["v(xdut.xcore.vdd_ok)"] = np.zeros_like(held["time"])
    rising, _ = bench_supply_sweep.trips(held, "v(xdut.xcore.vdd_ok)", VREFH)
    assert max(rising) == pytest.approx(1.98)


def test_ramps_with_the_references_down_give_no_trip():
    first = record("supply_first")
    rising, falling = bench_supply_sweep.trips(first, "v(xdut.xcore.vdd_ok)", VREFH)
    assert rising == [] and len(falling) == 1


def test_run_without_a_brown_out_fails():
    held = record("code0")
    flat = held["time"] > 2.2e-3
    held["v(vdd_src)"] = np.where(flat, VDD, held["v(vdd_src)"])
    with pytest.raises(ValueError, match="dip"):
        bench_supply_sweep.code_run(held, VDD)


def test_own_current_needs_a_steady_supply():
    held = record("code0")
    with pytest.raises(ValueError, match="moves"):
        bench_supply_sweep.steady_mean(held, -held["i(vrefh)"], 1.0e-3)


def test_supply_first_run_with_the_references_up_fails():
    first = record("supply_first")
    first["v(vrefh)"] = np.full_like(first["time"], VREFH)
    with pytest.raises(ValueError, match="references are up"):
        bench_supply_sweep.supply_first(first)


def test_code_that_never_loads_gives_no_held_figure(capsys, monkeypatch, tmp_path):
    for path in CASE.glob("*.txt"):
        lines = path.read_text().splitlines()
        if path.name == "supply_sweep_code0.txt":
            names = lines[0].split()
            outp, outn = names.index("outp"), names.index("outn")
            rows = []
            for line in lines[1:]:
                values = line.split()
                values[outp] = values[outn]
                rows.append(" ".join(values))
            lines = [lines[0]] + rows
        (tmp_path / path.name).write_text("\n".join(lines) + "\n")
    values = figures(capsys, monkeypatch, tmp_path)
    assert "vrefh_excess_rising_held_ua" not in values and "brownout_error_lsb" not in values
    assert "vrefh_excess_falling_code0_ua" not in values
    assert values["vrefh_excess_falling_code255_ua"] == pytest.approx(3)
    assert values["vrefh_excess_rising_park_ua"] == pytest.approx(7, abs=0.1)
