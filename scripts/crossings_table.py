"""Table of the crossing runs from the logs that `make crossings` leaves in build/crossings."""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\S+), (.+?): (.*)$")


def rows(log):
    for line in log.read_text().splitlines():
        match = ROW.match(line)
        if match:
            yield match.groups()


def main(folder):
    print(".. list-table::\n   :header-rows: 1\n   :widths: 14 10 22 34 20\n")
    print("   * - Crossing\n     - Bench\n     - Row\n     - Figure\n     - Status")
    found = False
    for log in sorted(Path(folder).glob("*.log")):
        bench, crossing = log.stem.split(".", 1)
        for name, status, figure in rows(log):
            found = True
            print(f"   * - {crossing}\n     - {bench}\n     - {name}\n     - {figure}\n     - {status}")
        if "SIGNOFF ERROR" in log.read_text() or not any(rows(log)):
            found = True
            figures = [line.split(": ", 1)[1] for line in log.read_text().splitlines() if line.startswith(f"{bench} {crossing}: ")]
            if figures:
                print(f"   * - {crossing}\n     - {bench}\n     - (no row here)\n     - {figures[0]}\n     - figures only")
            else:
                print(f"   * - {crossing}\n     - {bench}\n     - (none)\n     - nothing printed, see {log.name}\n     - not run")
    if not found:
        sys.exit(f"no crossing logs in {folder}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
