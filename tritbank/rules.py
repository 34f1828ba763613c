"""Design rules and allowed device sizes for the sky130A cells we draw."""

from dataclasses import dataclass

# LAYERS (GDS layer, datatype) as the kit names them
LAYERS = {
    "nwell": (64, 20),
    "nwell.pin": (64, 16),
    "nwell.label": (64, 5),
    "pwell.pin": (122, 16),
    "pwell.label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "li1.pin": (67, 16),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "areaid.standardc": (81, 4),
    "prBoundary": (235, 4),
}

GRID = 0.005


@dataclass(frozen=True)
class Rule:
    layer: str
    kind: str  # width, spacing, enclosure, extension, exact, area
    value: float
    name: str  # kit rule name
    other: str = ""  # second layer of a spacing or enclosure


RULES = [
    # WELLS
    Rule("nwell", "width", 0.84, "nwell.1"),
    Rule("nwell", "spacing", 1.27, "nwell.2a"),
    Rule("nwell", "enclosure", 0.18, "difftap.8", "diff"),
    Rule("nwell", "spacing", 0.34, "difftap.9", "diff"),
    # DIFFUSION
    Rule("diff", "width", 0.15, "difftap.1"),
    Rule("diff", "spacing", 0.27, "difftap.3"),
    Rule("tap", "width", 0.15, "difftap.1"),
    Rule("tap", "spacing", 0.27, "difftap.3"),
    # POLY
    Rule("poly", "width", 0.15, "poly.1a"),
    Rule("poly", "spacing", 0.21, "poly.2"),
    Rule("poly", "spacing", 0.075, "poly.4", "diff"),
    Rule("diff", "extension", 0.25, "poly.7", "poly"),
    Rule("poly", "extension", 0.13, "poly.8", "diff"),
    # LOCAL INTERCONNECT CONTACT
    Rule("licon1", "exact", 0.17, "licon.1"),
    Rule("licon1", "spacing", 0.17, "licon.2"),
    Rule("diff", "enclosure", 0.04, "licon.5a", "licon1"),
    Rule("diff", "enclosure", 0.06, "licon.5c", "licon1"),
    Rule("poly", "enclosure", 0.05, "licon.8", "licon1"),
    Rule("poly", "enclosure", 0.08, "licon.8a", "licon1"),
    Rule("licon1", "spacing", 0.055, "licon.11", "poly"),
    Rule("licon1", "spacing", 0.19, "licon.14", "diff"),
    Rule("npc", "enclosure", 0.1, "licon.15", "licon1"),
    Rule("licon1", "spacing", 0.11, "licon.9", "psdm"),
    # NITRIDE POLY CUT
    Rule("npc", "width", 0.27, "npc.1"),
    Rule("npc", "spacing", 0.27, "npc.2"),
    Rule("npc", "spacing", 0.09, "npc.4", "gate"),
    # IMPLANTS
    Rule("nsdm", "width", 0.38, "nsd.1"),
    Rule("nsdm", "spacing", 0.38, "nsd.2"),
    Rule("nsdm", "enclosure", 0.125, "nsd.5a", "diff"),
    Rule("psdm", "width", 0.38, "psd.1"),
    Rule("psdm", "spacing", 0.38, "psd.2"),
    Rule("psdm", "enclosure", 0.125, "psd.5a", "diff"),
    Rule("hvtp", "width", 0.38, "hvtp.1"),
    Rule("hvtp", "spacing", 0.38, "hvtp.2"),
    Rule("hvtp", "enclosure", 0.18, "hvtp.3", "gate"),
    Rule("hvtp", "spacing", 0.18, "hvtp.4", "gate"),
    Rule("lvtn", "width", 0.38, "lvtn.1a"),
    Rule("lvtn", "spacing", 0.38, "lvtn.2"),
    Rule("lvtn", "enclosure", 0.18, "lvtn.4b", "gate"),
    Rule("lvtn", "spacing", 0.18, "lvtn.3a", "gate"),
    Rule("lvtn", "spacing", 0.38, "lvtn.9", "hvtp"),
    Rule("nwell", "enclosure", 0.38, "lvtn.10", "lvtn"),
    # LOCAL INTERCONNECT
    Rule("li1", "width", 0.17, "li.1"),
    Rule("li1", "spacing", 0.17, "li.3"),
    Rule("li1", "enclosure", 0.08, "li.5", "licon1"),
    Rule("li1", "area", 0.0561, "li.6"),
    # MCON AND MET1
    Rule("mcon", "exact", 0.17, "ct.1"),
    Rule("mcon", "spacing", 0.19, "ct.2"),
    Rule("met1", "width", 0.14, "m1.1"),
    Rule("met1", "spacing", 0.14, "m1.2"),
    Rule("met1", "enclosure", 0.03, "m1.4", "mcon"),
    Rule("met1", "enclosure", 0.06, "m1.5", "mcon"),
    Rule("met1", "area", 0.083, "m1.6"),
    # VIA AND MET2 (VMID strap)
    Rule("via", "exact", 0.15, "via.1a"),
    Rule("via", "spacing", 0.17, "via.2"),
    Rule("met1", "enclosure", 0.055, "via.4a", "via"),
    Rule("met1", "enclosure", 0.085, "via.5a", "via"),
    Rule("met2", "width", 0.14, "m2.1"),
    Rule("met2", "spacing", 0.14, "m2.2"),
    Rule("met2", "enclosure", 0.055, "m2.4", "via"),
    Rule("met2", "enclosure", 0.085, "m2.5", "via"),
]

# The standard-cell marker has no width or spacing rule of its own. It is drawn
# as the cell rectangle, which the template takes from the site.
MARKERS = ["areaid.standardc"]


def rule(name, other=None):
    """Value of a kit rule by name, e.g. rule("li.1")."""
    hits = {r.value for r in RULES if r.name == name and (other is None or r.other == other)}
    if len(hits) != 1:
        raise KeyError(f"no single value for rule {name!r}")
    return hits.pop()


# DEVICE SIZES
@dataclass(frozen=True)
class Size:
    model: str
    w: float
    l: float


# Each size has run an operating point at tt, ss, ff, sf and fs
# (tests/test_device_sizes.py). A size fails the generators unless listed.
ALLOWED_SIZES = [
    Size("nfet_01v8", 0.42, 0.15),
    Size("pfet_01v8_hvt", 0.42, 0.15),
    Size("nfet_01v8", 0.42, 6.0),
    Size("nfet_01v8", 0.65, 0.35),
    Size("pfet_01v8_hvt", 0.42, 6.0),
    Size("pfet_01v8_lvt", 0.42, 0.35),
    Size("pfet_01v8", 0.55, 0.15),
    Size("nfet_01v8", 0.55, 0.6),
    Size("nfet_01v8", 0.42, 1.5),
    Size("pfet_01v8_hvt", 0.42, 1.5),
    Size("nfet_01v8", 0.42, 3.0),
    Size("pfet_01v8_hvt", 0.42, 5.0),
    Size("pfet_01v8_hvt", 0.65, 0.35),
    Size("nfet_01v8", 0.65, 0.5),
    Size("pfet_01v8_hvt", 0.42, 3.0),
    Size("nfet_01v8", 0.42, 4.0),
    Size("nfet_01v8", 0.42, 8.0),
    Size("nfet_01v8", 0.42, 12.0),
    Size("nfet_01v8", 0.65, 1.0),
    Size("pfet_01v8_hvt", 0.84, 0.8),
    Size("pfet_01v8_hvt", 1.0, 1.5),
    Size("pfet_01v8_hvt", 1.0, 0.15),
    Size("nfet_01v8", 0.65, 0.15),
    Size("pfet_01v8_hvt", 0.42, 1.0),
]

MODELS = {"nfet_01v8": "n", "pfet_01v8": "p", "pfet_01v8_hvt": "p", "pfet_01v8_lvt": "p"}


def check_size(model, w, l):
    if model not in MODELS:
        raise ValueError(f"unknown device model {model!r}")
    for size in ALLOWED_SIZES:
        if size.model == model and abs(size.w - w) < 1e-6 and abs(size.l - l) < 1e-6:
            return size
    raise ValueError(f"{model} W={w} L={l} is not in the allowed-size table")
