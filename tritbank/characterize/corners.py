"""Corners and index grids of the tritbank Liberty."""

import os
from dataclasses import dataclass

from ..catalog import LIBRARY
from .errors import CharacterizeError

# THRESHOLDS (share of the swing)
DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def point(self):
        temp = f"n{-self.temp:02.0f}" if self.temp < 0 else f"{self.temp:03.0f}"
        return f"{temp}C_{self.vdd:.2f}".replace(".", "v")

    @property
    def label(self):
        return f"{self.process}_{self.point}"

    @property
    def library(self):
        return f"{LIBRARY}__{self.label}"

    def models(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CharacterizeError("PDK_ROOT is not set, so the device models can't be found")
        return f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {self.process}"


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25),
    "ss": Corner("ss", "ss", 1.6, 100),
}


def geometric(first, last, count):
    """count points from first to last at a constant ratio, to four significant digits."""
    ratio = (last / first) ** (1 / (count - 1))
    return [float(f"{first * ratio**k:.4g}") for k in range(count)]


SLEWS_NS = geometric(0.01, 1.5, 7)
LOADS_PF = geometric(0.0005, 0.1, 7)
