import subprocess
from pathlib import Path

import pytest

from vigilladder import trim

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = "tests/fixtures/trim_dice_long_tt_1v80_27.csv"

# the procedure's verdict on each tester file
EXPECTED = {
    "trim_ideal_typed.csv": 0,
    "trim_known.csv": 0,
    "trim_opposite.csv": 0,
    "trim_out_of_range.csv": 3,
    "trim_out_of_range_long.csv": 2,
    "trim_segment3_vrefl.csv": 3,
    "trim_misread_32.csv": 2,
    "trim_misread_160.csv": 2,
}


def test_every_case_has_a_verdict():
    assert sorted(path.name for path in (ROOT / "tests/cases").glob("trim_*.csv")) == sorted(EXPECTED)


@pytest.mark.parametrize("path, status", [(f"tests/cases/{name}", status) for name, status in EXPECTED.items()]
                         + [(FIXTURE, 0)])
def test_make_trim_hands_back_the_verdict(path, status):
    result = subprocess.run(["make", "trim", f"MEAS={path}"], cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=300)
    assert result.returncode == status, result.stdout
    assert result.stdout.splitlines()[-1] == trim.VERDICTS[status]


def test_make_trim_on_a_missing_file_is_a_misread(tmp_path):
    result = subprocess.run(["make", "trim", f"MEAS={tmp_path / 'absent.csv'}"], cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=300)
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == trim.VERDICTS[2]
