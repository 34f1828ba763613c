"""Noise-margin report and transfer-curve plot of the trit cells from the vtc bench."""

import argparse
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

from matplotlib.figure import Figure

from .skew import CONFIG as SKEW_CONFIG
from .skew import SkewError, read_config
from .vtc import MARGIN_FRACTION, MID_OUTPUT, analyse, mid_margin, read_wrdata, report_margins

ROOT = Path(__file__).resolve().parents[1]
BENCH = "vtc"
CONFIG = "signoff/tritbank.toml"
SIGNED_OFF = ("tt", "ss")
CELLS = {"tpti": "tpti_1", "tnti": "tnti_1", "tsti": "tsti_1", "inv": "sky130_fd_sc_hd__inv_1"}  # vtc.txt column order
JUDGED = ("tpti", "tnti", "tsti")  # cells whose margins are held to the limit
THRESHOLDS = ("switch", "vil", "vih")
THRESHOLD_NAMES = {"switch": "switch point", "vil": "VIL", "vih": "VIH"}
BUILD = ROOT / "build" / "signoff"
WORK = Path("build/vtc")
COLOURS = {"tpti": "tab:red", "tnti": "tab:blue", "tsti": "tab:green", "inv": "tab:gray"}


class ReportError(Exception):
    pass


class Mid(NamedTuple):
    output: float  # V, Y with A at VMID
    gain: float  # |dY/dA| at VMID
    margin: float  # V, negative when VMID lies inside the gain region


class Measured(NamedTuple):
    sweep: object
    curves: dict
    transfers: dict
    mids: dict


# CORNERS AND RUNS

def corner_supplies(config, seen=()):
    """{corner: VPWR} of a configuration together with the files it includes."""
    path = ROOT / config
    if path in seen:
        raise ReportError(f"{config} includes itself")
    try:
        data = tomllib.loads(path.read_text())
        includes = data.get("include", [])
        found = {}
        for include in [includes] if isinstance(includes, str) else includes:
            found.update(corner_supplies(include, seen + (path,)))
        found.update({corner["name"]: float(corner["vdd"]) for corner in data.get("corner", [])})
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{config}: no corner supplies ({error})") from None
    return found


def skew_corners():
    try:
        return read_config(SKEW_CONFIG)[0]
    except SkewError as error:
        raise ReportError(str(error)) from None


def configs():
    """{corner: configuration that runs it}, the signed-off corners first, then the skew corners in file order."""
    found = dict.fromkeys(SIGNED_OFF, CONFIG)
    found.update((corner.name, SKEW_CONFIG) for corner in skew_corners())
    return found


def supplies(configs):
    """VPWR of each corner, from the configuration that runs it."""
    loaded = {config: corner_supplies(config) for config in set(configs.values())}
    missing = [f"{corner} in {config}" for corner, config in configs.items() if corner not in loaded[config]]
    if missing:
        raise ReportError(f"no corner {', '.join(missing)}")
    return {corner: loaded[config][corner] for corner, config in configs.items()}


def command(corner, config):
    return ["signoff", "sim", config, BENCH, "--corner", corner]


def only_missed_rows(printed, corner, code):
    """True when signoff sim failed only because spec rows missed their limits.

    signoff sim exits with 1 for a missed row as well as for a broken run, and
    tsti_margin_mid misses at every corner, so the output is read line by line.
    """
    figures = f"{BENCH} {corner}: "
    known = [line.startswith((figures, "row ", "Not a sign-off")) for line in printed]
    rows = [line for line in printed if line.startswith("row ")]
    judged = all(", met: " in line or ", missed: " in line for line in rows)
    missed = any(", missed: " in line for line in rows)
    return code == 1 and all(known) and judged and missed and any(line.startswith(figures) for line in printed)


def run_bench(corner, config, work):
    """Run the vtc bench at one corner and keep its sweep in work/CORNER/vtc.txt."""
    words = " ".join(command(corner, config))
    result = subprocess.run(command(corner, config), cwd=ROOT, capture_output=True, text=True)
    printed = (result.stdout + result.stderr).strip().splitlines()
    if result.returncode and not only_missed_rows(printed, corner, result.returncode):
        raise ReportError(f"{words} exited with {result.returncode}: {' / '.join(printed[-3:])}")

    # Every signoff sim empties its bench folder, so the sweep is copied out before the next corner runs.
    sweep = BUILD / f"{Path(config).stem}.sim.{BENCH}" / "spec" / BENCH / corner / "vtc.txt"
    if not sweep.is_file():
        raise ReportError(f"{words} left no {sweep}")
    kept = Path(work) / corner / "vtc.txt"
    kept.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(sweep, kept)
    return kept


def mid_figures(sweep, curves, transfers, vdd):
    """Mid output, gain and margin of every cell with a mid output level."""

    # Output and gain are read from the bench's own figure lines, so this report
    # and the spec rows cannot drift apart.
    printed = {}
    for line in report_margins(sweep, curves, vdd).splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = value
    mids = {}
    for kind in curves:
        if kind not in MID_OUTPUT:
            continue
        values = []
        for name in (f"{kind}_mid_out_v", f"{kind}_mid_gain"):
            try:
                values.append(float(printed[name]))
            except (KeyError, ValueError):
                raise ValueError(f"no number for {name} in the bench figures") from None
        mids[kind] = Mid(*values, mid_margin(transfers[kind], vdd / 2))
    return mids


def measure(path, vdd):
    try:
        sweep, curves = read_wrdata(path, list(CELLS))
        transfers = analyse(sweep, curves, vdd)
        return Measured(sweep, curves, transfers, mid_figures(sweep, curves, transfers, vdd))
    except ValueError as error:
        raise ReportError(f"{path}: {error}") from None


# LIMITS

def margins(results):
    """(share of VPWR, volts, corner, cell, side) of every judged margin, mid margins included."""
    found = []
    for corner, measured in results.items():
        for kind in JUDGED:
            transfer = measured.transfers[kind]
            sides = [("low", transfer.nm_low), ("high", transfer.nm_high)]
            if kind in measured.mids:
                sides.append(("mid", measured.mids[kind].margin))
            for side, volts in sides:
                found.append((volts / transfer.vdd, volts, corner, CELLS[kind], side))
    return found


def least_margin(results, sides=("low", "high")):
    candidates = [margin for margin in margins(results) if margin[4] in sides]
    return min(candidates, key=lambda margin: (margin[0], margin[2], margin[3], margin[4]))


def misses(results, sides=("low", "high")):
    return [margin for margin in margins(results) if margin[4] in sides and not margin[0] >= MARGIN_FRACTION]


def threshold_shifts(results, reference="tt"):
    """(cell, threshold, corner, shift in V, shift in VPWR) of every threshold against the reference corner.

    The VPWR shift compares each threshold as a share of its own corner's VPWR.
    """
    if reference not in results:
        raise ReportError(f"no {reference} results to compare against")
    base = results[reference].transfers
    shifts = []
    for corner, measured in results.items():
        if corner == reference:
            continue
        for kind in JUDGED:
            before, after = base[kind], measured.transfers[kind]
            for name in THRESHOLDS:
                volts = getattr(after, name) - getattr(before, name)
                share = getattr(after, name) / after.vdd - getattr(before, name) / before.vdd
                shifts.append((CELLS[kind], name, corner, volts, share))
    return shifts


def largest_shift(shifts):
    if not shifts:
        raise ReportError("no threshold shifts")
    return max(shifts, key=lambda shift: (abs(shift[4]), shift[2], shift[0], shift[1]))


# MARKDOWN

def _check(results):
    for corner, measured in results.items():
        missing = [name for kind, name in CELLS.items() if kind not in measured.transfers]
        if missing:
            raise ReportError(f"no curve of {', '.join(missing)} at {corner}")
        missing = [name for kind, name in CELLS.items() if kind in MID_OUTPUT and kind not in measured.mids]
        if missing:
            raise ReportError(f"no mid figures of {', '.join(missing)} at {corner}")


def _vdd(measured):
    return next(iter(measured.transfers.values())).vdd


def _signed(value, digits):
    text = f"{value:+.{digits}f}"
    return text[1:] if float(text) == 0 else text


def _list(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def _margin_words(margin):
    share, volts, corner, cell, side = margin
    return f"the {side} margin of {cell} at {corner}, {volts:.3f} V or {share:.3f} VPWR"


def _margin_table(results):
    lines = ["| corner | cell | switch (V) | VIL (V) | VIH (V) | VOH (V) | VOL (V) | NM low (V) | NM high (V) "
             "| NM low (VPWR) | NM high (VPWR) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, measured in results.items():
        for kind, name in CELLS.items():
            transfer = measured.transfers[kind]
            cells = [corner, name]
            cells += [f"{value:.3f}" for value in (transfer.switch, transfer.vil, transfer.vih, transfer.voh,
                                                   transfer.vol, transfer.nm_low, transfer.nm_high)]
            cells += [f"{transfer.nm_low / transfer.vdd:.3f}", f"{transfer.nm_high / transfer.vdd:.3f}"]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def _summary(results):
    counted = sum(margin[4] != "mid" for margin in margins(results))
    missed = misses(results)
    if missed:
        return (f"The limit is missed by {len(missed)} of the {counted} low and high margins: "
                f"{_list(_margin_words(margin) for margin in missed)}.")
    return (f"Every low and high margin meets the limit at {_list(results)}. "
            f"The least is {_margin_words(least_margin(results))}.")


def _shift_table(shifts):
    heads = [f"{THRESHOLD_NAMES[name]} ({unit})" for name in THRESHOLDS for unit in ("V", "VPWR")]
    lines = ["| corner | cell | " + " | ".join(heads) + " |", "|---|---|" + "---|" * len(heads)]
    found = {(cell, name, corner): (volts, share) for cell, name, corner, volts, share in shifts}
    for corner in dict.fromkeys(shift[2] for shift in shifts):
        for kind in JUDGED:
            cells = [corner, CELLS[kind]]
            for name in THRESHOLDS:
                volts, share = found[CELLS[kind], name, corner]
                cells += [_signed(volts, 3), _signed(share, 3)]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def _mid_table(results):
    lines = ["| corner | cell | VMID (V) | Y at VMID (V) | gain at VMID | NM mid (V) | NM mid (VPWR) |",
             "|---|---|---|---|---|---|---|"]
    for corner, measured in results.items():
        for kind, mid in measured.mids.items():
            vdd = measured.transfers[kind].vdd
            lines.append(f"| {corner} | {CELLS[kind]} | {vdd / 2:.2f} | {mid.output:.3f} | {mid.gain:.2f} "
                         f"| {mid.margin:.3f} | {mid.margin / vdd:.3f} |")
    return lines


def furthest_mid_output(results):
    """(share of VPWR, volts, corner, cell) of the mid output furthest from VMID."""
    found = [(abs(mid.output - measured.transfers[kind].vdd / 2) / measured.transfers[kind].vdd,
              abs(mid.output - measured.transfers[kind].vdd / 2), corner, CELLS[kind])
             for corner, measured in results.items() for kind, mid in measured.mids.items()]
    if not found:
        raise ReportError("no mid outputs")
    return max(found, key=lambda item: (item[0], item[2], item[3]))


def _mid_words(results):
    mids = [margin for margin in margins(results) if margin[4] == "mid"]
    inside = [margin[2] for margin in mids if margin[1] < 0]
    missed = [margin[2] for margin in mids if not margin[0] >= MARGIN_FRACTION]
    cells = _list(dict.fromkeys(margin[3] for margin in mids))
    words = []
    if inside:
        words.append(f"VMID lies between VIL and VIH of {cells} at {_list(inside)}, so a mid input is not "
                     "restored there.")
    if missed:
        words.append(f"The mid margin misses the limit at {len(missed)} of {len(mids)} corners ({_list(missed)}).")
        if set(missed) <= set(inside):
            words.append("This is expected of a single transition and is a known miss.")
    else:
        words.append("The mid margin meets the limit at every corner.")
    share, volts, corner, cell = furthest_mid_output(results)
    words.append(f"Y of {cell} with A at VMID is furthest from VMID at {corner}, {volts:.3f} V or {share:.3f} VPWR "
                 "away.")
    return " ".join(words)


def _section_table(corners):
    lines = ["| corner | models | VPWR (V) | temperature (C) |", "|---|---|---|---|"]
    lines += [f"| {corner.name} | {corner.process} | {corner.vdd:.2f} | {corner.temp:g} |" for corner in corners]
    return lines


def markdown(results, sources, sections=()):
    """results: {corner: Measured} in table order. sources: {corner: what was run or read}.
    sections: the skew corners as Corner, for the table of their model sections."""
    _check(results)
    signed_off = {corner: results[corner] for corner in SIGNED_OFF if corner in results}
    skew = {corner: measured for corner, measured in results.items() if corner not in SIGNED_OFF}
    if not signed_off:
        raise ReportError("no results at the signed-off corners")

    steps = sorted({f"{(measured.sweep[-1] - measured.sweep[0]) / (len(measured.sweep) - 1) * 1e3:.3g}"
                    for measured in results.values()})
    limits = _list(f"{MARGIN_FRACTION * _vdd(measured):.3f} V at {corner}" for corner, measured in results.items())
    names = list(CELLS.values())
    lines = [f"<!-- Generated by tritbank/vtc_report.py from {_list(sources[corner] for corner in results)}; "
             "do not edit -->",
             "# Transfer curves of the trit cells", "",
             f"We sweep A from 0 to VPWR in steps of {' and '.join(steps)} mV on the extracted netlists of "
             f"{_list(names)} (`benches/vtc.sp`). VIL and VIH are the two unity-gain points around the switch point, "
             "and VOH and VOL are the outputs there. The decoder margins are taken from the nominal input level on "
             "each side, as the Tritbank specification defines them (section Noise margins and bins). tsti_1 and "
             "inv_1 are measured against the rails, and inv_1 is shown for comparison only. The limit is "
             f"{MARGIN_FRACTION:g} VPWR on every margin of tpti_1, tnti_1 and tsti_1, which is {limits}. The curves "
             f"are plotted in `{WORK / 'vtc.png'}`, which is not committed.", "",
             "## Signed-off corners", "",
             f"The table comes from {_list(f'`{sources[corner]}`' for corner in signed_off)}.", ""]
    lines += _margin_table(signed_off)
    lines += ["", _summary(signed_off), ""]

    if skew:
        lines += ["## Skew corners", "",
                  "The skew corners are studied for thresholds and are not signed off. Each runs one skew section "
                  "of the kit's models at the VPWR and temperature of a signed-off corner. A corner is named after "
                  "the speed that its section gives the nfet and the pfet against tt, then its temperature and VPWR.",
                  ""]
        named = [corner for corner in sections if corner.name in skew]
        if named:
            lines += _section_table(named) + [""]
        lines += [f"The margins come from {_list(f'`{sources[corner]}`' for corner in skew)}.", ""]
        lines += _margin_table(skew)
        lines += ["", _summary(skew), ""]
        if "tt" in results:
            shifts = threshold_shifts({"tt": results["tt"], **skew})
            cell, name, corner, volts, share = largest_shift(shifts)
            lines += ["### Threshold shifts against tt", "",
                      "Each threshold is compared with its value at tt. The VPWR columns compare it as a share of "
                      "each corner's own VPWR, which for VIL and VIH is the size of the change of the margin it "
                      "sets.", ""]
            lines += _shift_table(shifts)
            lines += ["", f"The largest shift is {THRESHOLD_NAMES[name]} of {cell} at {corner}, "
                          f"{_signed(share, 3)} VPWR ({_signed(volts, 3)} V).", ""]
    else:
        lines += ["The skew corners were not run for this report.", ""]

    lines += ["## Mid input", "",
              "The mid margin of a cell with a mid output level is the distance from VMID to the nearer unity-gain "
              "point, and it is negative when VMID lies between VIL and VIH.", ""]
    lines += _mid_table(results)
    lines += ["", _mid_words(results), "",
              "## Published decoders", "",
              "The 2 um PTI and NTI of the full-adder paper (Design and Implementation of a Low Power Ternary Full "
              "Adder, section 4 and Table 4) have margins of 0.10 V and 0.70 V (PTI) and 0.80 V and 0.10 V (NTI), "
              "both in SPICE and as measured.", ""]
    return "\n".join(lines)


# PLOT

def plot(results, path):
    # The skew corners go two to a row, which keeps each section's two points side by side.
    skew = [corner for corner in results if corner not in SIGNED_OFF]
    rows = [[corner for corner in SIGNED_OFF if corner in results]] + [skew[i:i + 2] for i in range(0, len(skew), 2)]
    rows = [row for row in rows if row]
    columns = max(len(row) for row in rows)
    figure = Figure(figsize=(5.5 * columns, 4.4 * len(rows) + 0.6), layout="constrained")
    axes = figure.subplots(len(rows), columns, squeeze=False)
    for row, corners in enumerate(rows):
        for column in range(columns):
            axis = axes[row][column]
            if column >= len(corners):
                axis.set_visible(False)
                continue
            corner = corners[column]
            measured = results[corner]
            vdd = _vdd(measured)
            for level in (0.0, vdd / 2, vdd):
                axis.axvline(level, color="black", linestyle=":", linewidth=0.8)
                axis.axhline(level, color="black", linestyle=":", linewidth=0.8)
            for kind, name in CELLS.items():
                transfer = measured.transfers[kind]
                axis.plot(measured.sweep, measured.curves[kind], color=COLOURS[kind], label=name)
                axis.plot([transfer.vil, transfer.vih], [transfer.voh, transfer.vol], "o", color=COLOURS[kind],
                          markersize=4)
            state = "signed off" if corner in SIGNED_OFF else "skew, not signed off"
            axis.set_title(f"{corner} ({state})\nVPWR = {vdd:g} V", fontsize="medium")
            axis.set_xlabel("A (V)")
            axis.set_ylabel("Y (V)")
            axis.set_xlim(0, vdd)
            axis.set_ylim(-0.05 * vdd, 1.05 * vdd)
            axis.set_xticks([0, vdd / 2, vdd], ["0", f"VMID {vdd / 2:g}", f"VPWR {vdd:g}"])
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="outside lower center", ncols=len(CELLS), fontsize="small",
                  title="dots mark the unity-gain points, dotted lines the nominal levels", title_fontsize="small")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tritbank.vtc_report", description=__doc__)
    parser.add_argument("--read", action="store_true", help="read the sweeps kept in --work instead of running signoff")
    parser.add_argument("--work", default=str(WORK), help="folder of the kept sweeps, one per corner (default: %(default)s)")
    parser.add_argument("--out", default="doc/vtc.md", help="default: %(default)s")
    parser.add_argument("--plot", default=str(WORK / "vtc.png"), help="default: %(default)s")
    options = parser.parse_args(argv)

    try:
        runs = configs()
        vdds = supplies(runs)
        results, sources = {}, {}
        for corner, config in runs.items():
            if options.read:
                path = Path(options.work) / corner / "vtc.txt"
                sources[corner] = str(path)
            else:
                path = run_bench(corner, config, options.work)
                sources[corner] = " ".join(command(corner, config))
            results[corner] = measure(path, vdds[corner])
        text = markdown(results, sources, skew_corners())

        # Both outputs are written only after every corner has been read.
        plot(results, options.plot)
        out = Path(options.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except ReportError as error:
        print(f"vtc_report: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out} and {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
