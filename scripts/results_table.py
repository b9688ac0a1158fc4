#!/usr/bin/env python3
import re
import sys
from pathlib import Path

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"


def main(table_path, readme_path, run_name):
    table = Path(table_path).read_text().strip()
    if not table.startswith("| Row |"):
        sys.exit(f"{table_path} is not a signoff results table")
    readme = Path(readme_path).read_text()
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        sys.exit(f"{readme_path} needs one pair of result markers")
    block = (f"{BEGIN}\nThe table below is written by `scripts/results_table.py` from the table of the run "
             f"{run_name}, at the corners tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). "
             f"The bandwidth, peaking and lock time figures come from the real-number model, fitted at each "
             f"corner to the schematic, and the logic bench's from the RTL around that model. Every other "
             f"figure is from the schematic with estimated wire loads.\n\n{table}\n{END}")
    readme = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, readme, flags=re.S)
    Path(readme_path).write_text(readme)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: results_table.py TABLE_MD README RUN_NAME")
    main(*sys.argv[1:])
