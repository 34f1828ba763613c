"""tsti_1 with the left edge of its pull-up's hvtp window one grid step closer to the gate (hvtp.4 at 0.175 um)."""

import importlib.util
import sys
from pathlib import Path

from tritbank.rules import GRID

ROOT = Path(__file__).resolve().parents[2]


def generator():
    spec = importlib.util.spec_from_file_location("tsti", ROOT / "cells" / "tsti" / "tsti.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw(path, shift=GRID):
    """Write the case to path. shift is how far the window edge moves towards the gate, in um."""
    module = generator()

    class MovedWindow(module.CellLayout):
        def draw_template(self, hvtp_cutouts=(), **options):
            if len(hvtp_cutouts) != 1:
                raise ValueError(f"tsti_1 has {len(hvtp_cutouts)} hvtp windows, the case moves the edge of one")
            (left, right), = hvtp_cutouts
            super().draw_template(hvtp_cutouts=[(left + shift, right)], **options)

    module.CellLayout = MovedWindow
    module.tsti("tsti_1").write(str(path))


if __name__ == "__main__":
    draw(sys.argv[1])
