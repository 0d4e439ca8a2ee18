import os
import re
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/vl_recoder.sv")
TESTBENCH = Path("tb/vl_recoder_tb.sv")
NETLIST = Path("build/recoder/vl_recoder.v")
COUNTS = ("checks", "failures", "reset_unknowns")


def cell_models():
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise RuntimeError(f"missing cell models {model}")
    return models


def counts_of(text):
    """The counts that one run of the testbench prints once each at its end."""
    counts = {}
    for name in COUNTS:
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"'{name} = N' is printed {len(found)} times")
        counts[name] = int(found[0])
    if counts["checks"] == 0:
        raise ValueError("the testbench made no check")
    return counts


def simulate(folder, name, sources, defines=()):
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    build = subprocess.run(
        [os.environ.get("IVERILOG", "iverilog"), "-g2012", *defines, "-o", str(image), *map(str, sources)],
        capture_output=True, text=True)
    log.write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise RuntimeError(f"{name}: iverilog failed, see {log}")

    run = subprocess.run([os.environ.get("VVP", "vvp"), "-n", str(image)], capture_output=True, text=True)
    with log.open("a") as file:
        file.write(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        raise RuntimeError(f"{name}: vvp stopped with code {run.returncode}, see {log}")
    try:
        return counts_of(run.stdout)
    except ValueError as error:
        raise RuntimeError(f"{name}: {error}, see {log}") from error


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/recoder/bench"))
    folder.mkdir(parents=True, exist_ok=True)

    # the gate netlist is the one that the whole-macro benches simulate
    make = subprocess.run(["make", "-s", str(NETLIST)], capture_output=True, text=True)
    if make.returncode != 0 or not NETLIST.is_file():
        raise RuntimeError(f"make {NETLIST} failed: {make.stderr.strip()[-400:]}")

    runs = {
        "rtl": simulate(folder, "rtl", [TESTBENCH, RTL]),
        "gates": simulate(folder, "gates", [*cell_models(), TESTBENCH, NETLIST], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]),
    }
    for name, counts in runs.items():
        print(f"{name}: " + ", ".join(f"{key} {value}" for key, value in counts.items()), file=sys.stderr)
    for key in COUNTS:
        print(f"{key} = {sum(counts[key] for counts in runs.values())}")

    # make recoder-tb asks for a failing exit on any failure
    if "--strict" in argv:
        return int(any(counts["failures"] or counts["reset_unknowns"] for counts in runs.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RuntimeError, OSError, KeyError) as error:
        print(f"recoder: {error}", file=sys.stderr)
        sys.exit(1)
