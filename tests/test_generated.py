import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = {
    "scripts/gen_ladder_core.py": (["spice/vl_ladder_core.spice", "benches/vl_binary_pair.spice"], True),
    "scripts/gen_stimulus.py": (["benches/sim_stimulus.spice", "benches/current_stimulus.spice"], False),
    "scripts/gen_trim_cases.py": ([f"tests/cases/trim_{name}.csv" for name in ("known", "opposite", "out_of_range", "out_of_range_long", "segment3_vrefl", "misread_32", "misread_160")], False),
    "scripts/gen_supply_sweep_case.py": ([f"tests/cases/supply_sweep/supply_sweep_{name}.txt" for name in ("code0", "code255", "supply_first")], False),
}


@pytest.mark.parametrize("script", GENERATORS)
def test_committed_output_matches_its_generator(tmp_path, script):
    outputs, takes_paths = GENERATORS[script]
    shutil.copytree(ROOT / "scripts", tmp_path / "scripts")
    shutil.copytree(ROOT / "vigilladder", tmp_path / "vigilladder")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    for output in outputs:
        (tmp_path / output).parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, script, *(outputs if takes_paths else [])], cwd=tmp_path, check=True)
    for output in outputs:
        assert (tmp_path / output).read_text() == (ROOT / output).read_text(), f"{output} is not what {script} writes"
