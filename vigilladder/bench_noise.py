"""Figures of the noise bench: integrated differential noise, and a check that the resistors are noisy."""

import math
import os
import re
from pathlib import Path

BOLTZMANN = 1.380649e-23
CODES = (0, 64, 127, 128, 191, 255)
UNIT_LOAD_F = 2e-12
LOW_HZ, HIGH_HZ = 1.0, 1e6


def band_limited_kt_c(ohms, farads, kelvin):
    """rms noise of R in series with C, integrated from LOW_HZ to HIGH_HZ."""
    pole = 1 / (2 * math.pi * ohms * farads)
    density = 4 * BOLTZMANN * kelvin * ohms
    return math.sqrt(density * pole * (math.atan(HIGH_HZ / pole) - math.atan(LOW_HZ / pole)))


def figures(text, celsius):
    unit = re.findall(r"(?m)^unit_resistor (\S+)$", text)
    unit_noise = re.findall(r"(?m)^unit_noise (\S+)$", text)
    output = {int(code): float(value) for code, value in re.findall(r"(?m)^output_noise (\d+) (\S+)$", text)}
    if len(unit) != 1 or len(unit_noise) != 1 or sorted(output) != list(CODES):
        raise ValueError("the log lacks the unit resistor check or a code's noise")
    expected = band_limited_kt_c(float(unit[0]), UNIT_LOAD_F, celsius + 273.15)
    ratio = float(unit_noise[0]) / expected
    result = {"unit_noise_ratio": ratio}
    if not 0.9 < ratio < 1.1:
        # a silent resistor model would make every output figure too low
        print(f"a res_high_po unit gives {ratio:.2f} of its thermal noise, so no output noise is given")
        return result
    worst = max(CODES, key=lambda code: output[code])
    result |= {"vn_uvrms": output[worst] * 1e6, "vn_worst_code": worst}
    result |= {f"vn_code{code}_uvrms": output[code] * 1e6 for code in CODES}
    return result


def main():
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    for name, value in figures(text, float(os.environ["SIGNOFF_TEMP"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
