"""Signed-digit recoding and the ideal transfer of the differential ladder."""

LEGS = 8
HALF_LEG = 8

HIGH, MID, LOW = 1, 0, -1


def digits(code):
    """Level of each leg of the positive ladder (legs 1 to 8), as HIGH, MID or LOW."""
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} is outside 0 to 255")
    sign = code >> 7
    levels = []
    for k in range(1, 8):
        bit = (code >> (7 - k)) & 1
        if sign and bit:
            levels.append(HIGH)
        elif not sign and not bit:
            levels.append(LOW)
        else:
            levels.append(MID)
    levels.append(HIGH if sign else LOW)
    return levels


def up_down(code):
    """Switch inputs (up, down) of legs 1 to 8 of the positive ladder."""
    return [(int(level == HIGH), int(level == LOW)) for level in digits(code)]


def ideal_differential(code, vrefh, vrefl):
    """V(OUTP) - V(OUTN) = (VREFH - VREFL) * (2 D - 255) / 256."""
    return (vrefh - vrefl) * (2 * code - 255) / 256


def weight_sum(code):
    """Sum over legs of digit times weight, in units of 1/256 of the reference span."""
    return sum(level * 2 ** (8 - k) for k, level in enumerate(digits(code), start=1))
