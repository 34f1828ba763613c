"""Mid-bin entry of tdrv_1 and the hold path from the mid_timing transient."""

import os
import sys
from pathlib import Path

from tritbank.levels import read_vectors
from tritbank.mid_timing import report

if __name__ == "__main__":
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, vectors = read_vectors(folder / "mid_timing.txt")
    sys.stdout.write(report(time, vectors, float(os.environ["SIGNOFF_VDD"])))
