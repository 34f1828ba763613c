"""Mid-level error and settling times of each trit output from the swing transient."""

import os
import sys
from pathlib import Path

from tritbank.swing import analyse_cells, read_bench, report

if __name__ == "__main__":
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, inputs, outputs = read_bench(folder / "swing.txt")
    for cell, results in analyse_cells(time, inputs, outputs, vdd).items():
        sys.stdout.write(report(results, vdd, prefix=cell))
