"""Production trim of the 2R legs of segments 1 and 2.

The tester measures the differential output at codes 0 and 255 and on both sides of
every transition of segments 1 and 2, with every trim at code 8. A trim step changes
a leg by TRIM_STEP_OHM; its effect on each transition's DNL is taken from the ideal
ladder, and the four codes that leave the smallest sum of squared DNL are chosen.
"""

import argparse
import codecs
import csv
import itertools
import sys

import numpy as np

from . import ladder_model

TRANSITIONS = (31, 63, 95, 159, 191, 223)
CODES = tuple(sorted({0, 255, *TRANSITIONS, *(c + 1 for c in TRANSITIONS)}))
TRIMMED_LEGS = ("T1P", "T1N", "T2P", "T2N")
NOMINAL = 8
LARGEST = 15
TRIM_STEP_OHM = 1000.0
# the differential output cannot leave the span of the references (1.5 V and 0.3 V at trim)
PHYSICAL_VOLTS = 1.2
IDEAL_LSB = 2 * PHYSICAL_VOLTS / 256
IDEAL_FULL_SCALE = PHYSICAL_VOLTS * 255 / 256
# a die that the trim can still correct lies within about 1 LSB of the ideal transfer at these codes:
# 0.68 LSB for a segment 1 leg at the end of the trim range, 0.38 LSB for the trim_dice test die with
# both segment 1 legs 1 % long, 0.27 LSB worst INL before trim over the 40-seed mismatch set. The trim
# moves INL by at most about 0.75 LSB, so a die past 2 LSB cannot meet 1 LSB INL; a reading that far off
# is taken for a misread.
READING_LIMIT_LSB = 2.0
# predicted DNL left at a transition above this rejects the die
RESIDUAL_LIMIT_LSB = 0.5
VERDICTS = {0: "trim verdict: 0 trimmed, set the printed codes",
            2: "trim verdict: 2 measurement not usable, measure the die again",
            3: "trim verdict: 3 past the trim range, reject the die"}


class RangeError(ValueError):
    """The die needs more correction than the trim can give."""


def read_measurement(path):
    """Differential output by code, from a CSV file with columns code and volts."""
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    lines = decoded(path, raw).splitlines()
    rows = [(number, next(csv.reader([line]))) for number, line in enumerate(lines, start=1)
            if line.strip() and not line.startswith("#")]
    if not rows or [cell.strip().lower() for cell in rows[0][1]] != ["code", "volts"]:
        raise ValueError(f"{path}: the first line that is not a comment must be 'code,volts'")
    measured = {}
    for number, row in rows[1:]:
        if len(row) != 2:
            raise ValueError(f"{path}, line {number}: expected two columns")
        try:
            code, volts = int(row[0]), float(row[1])
        except ValueError:
            raise ValueError(f"{path}, line {number}: '{','.join(row)}' is not a code and a voltage") from None
        if not np.isfinite(volts):
            raise ValueError(f"{path}, line {number}: the voltage is not a number")
        if abs(volts) > PHYSICAL_VOLTS:
            raise ValueError(f"{path}, line {number}: {volts:g} V at code {code} lies outside the physical range of +-{PHYSICAL_VOLTS} V")
        if code not in CODES:
            raise ValueError(f"{path}, line {number}: code {code} is not one of the measured codes {list(CODES)}")
        if code in measured:
            raise ValueError(f"{path}, line {number}: code {code} is given twice")
        measured[code] = volts
    missing = [code for code in CODES if code not in measured]
    if missing:
        raise ValueError(f"{path}: codes {missing} are missing")
    return measured


def decoded(path, raw):
    """The file's text; it must be plain ASCII or UTF-8 without a byte-order mark."""
    if raw.startswith((codecs.BOM_UTF16_LE, codecs.BOM_UTF16_BE)) or b"\0" in raw:
        raise ValueError(f"{path}: the file is UTF-16 (or other wide) text; save it as plain ASCII")
    if raw.startswith(codecs.BOM_UTF8):
        raise ValueError(f"{path}: the file begins with a UTF-8 byte-order mark; save it as plain ASCII without one")
    try:
        return raw.decode("utf-8")
    except UnicodeDecodeError as error:
        number = raw[:error.start].count(b"\n") + 1
        raise ValueError(f"{path}, line {number}: byte 0x{raw[error.start]:02x} is not UTF-8 text (a Latin-1 or "
                         "other 8-bit file); save it as plain ASCII") from None


def check_readings(measured):
    """Refuse a measurement that no die can give: a reading off the ideal transfer, or a step that does not rise."""
    lsb = (measured[255] - measured[0]) / 255
    if lsb <= 0:
        raise ValueError("code 255 does not lie above code 0: the output is inverted or dead")
    for code in (0, 255):
        error = (measured[code] - IDEAL_FULL_SCALE * (1 if code else -1)) / IDEAL_LSB
        if abs(error) > READING_LIMIT_LSB:
            raise ValueError(f"code {code} reads {measured[code]:+.6f} V, {error:+.2f} LSB from the ideal full scale "
                             f"(at most {READING_LIMIT_LSB:g} LSB)")
    for code in CODES:
        error = (measured[code] - measured[0]) / lsb - code
        if abs(error) > READING_LIMIT_LSB:
            raise ValueError(f"code {code} reads {measured[code]:+.6f} V, {error:+.2f} LSB from the ideal transfer "
                             f"through codes 0 and 255 (at most {READING_LIMIT_LSB:g} LSB)")
    for lower, upper in zip(CODES, CODES[1:]):
        if measured[upper] <= measured[lower]:
            raise ValueError(f"code {upper} reads {(measured[lower] - measured[upper]) / lsb:.3f} LSB below code {lower}: "
                             "the output must rise at every measured step")


def transition_dnl(measured):
    """DNL in LSB at each transition, with the LSB taken from codes 0 and 255."""
    lsb = (measured[255] - measured[0]) / 255
    if lsb <= 0:
        raise ValueError("code 255 does not lie above code 0: the output is inverted or dead")
    return np.array([(measured[c + 1] - measured[c]) / lsb - 1 for c in TRANSITIONS])


def sensitivity(step=TRIM_STEP_OHM):
    """Change of each transition's DNL for one step on each trimmed leg, from the ideal ladder."""
    base = _ideal_dnl({})
    columns = []
    for leg in TRIMMED_LEGS:
        columns.append(_ideal_dnl({leg: step}) - base)
    return np.array(columns).T


def _ideal_dnl(extra):
    legs = {side: np.full(8, 2 * ladder_model.UNIT_OHM) for side in "PN"}
    for leg, ohms in extra.items():
        legs[leg[2]][int(leg[1]) - 1] += ohms
    positive, negative = ladder_model.Ladder(legs=legs["P"]), ladder_model.Ladder(legs=legs["N"])
    volts = dict(zip(CODES, ladder_model.transfer(positive, negative, CODES)))
    return transition_dnl(volts)


def solve(measured, step=TRIM_STEP_OHM):
    """Trim codes (T1P, T1N, T2P, T2N) that minimise the predicted transition DNL."""
    check_readings(measured)
    dnl = transition_dnl(measured)
    gain = sensitivity(step)
    codes = np.array(list(itertools.product(range(LARGEST + 1), repeat=4)))
    predicted = dnl[None, :] + (codes - NOMINAL) @ gain.T
    # a small cost on unequal halves splits each segment's correction between its two legs
    imbalance = np.abs(codes[:, 0] - codes[:, 1]) + np.abs(codes[:, 2] - codes[:, 3])
    cost = np.sum(predicted ** 2, axis=1) + 1e-6 * imbalance
    best = codes[np.argmin(cost)]
    residual = predicted[np.argmin(cost)]
    # a leg at the end of its range with more than half a step left over cannot be trimmed
    for leg, code in zip(TRIMMED_LEGS, best):
        if code in (0, LARGEST):
            column = np.abs(gain[:, TRIMMED_LEGS.index(leg)])
            touched = column > 0.5 * column.max()
            worst = np.argmax(np.where(touched, np.abs(residual), 0))
            if abs(residual[worst]) > 0.5 * column.max():
                transition = TRANSITIONS[worst]
                raise RangeError(f"{leg} ends at code {code} and leaves {residual[worst]:+.3f} LSB at {transition}/{transition + 1}, "
                                 f"more than half a step ({0.5 * column.max():.3f} LSB): the die is past the trim range")
    worst = int(np.argmax(np.abs(residual)))
    if abs(residual[worst]) > RESIDUAL_LIMIT_LSB:
        transition = TRANSITIONS[worst]
        raise RangeError(f"the best codes leave {residual[worst]:+.3f} LSB at {transition}/{transition + 1}, more than "
                         f"{RESIDUAL_LIMIT_LSB} LSB: the die is past the trim range")
    return dict(zip(TRIMMED_LEGS, (int(code) for code in best))), residual


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vigilladder.trim", description="trim codes from a tester measurement")
    parser.add_argument("measurement", help="CSV file with columns code and volts")
    arguments = parser.parse_args(argv)
    status = 0
    try:
        measured = read_measurement(arguments.measurement)
        codes, predicted = solve(measured)
    except RangeError as error:
        status, message = 3, f"{arguments.measurement}: {error}"
    except ValueError as error:
        message = str(error)
        if not message.startswith(arguments.measurement):
            message = f"{arguments.measurement}: {message}"
        status = 2
    if status:
        print(f"trim: {message}", file=sys.stderr, flush=True)
        print(VERDICTS[status], flush=True)
        return status
    before = transition_dnl(measured)
    for transition, was, will in zip(TRANSITIONS, before, predicted):
        print(f"dnl {transition}/{transition + 1}: {was:+.3f} LSB measured, {will:+.3f} LSB predicted after trim")
    for leg in TRIMMED_LEGS:
        print(f"{leg} = {codes[leg]}")
    print(VERDICTS[0], flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
