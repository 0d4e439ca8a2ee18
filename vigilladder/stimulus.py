"""Code patterns of the whole-macro benches and their piecewise-linear sources."""

RESET_RELEASE = 2e-6
FIRST_UPDATE = 3e-6
SETUP = 200e-9
STROBE = 100e-9
EDGE = 1e-9

LONG_HOLD = 31e-6
SHORT_HOLD = 10e-6
CURRENT_HOLD = 4e-6
MINOR_HOLD = 8e-6
MAJOR_HOLD = 16e-6

ONE_BIT = [1, 2, 4, 8, 16, 32, 64, 128]
TRANSITIONS = [31, 32, 63, 64, 95, 96, 127, 128, 159, 160, 191, 192, 223, 224]


def sim_pattern():
    """(code, hold) pairs: full-scale steps with long holds, then one-bit codes and both sides of each transition."""
    return [(0, LONG_HOLD), (255, LONG_HOLD), (0, LONG_HOLD)] + [(code, SHORT_HOLD) for code in ONE_BIT + TRANSITIONS]


def current_pattern():
    """Every code in turn; the major transitions hold longer, because VCM recovers there for about 10 us."""
    return [(code, MAJOR_HOLD if code % 64 == 0 else MINOR_HOLD if code % 32 == 0 else CURRENT_HOLD) for code in range(256)]


def update_times(pattern):
    """Time of each rising UPDATE edge; the code is applied SETUP before it."""
    times, now = [], FIRST_UPDATE
    for _, hold in pattern:
        times.append(now)
        now += hold
    return times, now


def pwl_sources(pattern, high="{vdd}", source_ohm=1000):
    """ngspice lines: CODE0..7, UPDATE and RESET_N, each a PWL source behind a series resistor."""
    times, end = update_times(pattern)
    lines = []
    for bit in range(8):
        points, level = [(0.0, 0)], 0
        for (code, _), at in zip(pattern, times):
            new = (code >> bit) & 1
            if new != level:
                change = at - SETUP
                points += [(change, level), (change + EDGE, new)]
                level = new
        lines += _source(f"code{bit}", f"CODE{bit}", points, high, source_ohm)
    points = [(0.0, 0)]
    for at in times:
        points += [(at, 0), (at + EDGE, 1), (at + STROBE, 1), (at + STROBE + EDGE, 0)]
    lines += _source("update", "UPDATE", points, high, source_ohm)
    lines += _source("reset", "RESET_N", [(0.0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + EDGE, 1)], high, source_ohm)
    return lines, end


def _source(name, node, points, high, source_ohm):
    # levels scale with the corner's supply, so each point is written as a fraction of it
    body = " ".join(f"{t:.9g} {{{level}*{high.strip('{}')}}}" for t, level in points)
    return [f"v{name} {name}_src 0 pwl({body})", f"r{name} {name}_src {node} {source_ohm}"]
