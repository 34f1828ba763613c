"""LEF abstracts of row cells, taken from the drawn GDS."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from tritbank import catalog, template
from tritbank.rules import LAYERS

PIN_LAYERS = ["li1", "met1", "met2"]
RAILS = {"VPWR": "POWER", "VGND": "GROUND"}


def _region(layout, cell, name):
    layer = layout.find_layer(*LAYERS[name])
    if layer is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def _labels(layout, cell, name):
    layer = layout.find_layer(*LAYERS[f"{name}.label"])
    labels = []
    if layer is None:
        return labels
    for shape in cell.shapes(layer).each():
        if shape.is_text():
            labels.append((shape.text_string, shape.text_pos))
    return labels


def gate_areas(cdl_text, pins):
    """Gate area in um2 on each input pin, from the schematic."""
    areas = {pin: 0.0 for pin in pins}
    for line in cdl_text.splitlines():
        if not line.upper().startswith("M"):
            continue
        fields = line.split()
        gate = fields[2]
        size = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        if gate in areas:
            areas[gate] += float(size["w"]) * float(size["l"]) * float(size.get("m", 1))
    return areas


def diffusion_pins(cdl_text, pins):
    """Pins that reach a source or drain in the schematic."""
    found = set()
    for line in cdl_text.splitlines():
        if line.upper().startswith("M"):
            fields = line.split()
            found.update(pin for pin in (fields[1], fields[3]) if pin in pins)
    return found


def abstract(gds, cell_name, cdl_text):
    spec = catalog.cell(cell_name)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {cell_name}")
    dbu = layout.dbu
    boundary = _region(layout, cell, "areaid.standardc").bbox()
    width = boundary.width() * dbu
    height = boundary.height() * dbu
    if boundary.left != 0 or boundary.bottom != 0 or abs(height - template.HEIGHT) > 1e-6:
        raise ValueError(f"{cell_name}: boundary {boundary} is not a row cell at the origin")

    pins = {}  # net -> {layer: [boxes]}
    obstructions = {}
    for layer in PIN_LAYERS:
        labels = _labels(layout, cell, layer)
        for polygon in _region(layout, cell, layer).each():
            nets = {text for text, point in labels if polygon.inside(point)}
            boxes = [box for box in db.Region(polygon).decompose_trapezoids_to_region().each()]
            if len(nets) > 1:
                raise ValueError(f"{cell_name}: {layer} shape carries labels {sorted(nets)}")
            net = nets.pop() if nets else None
            if net is None or (net in RAILS and layer != "met1"):
                obstructions.setdefault(layer, []).extend(boxes)
            else:
                pins.setdefault(net, {}).setdefault(layer, []).extend(boxes)

    signal_names = {pin.name for pin in spec.pins}
    strap_names = set(spec.supplies) - set(catalog.SUPPLIES)
    missing = (signal_names | strap_names | set(RAILS)) - set(pins)
    if missing:
        raise ValueError(f"{cell_name}: no labelled shape for {sorted(missing)}")
    stray = set(pins) - signal_names - strap_names - set(RAILS)
    if stray:
        raise ValueError(f"{cell_name}: labels {sorted(stray)} are not pins of the cell")

    if not re.search(rf"^\.SUBCKT\s+{re.escape(cell_name)}\s", cdl_text, re.MULTILINE | re.IGNORECASE):
        raise ValueError(f"{cell_name}: the schematic has no .SUBCKT {cell_name}")
    inputs = [pin.name for pin in spec.inputs]
    areas = gate_areas(cdl_text, inputs)
    unused = [pin for pin, area in areas.items() if area <= 0 and pin not in diffusion_pins(cdl_text, inputs)]
    if unused:
        raise ValueError(f"{cell_name}: input {', '.join(unused)} reaches no gate or diffusion in the schematic")
    nwell = _region(layout, cell, "nwell").bbox()
    lines = [f"MACRO {cell_name}",
             "  CLASS CORE ;",
             f"  FOREIGN {cell_name} ;",
             "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;",
             "  SYMMETRY X Y R90 ;",
             f"  SITE {template.SITE} ;"]

    def rect(box):
        return (f"        RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} "
                f"{box.right * dbu:.3f} {box.top * dbu:.3f} ;")

    wells = {"VPB": ("POWER", "nwell", nwell),
             "VNB": ("GROUND", "pwell", db.Box(0, 0, boundary.right, round(template.NSDM_Y[1] / dbu)))}
    for net in spec.ports:
        lines.append(f"  PIN {net}")
        if net in wells:
            use, layer, box = wells[net]
            lines += ["    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT",
                      f"      LAYER {layer} ;", rect(box), "    END", f"  END {net}"]
            continue
        if net in RAILS:
            lines += ["    DIRECTION INOUT ;", f"    USE {RAILS[net]} ;", "    SHAPE ABUTMENT ;"]
        elif net in strap_names:
            lines += ["    DIRECTION INOUT ;", "    USE POWER ;", "    SHAPE ABUTMENT ;"]
        else:
            pin = next(p for p in spec.pins if p.name == net)
            lines += [f"    DIRECTION {pin.direction.upper()} ;", "    USE SIGNAL ;"]
            if pin.direction == "input" and areas.get(net):
                lines.append(f"    ANTENNAGATEAREA {areas[net]:.6f} ;")
        lines.append("    PORT")
        for layer in sorted(pins[net]):
            lines.append(f"      LAYER {layer} ;")
            lines += [rect(box.bbox()) for box in sorted(pins[net][layer], key=lambda b: (b.bbox().bottom, b.bbox().left))]
        lines += ["    END", f"  END {net}"]

    lines.append("  OBS")
    for layer in sorted(obstructions):
        lines.append(f"      LAYER {layer} ;")
        lines += [rect(box.bbox()) for box in sorted(obstructions[layer], key=lambda b: (b.bbox().bottom, b.bbox().left))]
    lines += ["  END", f"END {cell_name}"]
    return "\n".join(lines) + "\n"


HEADER = """VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
"""


def write(gds, cell_name, cdl, out):
    text = f"# Generated by tritbank/lef.py from {cell_name}'s layout; do not edit\n" + HEADER
    text += abstract(gds, cell_name, Path(cdl).read_text()) + "END LIBRARY\n"
    Path(out).write_text(text)


def combine(paths, out):
    macros = []
    for path in paths:
        text = Path(path).read_text()
        start, end = text.find("MACRO "), text.rfind("END LIBRARY")
        if start < 0 or end < 0:
            raise ValueError(f"{path}: not a cell LEF")
        macros.append(text[start:end])
    Path(out).write_text("# Generated by tritbank/lef.py from the cell LEF files; do not edit\n"
                         + HEADER + "\n".join(macros) + "END LIBRARY\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", help="layout of one cell")
    parser.add_argument("--cell")
    parser.add_argument("--cdl")
    parser.add_argument("--out", required=True)
    parser.add_argument("--combine", nargs="*", help="cell LEF files to join into one library LEF")
    args = parser.parse_args(argv)
    if args.combine:
        combine(args.combine, args.out)
    else:
        write(args.gds, args.cell, args.cdl, args.out)


if __name__ == "__main__":
    sys.exit(main())
