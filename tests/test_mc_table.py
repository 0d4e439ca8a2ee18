import pytest

from vigilladder import mc_table

FIGURES = {"dnl_untrimmed_lsb": 0.3, "inl_untrimmed_lsb": 0.4, "dnl_trimmed_lsb": 0.1, "inl_trimmed_lsb": 0.2,
           "trim_t1p": 9, "trim_t1n": 8, "trim_t2p": 7, "trim_t2n": 8}


def runs(tmp_path, worse_seed, seeds=3, drop=None):
    for seed in range(1, seeds + 1):
        folder = tmp_path / f"tt_1v80_27_sample_{seed}"
        folder.mkdir()
        scale = 2 if seed == worse_seed else 1
        lines = [f"{name} = {value * (scale if name.endswith('lsb') else 1)}" for name, value in FIGURES.items() if name != drop]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    return tmp_path


@pytest.mark.parametrize("worse_seed", [1, 3])
def test_worst_seed_in_either_order(tmp_path, worse_seed):
    text = mc_table.table(runs(tmp_path, worse_seed), "tt_1v80_27", 3)
    assert text.splitlines()[-1].split()[1:] == [f"{2 * FIGURES[name]:.4f}@{worse_seed}" for name in mc_table.COLUMNS]


def test_missing_seed_fails(tmp_path):
    with pytest.raises(ValueError, match="sample_4"):
        mc_table.table(runs(tmp_path, 1), "tt_1v80_27", 4)


def test_missing_figure_fails(tmp_path):
    assert mc_table.main([str(runs(tmp_path, 1, drop="inl_trimmed_lsb")), "tt_1v80_27", "3"]) == 1
