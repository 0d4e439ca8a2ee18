"""Two test dice with both segment 1 legs 1% long and 1% short, trimmed through the TRIM pins.

They show that the production trim moves the legs the right way and by the right
amount, which the mismatch set alone cannot (its errors before trim are small).
"""

import os
import re
import sys
from pathlib import Path

from . import bench_linearity

DICE = {"long": 1.01, "short": 0.99}
SEGMENT_ONE = re.compile(r"(?m)^(Xr[pn]1[ab] \S+ \S+ \S+ \S+ l=)(\S+)$")


def test_die(core, scale):
    """The ladder core with the resistors of both segment 1 legs scaled in length."""
    text, count = SEGMENT_ONE.subn(lambda match: f"{match[1]}{float(match[2]) * scale:.3f}", core)
    if count != 4:
        raise ValueError(f"found {count} segment 1 leg resistors, not 4")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    core = (Path.cwd() / "spice/vl_ladder_core.spice").read_text()
    for name, scale in DICE.items():
        path = folder / f"core_{name}.spice"
        path.write_text(test_die(core, scale))
        for figure, value in bench_linearity.die(folder, path, name).items():
            print(f"{figure.replace('_lsb', f'_{name}_lsb') if figure.endswith('_lsb') else f'{figure}_{name}'} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"trim_dice: {error}", file=sys.stderr)
        sys.exit(1)
