import pytest

from vigilladder import bench_trim_dice

CORE = open("spice/vl_ladder_core.spice").read()


@pytest.mark.parametrize("scale", [1.01, 0.99])
def test_only_the_segment_one_legs_change(scale):
    die = bench_trim_dice.test_die(CORE, scale)
    before, after = CORE.splitlines(), die.splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(changed) == 8
    for old, new in changed:
        assert old.split()[0][:5] in ("Xrp1a", "Xrp1b", "Xrn1a", "Xrn1b")
        assert float(new.split("l=")[1]) == pytest.approx(float(old.split("l=")[1]) * scale, abs=1e-3)


def test_a_core_without_the_legs_fails():
    with pytest.raises(ValueError):
        bench_trim_dice.test_die(CORE.replace("vl_ladder_core", "vl_other_core"), 1.01)
