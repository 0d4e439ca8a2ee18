"""Types out tests/cases/supply_sweep/: three small records of the supply_sweep bench with known figures."""

from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "tests/cases/supply_sweep"
VDD, TOP, DIP, VREFH, VREFL = 1.8, 1.98, 0.8, 1.5, 0.3
RATE = 1e3
STEP = 20e-6
COLUMNS = ["time", "vdd_src", "vdd", "vrefh", "vrefl", "outp", "outn", "update", "reset_n",
           "vrefh#branch", "vrefl#branch", "vdd#branch", "xdut.xcore.vhigh", "xdut.xcore.vdd_ok"]
TRIP_RISING, TRIP_FALLING = 1.55, 1.50


def profile(points):
    """Times and levels of a piecewise-linear supply from (duration, level) pairs after 10 us at 0 V."""
    times, levels = [0.0, 10e-6], [0.0, 0.0]
    for duration, level in points:
        times.append(times[-1] + duration)
        levels.append(level)
    return np.array(times), np.array(levels)


def bump(vdd, falling, centre, height, direction):
    """A current of height at VDD within 50 mV of centre, on ramps moving one way only."""
    return np.where((np.abs(vdd - centre) < 0.05) & (falling == (direction < 0)), height, 0.0)


def guard(vdd):
    """vdd_ok with hysteresis between the two trips."""
    ok = np.zeros_like(vdd)
    state = False
    for i, level in enumerate(vdd):
        if not state and level >= TRIP_RISING:
            state = True
        elif state and level < TRIP_FALLING:
            state = False
        ok[i] = level if state else 0.0
    return ok


def rail(vdd, ok, sag):
    """vhigh: VDD while the guard reports it, else VREFH less sag (a function of VDD)."""
    return np.where(ok > 0, vdd, VREFH - sag(vdd))


def code_record(code, own, bumps, after_lsb, sag=lambda vdd: 0.0 * vdd):
    ramp = lambda start, end: abs(end - start) / RATE
    edges, levels = profile([(ramp(0, TOP), TOP), (100e-6, TOP), (ramp(TOP, VDD), VDD), (100e-6, VDD),
                             (ramp(VDD, DIP), DIP), (ramp(DIP, VDD), VDD), (100e-6, VDD), (ramp(VDD, 0), 0.0),
                             (10e-6, 0.0)])
    time = np.arange(0, edges[-1] + STEP / 2, STEP)
    vdd = np.interp(time, edges, levels)
    falling = np.gradient(vdd, time) < 0
    top = edges[2]
    release, update = top + 40e-6, top + 50e-6
    loaded = time >= update
    lsb = 2 * (VREFH - VREFL) / 256
    level = (code - 127.5) * lsb
    after = time >= edges[7]
    differential = np.where(loaded, level + after * after_lsb * lsb, 0.0)
    delivered = np.where(loaded, own, 0.3e-6)
    for centre, height, direction, held in bumps:
        delivered = delivered + bump(vdd, falling, centre, height, direction) * (loaded == held)
    return {
        "time": time, "vdd_src": vdd, "vdd": vdd, "vrefh": np.full_like(time, VREFH),
        "vrefl": np.full_like(time, VREFL), "outp": 0.9 + differential / 2, "outn": 0.9 - differential / 2,
        "update": np.where((time >= update) & (time < update + 1e-6), vdd, 0.0),
        "reset_n": np.where(time >= release, vdd, 0.0),
        "vrefh#branch": -delivered, "vrefl#branch": delivered, "vdd#branch": np.full_like(time, -1e-6),
        "xdut.xcore.vhigh": rail(vdd, guard(vdd), sag), "xdut.xcore.vdd_ok": guard(vdd),
    }


def supply_first_record():
    edges, levels = profile([(20e-6, VDD), (50e-6 + VREFH / RATE + 100e-6, VDD), (VDD / RATE, 0.0), (10e-6, 0.0)])
    time = np.arange(0, edges[-1] + STEP / 2, STEP)
    vdd = np.interp(time, edges, levels)
    refs = np.clip((time - edges[2] - 50e-6) * RATE / VREFH, 0, 1)
    # 2 uA from VDD into VREFH while it is below 0.5 V, and 1 uA into VREFL besides the divider's 0.3 uA
    into_vrefh = np.where((refs > 0) & (refs * VREFH < 0.5), 2e-6, 0.0)
    divider = 0.3e-6 * refs
    into_vrefl = divider + np.where(refs * VREFH > 0.9, 1e-6, 0.0)
    return {
        "time": time, "vdd_src": vdd, "vdd": vdd, "vrefh": refs * VREFH, "vrefl": refs * VREFL,
        "outp": np.full_like(time, 0.9), "outn": np.full_like(time, 0.9),
        "update": np.zeros_like(time), "reset_n": np.zeros_like(time),
        "vrefh#branch": into_vrefh - divider, "vrefl#branch": into_vrefl, "vdd#branch": np.full_like(time, -1e-6),
        "xdut.xcore.vhigh": rail(vdd, guard(vdd), lambda level: 0.0 * level), "xdut.xcore.vdd_ok": guard(vdd),
    }


def write(path, record):
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<17}" for name in COLUMNS) + "\n")
        for row in zip(*(record[name] for name in COLUMNS)):
            handle.write(" ".join(f"{value: .6e}" for value in row) + "\n")


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    # code 0: 7 uA parked at 0.60 V rising, and vhigh 60 mV under VREFH with VDD between 0.85 and 1.05 V, where the
    # guard holds the switches off; code 255: 3 uA held at 1.20 V falling, 4 uA held at 1.30 V rising, and 2 LSB off after the brown-out
    write(FOLDER / "supply_sweep_code0.txt", code_record(0, 1.1e-6, [(0.60, 7e-6, 1, False)], 0.0,
                                                         lambda vdd: np.where(np.abs(vdd - 0.95) < 0.1, 0.06, 0.0)))
    write(FOLDER / "supply_sweep_code255.txt",
          code_record(255, 1.3e-6, [(1.20, 3e-6, -1, True), (1.30, 4e-6, 1, True)], 2.0))
    write(FOLDER / "supply_sweep_supply_first.txt", supply_first_record())


if __name__ == "__main__":
    main()
