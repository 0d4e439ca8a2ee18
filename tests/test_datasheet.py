import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet  # noqa: E402

CONFIG = """include = "signoff/demo.limits.toml"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[bench]]
name = "mc"
deck = "benches/step.sp"
"""

LIMITS = """[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_1v62_m40"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "settling"
figure = "step.settle_us"
max = 5.0
unit = "us"
about = "full-scale settling"

[[spec]]
name = "margin"
figure = "step.margin_deg"
min = 45.0
unit = "deg"
about = "phase margin"

[[spec]]
name = "spread"
figure = "mc.spread_lsb"
max = 0.5
unit = "LSB"
about = "spread over seeds"
samples = 2
corners = ["tt_1v80_27"]
reason = "typical alone"

[[spec]]
name = "sigma"
figure = "mc.sigma_ratio"
min = 0.8
max = 1.25
unit = "ratio"
about = "mean spread over seeds"
statistic = "mean"
samples = 2
corners = ["tt_1v80_27"]
reason = "typical alone"

[[spec]]
name = "later"
figure = "flow.slack_ns"
min = 0
unit = "ns"
about = "slack"
"""

VALUES = """row,where,value,unit,netlist
settling,tt_1v80_27,3.45196,us,schematic
settling,ss_1v62_m40,3.79821,us,schematic
margin,tt_1v80_27,48.1755,deg,schematic
margin,ss_1v62_m40,47.3773,deg,schematic
spread,tt_1v80_27 sample 1,0.2,LSB,schematic
spread,tt_1v80_27 sample 2,0.3,LSB,schematic
sigma,"tt_1v80_27, mean of 2 samples",1.03,ratio,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| full-scale settling | at most 5 | 3.7982 | us | ss_1v62_m40 | 3.452 | 3.7982 | met on the schematic |
| phase margin | at least 45 | 47.377 | deg | ss_1v62_m40 | 47.377 | 48.176 | met on the schematic |
| spread over seeds | at most 0.5 | 0.3 | LSB | tt_1v80_27 sample 2 | 0.2 | 0.3 | met on the schematic |
| mean spread over seeds | at least 0.8, at most 1.25 | 1.03 | ratio | tt_1v80_27, mean of 2 samples | 1.03 | 1.03 | met on the schematic |
| slack | at least 0 |  | ns |  |  |  | not measured |
"""


@pytest.fixture
def root(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "pending").write_text("demo:spec:later   the flow is not written yet\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "step.sp").write_text("step\nxdut a b\n+ c vl_switch3\n.end\n")
    spec = tmp_path / "build" / "signoff" / "demo" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(VALUES)
    (spec / "table.md").write_text(TABLE)
    (spec.parent / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    return tmp_path


def rows(root):
    return {row["name"]: row for row in datasheet.collect(root, "signoff/demo.toml")["rows"]}


def test_known_values_give_the_known_row(root):
    table = datasheet.results_table(datasheet.collect(root, "signoff/demo.toml")).splitlines()
    assert table[2] == ("| settling | at most 5 | 3.452 | 3.798 | us | schematic | demo.toml, step "
                        "| met on the schematic |")


def test_a_lower_limit_takes_the_least_figure(root):
    assert rows(root)["margin"]["cells"] == {"tt_1v80_27": "48.18", "ss_1v62_m40": "47.38"}


def test_a_sampled_row_names_its_worst_seed(root):
    assert rows(root)["spread"]["cells"] == {"tt_1v80_27": "0.3 (seed 2 of 2)", "ss_1v62_m40": "n/a"}


def test_a_mean_row_gives_its_mean_and_count(root):
    assert rows(root)["sigma"]["cells"] == {"tt_1v80_27": "1.03 (mean of 2 seeds)", "ss_1v62_m40": "n/a"}


def test_a_mean_of_another_count_fails(root):
    values = root / "build" / "signoff" / "demo" / "spec" / "values.csv"
    values.write_text(VALUES.replace("mean of 2 samples", "mean of 3 samples"))
    with pytest.raises(datasheet.DatasheetError, match="one mean of 2 samples"):
        datasheet.collect(root, "signoff/demo.toml")


def test_a_pending_row_says_not_measured(root):
    later = rows(root)["later"]
    assert set(later["cells"].values()) == {"not measured"}
    assert "the flow is not written yet" in later["status"]


def test_missing_values_fail(root):
    (root / "build" / "signoff" / "demo" / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing.*signoff run signoff/demo.toml"):
        datasheet.collect(root, "signoff/demo.toml")


@pytest.mark.parametrize("garble, message", [
    (("3.79821", "fast"), "line 3: 'fast' is not a number"),
    (("3.79821", "nan"), "line 3: 'nan' is not a finite number"),
    (("row,where", "name,where"), "the header"),
    (("settling,ss_1v62_m40,3.79821,us,schematic\n", ""), "no figure of settling at ss_1v62_m40"),
    (("spread,tt_1v80_27 sample 2,0.3,LSB,schematic\n", ""), "1 seeds of spread"),
    (("3.79821,us,schematic", "3.79821,us"), "line 3: expected 5 filled fields"),
])
def test_garbled_values_fail(root, garble, message):
    path = root / "build" / "signoff" / "demo" / "spec" / "values.csv"
    path.write_text(VALUES.replace(*garble))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.collect(root, "signoff/demo.toml")


def test_a_missing_table_line_fails(root):
    path = root / "build" / "signoff" / "demo" / "spec" / "table.md"
    path.write_text(TABLE.replace("| phase margin |", "| margin |"))
    with pytest.raises(datasheet.DatasheetError, match="no line for the row margin"):
        datasheet.collect(root, "signoff/demo.toml")


def test_a_changed_bench_is_named(root):
    report = root / "build" / "signoff" / "demo" / "report.json"
    report.write_text(json.dumps({"verdict": "OPEN", "checks": {},
                                  "inputs": {"benches/step.sp": "0" * 64, "build/step.gds": "0" * 64}}))
    assert datasheet.collect(root, "signoff/demo.toml")["changed"] == ["benches/step.sp"]


def test_a_row_the_configuration_lacks_fails(root):
    path = root / "build" / "signoff" / "demo" / "spec" / "values.csv"
    path.write_text(VALUES + "retired,tt_1v80_27,1.0,us,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="row retired"):
        datasheet.collect(root, "signoff/demo.toml")


def test_no_model_output_says_not_run(root):
    assert "The model was not run" in datasheet.model_section(root, datasheet.load_config(root, "signoff/demo.toml"))


def test_model_runs_are_tagged_by_bench(root):
    spec = root / "build" / "model" / "tt_1v80_27" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(TABLE)
    (spec / "values.csv").write_text(VALUES)
    config = datasheet.load_config(root, "signoff/demo.toml")
    config["spec"][0]["figure"] = "model.settle_us"
    section = datasheet.model_section(root, config)
    assert ("| full-scale settling | at most 5 | 3.7982 | us | ss_1v62_m40 | model | make model, bench model, "
            "build/model/tt_1v80_27 |") in section
    assert "| phase margin | at least 45 | 47.377 | deg | ss_1v62_m40 | schematic | make model, bench step," in section
    assert "| slack | at least 0 | not measured |" in section


def test_a_logic_row_is_tagged_by_its_bench(root):
    spec = root / "build" / "signoff" / "demo" / "spec"
    (spec / "values.csv").write_text(VALUES + "later,tt_1v80_27,11.3,ns,configured\n")
    (spec / "table.md").write_text(TABLE.replace("| slack | at least 0 |  | ns |  |  |  | not measured |",
                                                 "| slack | at least 0 | 11.3 | ns | tt_1v80_27 | 11.3 | 11.3 | met |"))
    (root / "signoff" / "pending").write_text("")
    (root / "signoff" / "demo.toml").write_text(CONFIG + '\n[[bench]]\nname = "flow"\ncommand = "true"\nno_corners = "logic"\n')
    limits = root / "signoff" / "demo.limits.toml"
    limits.write_text(LIMITS.replace('about = "slack"', 'about = "slack"\ncorners = ["tt_1v80_27"]\nreason = "no corner"'))
    later = rows(root)["later"]
    assert later["cells"]["tt_1v80_27"] == "11.3"
    assert "routed layout" in str(later)


def test_an_unknown_netlist_fails(root):
    path = root / "build" / "signoff" / "demo" / "spec" / "values.csv"
    path.write_text(VALUES.replace("3.79821,us,schematic", "3.79821,us,guessed"))
    with pytest.raises(datasheet.DatasheetError, match="unknown netlist 'guessed'"):
        datasheet.collect(root, "signoff/demo.toml")
