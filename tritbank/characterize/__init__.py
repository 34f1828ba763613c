"""NLDM Liberty of the tritbank cells from ngspice runs on their extracted netlists."""

import os
from collections import defaultdict
from pathlib import Path

from . import logic, runs, sequential
from .errors import CharacterizeError, MeasurementError, NetlistError, RunLimitError, SpiceError
from .liberty import CellModel, drive_limits, read_drive, write
from .netlist import read_subckt
from .ngspice import RunLimit

RUN_FACTOR = 2  # a cell may take this many times its planned runs before the build stops


def characterize(cells, corner, netlists, areas, slews, loads, work, jobs=None, max_runs=None, drive=None):
    """(CellModel of each cell, runs each cell took). slews and loads in s and F. drive gives each output's
    max_capacitance from another corner ({cell: {output: F}}); without it the cell's own tables set it."""
    benches = [runs.Bench(index, cell, read_subckt(netlists[cell.name], cell.name, cell.ports)) for index, cell in enumerate(cells)]
    tasks, limits = [], {}
    for cell in cells:
        planned_tasks, planned = (sequential if cell.sequential else runs).plan(cell, slews, loads)
        tasks += planned_tasks
        limits[cell.name] = max_runs if max_runs is not None else RUN_FACTOR * planned
    limit = RunLimit(limits)
    results = runs.run_all(tasks, benches, corner, Path(work) / corner.name, jobs or os.cpu_count() or 1, limit)
    models = assemble(cells, areas, slews, loads, tasks, results)
    if drive is not None:
        for model in models:
            model.max_capacitance = drive[model.cell.name]
    return models, dict(limit.counts)


def assemble(cells, areas, slews, loads, tasks, results):
    """A CellModel for each cell from the results of its tasks."""
    models = {cell.name: CellModel(cell, areas[cell.name], list(slews), list(loads)) for cell in cells}
    rows, capacitance, clocked = defaultdict(list), defaultdict(list), defaultdict(list)
    for task, result in zip(tasks, results):
        if isinstance(task, sequential.TASKS):
            clocked[task.cell].append((task, result))
        elif isinstance(task, runs.Row):
            rows[task.cell, task.arc.output, task.arc.input, task.edge, task.slew].append((task.arc, result))
        elif isinstance(task, runs.Capacitance):
            capacitance[task.cell, task.pin, task.edge].append((task.side, result))
        else:
            models[task.cell].leakage = result
            models[task.cell].cell_leakage = runs.greatest(result)[1]
    for (name, pin, edge), found in capacitance.items():
        models[name].capacitance.setdefault(pin, {})["rise" if edge else "fall"] = runs.greatest(found)[1]
    for cell in cells:
        if cell.sequential:
            sequential.fill(models[cell.name], clocked[cell.name])
        else:
            fill_timing(models[cell.name], rows, slews)
        models[cell.name].max_capacitance = drive_limits(models[cell.name])
    return [models[cell.name] for cell in cells]


def fill_timing(model, rows, slews):
    """Each entry is the greatest over the side states of its arc, so a delay is that of the slowest."""
    cell = model.cell
    arcs = logic.arcs(cell)
    for output, pin in dict.fromkeys((arc.output, arc.input) for arc in arcs):
        tables = {"sense": logic.sense([arc for arc in arcs if (arc.output, arc.input) == (output, pin)])}
        for edge, word in ((1, "rise"), (0, "fall")):
            names = (f"cell_{word}", f"{word}_transition", f"{word}_power")
            for name in names:
                tables[name] = []
            for slew in slews:
                found = rows[cell.name, output, pin, edge, slew]
                if not found:
                    raise CharacterizeError(f"{cell.name}: no {word} of {output} from {pin} at slew {slew * 1e9:g} ns")
                for k, name in enumerate(names):
                    tables[name].append([runs.greatest([(arc, points[j][k]) for arc, points in found])[1]
                                         for j in range(len(model.loads))])
        model.timing[output, pin] = tables


__all__ = ["characterize", "assemble", "write", "CellModel", "CharacterizeError", "MeasurementError", "NetlistError",
           "RunLimitError", "SpiceError"]
