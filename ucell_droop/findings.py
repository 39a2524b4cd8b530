"""Findings against the kit's library"""

import csv
import io
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import config, kit, measure, simulate, store
from .char import quiet_run, timed_run
from .config import BUILD, EDGES, Corner
from .errors import RunError
from .grid import settle_floor
from .liberty_reader import read_tables
from .tables import bilinear

CHARGE_FC = 2.0  # charge contradiction per cycle
SLOPE_FLOOR = 0.02  # per volt outside the kit's range
SPREAD = 0.10  # of the slowest side state's delay
COLD_C = -40.0
LOW_V, HIGH_V = 1.60, 1.76
FF_BELOW_V, FF_ABOVE_V = 1.56, 1.65

# the kit's libraries that the findings read
TYPICAL = "tt_025C_1v80"
SLOW_LOW, SLOW_HIGH = "ss_n40C_1v60", "ss_n40C_1v76"
FAST_HIGH, FAST_BELOW, FAST_ABOVE = "ff_n40C_1v76", "ff_n40C_1v56", "ff_n40C_1v65"
KIT_CORNERS = (TYPICAL, SLOW_LOW, SLOW_HIGH, FAST_HIGH, FAST_BELOW, FAST_ABOVE)
KINDS = ("charge", "slope", "side-state")
LIMITS = {"charge": (-CHARGE_FC, CHARGE_FC), "slope": (SLOPE_FLOOR,), "side-state": (100.0 * SPREAD,)}
DELAYS = {"rise": "cell_rise", "fall": "cell_fall"}


# hand-checkable figures


def kit_charge_fc(rise_energy_pj, fall_energy_pj, load_pf, vdd):
    """The kit's VPWR charge per full cycle of an arc: its rise and fall internal energy over vdd, plus the
    load's C times vdd, in fC."""
    return 1000.0 * ((rise_energy_pj + fall_energy_pj) / vdd + load_pf * vdd)


def log_slope(low_delay, high_delay, low_v=LOW_V, high_v=HIGH_V):
    """The secant of ln(delay) against supply, per volt."""
    return (math.log(high_delay) - math.log(low_delay)) / (high_v - low_v)


def outside(slope, slow_slope, fast_slope):
    """How far a slope lies outside the range that the slow and fast libraries give, per volt; 0 inside."""
    lower, upper = min(slow_slope, fast_slope), max(slow_slope, fast_slope)
    return max(lower - slope, slope - upper, 0.0)


def spread(delays):
    """The side states' spread of one entry, over the slowest state's delay."""
    slowest = max(delays)
    return (slowest - min(delays)) / slowest


def between_supplies(below, above, vdd=LOW_V, below_v=FF_BELOW_V, above_v=FF_ABOVE_V):
    """A value at vdd along a line between two supplies' values."""
    return below + (above - below) * (vdd - below_v) / (above_v - below_v)


def inside(table, slew_ns, load_pf):
    """Whether a point lies inside a table's index ranges."""
    return (table.index_1[0] <= slew_ns <= table.index_1[-1]) and (table.index_2[0] <= load_pf <= table.index_2[-1])


def at(table, slew_ns, load_pf):
    """A kit table interpolated bilinearly at a point inside its ranges, as a Liberty reader does."""
    if not inside(table, slew_ns, load_pf):
        raise RunError(f"({slew_ns:g} ns, {load_pf:g} pF) lies outside the table's index")
    return bilinear(table.index_1, table.index_2, table.values, slew_ns, load_pf)


# the kit's arcs and the cells' patterns


@dataclass(frozen=True)
class Entry:
    """One compared kit entry: its kind, arc, index point, the kit's and the project's figures and its error."""

    kind: str
    cell: str
    arc: str
    slew_ps: float
    load_ff: float
    kit: float
    project: float
    error: float
    flagged: bool
    unit: str
    aside: float = math.nan  # the kit's related-pin internal_power a cycle, in fC, on charge entries


@dataclass
class Found:
    """Every compared entry, and the entries left out of each kind with their reason."""

    entries: list = field(default_factory=list)
    left_out: dict = field(default_factory=dict)
    files: list = field(default_factory=list)

    def leave_out(self, kind, reason):
        self.left_out.setdefault(kind, []).append(reason)


def kit_cell(cell, corner_name):
    """A cell's tables in the kit's library of a corner; a missing or garbled file is a RunError naming it."""
    path = kit.kit_liberty(cell, corner_name)
    if not path.is_file():
        raise RunError(f"the kit's library {path} is missing")
    try:
        return path, read_tables(path, cells=[cell.full_name])[cell.full_name]
    except RunError as error:
        if str(path) in str(error):
            raise
        raise RunError(f"{path}: {error}") from None


SENSES = {1: "positive_unate", -1: "negative_unate"}


def timing_group(tables, pin, output, where, sense=None):
    """The kit's timing group of an arc that times a state of the given sense (+1 or -1). The kit's hd
    libraries have no `when` on timing groups, and write a non-unate pin as one group of each sense."""
    found = [group for group in tables["timing"] if group["related_pin"] == pin and group["output"] == output]
    if not found:
        raise RunError(f"{where} has no timing arc {pin}-{output}")
    plain = [group for group in found if not group["when"]] or found
    same = [group for group in plain if sense is not None and group["sense"] == SENSES.get(sense)]
    group = (same or plain)[0]
    for name in DELAYS.values():
        if name not in group["tables"]:
            raise RunError(f"{where} timing arc {pin}-{output} has no {name}")
    return group


def holds(cell, when, pattern):
    """Whether a kit group's `when` holds in a pattern's side state; it must not name the related pin."""
    if not when:
        return True
    sides = dict(pattern.sides)
    values = {config.evaluate(when, sides | {pattern.pin: level}) for level in (0, 1)}
    if len(values) != 1:
        raise RunError(f"{cell.name}: the kit's when '{when}' of {pattern.pin} names the related pin")
    return bool(values.pop())


def arcs(cell):
    """Every (related pin, output) of the cell's patterns, with the patterns (side states) of each."""
    found = {}
    for pattern in cell.patterns:
        for output, _ in pattern.outputs:
            found.setdefault((pattern.pin, output), []).append(pattern)
    return found


def points(table):
    """A table's index points as (slew_ps, load_ff)."""
    return [(1000.0 * slew, 1000.0 * load) for slew in table.index_1 for load in table.index_2]


# the direct runs


@dataclass
class Runs:
    """Direct runs at kit entries, by corner, simulated together in the store and measured."""

    cell: config.Cell
    grid: dict
    wanted: dict = field(default_factory=dict)
    measured: dict = field(default_factory=dict)

    def timed(self, corner, pattern, output, slew_ps, load_ff, vdd):
        run = timed_run(pattern.key, output, round(slew_ps, 4), round(load_ff, 4), vdd, self.grid["load_ff"], corner,
                        settle_floor(self.grid))
        self.wanted.setdefault(corner, set()).add(run)
        return corner, run

    def open(self, corner, pattern, slew_ps, vdd):
        run = quiet_run(pattern.key, round(slew_ps, 4), vdd, self.grid["load_ff"], corner, settle_floor(self.grid))
        self.wanted.setdefault(corner, set()).add(run)
        return corner, run

    def simulate(self, workers=None, build=None):
        """Simulate what the store lacks and measure every run; any failure is an error naming the point."""
        for corner, runs in self.wanted.items():
            runs = sorted(runs, key=lambda run: (run.pattern, run.timed, run.vdd, run.slew_ps, run.load_ff))
            found, keys, failures = simulate.simulate(self.cell, corner, runs, workers, build, label=f"kit points {corner.name}")
            if failures:
                raise RunError(f"{len(failures)} kit point run(s) of {self.cell.name} at {corner.name} failed: "
                               + "; ".join(text for _, text in failures[:3]))
            for run, key in zip(runs, keys):
                self.measured[(corner, run)] = measure.measure_run(found.path(key), run, self.cell)

    def edge(self, handle, input_edge):
        return self.measured[handle][input_edge]


def delay_by_output_edge(runs, handle, pattern, output):
    """A run's delay of each output edge, in ps."""
    return {pattern.output_edge(output, edge): runs.edge(handle, edge).delay * 1e12 for edge in EDGES}


# the three kinds


def plan_charge(cell, tables, runs, corner, where):
    """The charge comparisons: each kit internal_power group of an output with the patterns it holds for."""
    planned = []
    for pin, output in arcs(cell):
        groups = [group for group in tables["internal_power"] if group["pin"] == output and group["related_pin"] == pin]
        if not groups:
            raise RunError(f"{where} has no internal_power of {pin}-{output}")
        for group in groups:
            if "rise_power" not in group["tables"] or "fall_power" not in group["tables"]:
                raise RunError(f"{where} internal_power of {pin}-{output} when '{group['when']}' lacks rise_power or fall_power")
            rise, fall = group["tables"]["rise_power"], group["tables"]["fall_power"]
            if rise.index_1 != fall.index_1 or rise.index_2 != fall.index_2:
                raise RunError(f"{where} internal_power of {pin}-{output}: rise_power and fall_power have other indexes")
            for pattern in arcs(cell)[(pin, output)]:
                if not holds(cell, group["when"], pattern):
                    continue
                both = len(pattern.outputs) > 1
                for (i, slew), (j, load) in ((a, b) for a in enumerate(rise.index_1) for b in enumerate(rise.index_2)):
                    handle = runs.timed(corner, pattern, output, 1000.0 * slew, 1000.0 * load, corner.vdd)
                    opened = runs.open(corner, pattern, 1000.0 * slew, corner.vdd) if both else None
                    planned.append((pattern, output, slew, load, rise.values[i, j], fall.values[i, j], handle, opened))
    return planned


def pin_charge_fc(tables, pattern, slew_ns, vdd):
    """The charge a cycle of the kit's internal_power on the related pin itself, where its `when` holds: a power
    tool adds it on every transition of the pin, switching ones too, and the charge finding leaves it out."""
    total = 0.0
    for group in tables["internal_power"]:
        if group["pin"] != pattern.pin or not {"rise_power", "fall_power"} <= set(group["tables"]):
            continue
        if group["when"] and not config.evaluate(group["when"], dict(pattern.sides) | {pattern.pin: 0}):
            continue
        energy = sum(bilinear(table.index_1, [], table.values, slew_ns, 0.0)
                     for table in (group["tables"]["rise_power"], group["tables"]["fall_power"]))
        total += 1000.0 * energy / vdd
    return total


def judge_charge(cell, planned, runs, vdd, found, tables=None):
    for pattern, output, slew, load, rise, fall, handle, opened in planned:
        project = sum(runs.edge(handle, edge).q_vpwr for edge in EDGES) * 1e15

        # a two-output pattern's group holds its loaded run less half the open run, as the library splits it
        if opened is not None:
            project -= 0.5 * sum(runs.edge(opened, edge).q_vpwr for edge in EDGES) * 1e15
        expected = kit_charge_fc(rise, fall, load, vdd)
        error = project - expected
        aside = pin_charge_fc(tables, pattern, slew, vdd) if tables else math.nan
        found.entries.append(Entry("charge", cell.name, f"{pattern.key} {output}", 1000.0 * slew, 1000.0 * load, expected,
                                   project, error, abs(error) > CHARGE_FC, "fC", aside))


def plan_side_states(cell, tables, runs, corner, where):
    """Each kit timing arc (no `when`) of a pin with several side states, at its own entries."""
    planned = []
    for (pin, output), patterns in arcs(cell).items():

        # gather the states that each kit group times
        timed = {}
        for pattern in patterns:
            group = timing_group(tables, pin, output, where, dict(pattern.outputs)[output])
            timed.setdefault(id(group), (group, []))[1].append(pattern)
        for group, states in timed.values():
            if len(states) < 2:
                continue
            for out_edge, name in DELAYS.items():
                for slew_ps, load_ff in points(group["tables"][name]):
                    handles = [(pattern, runs.timed(corner, pattern, output, slew_ps, load_ff, corner.vdd))
                               for pattern in states]
                    planned.append((pin, output, out_edge, slew_ps, load_ff, handles))
    return planned


def judge_side_states(cell, planned, runs, found):
    for pin, output, out_edge, slew_ps, load_ff, handles in planned:
        arc = f"{pin}-{output}/{out_edge}"
        delays = [delay_by_output_edge(runs, handle, pattern, output)[out_edge] for pattern, handle in handles]
        if min(delays) <= 0:
            found.leave_out("side-state", f"{cell.name} {arc} at {slew_ps:g} ps, {load_ff:g} fF: a state's delay is "
                                          f"{min(delays):.2f} ps")
            continue
        slowest = handles[int(np.argmax(delays))][0].key
        value = spread(delays)
        found.entries.append(Entry("side-state", cell.name, arc, slew_ps, load_ff, max(delays), min(delays), 100.0 * value,
                                   value > SPREAD, f"% (slowest {slowest})"))


def plan_slopes(cell, kits, runs, cold, where):
    """Each kit timing arc at the slow library's entries at 1.60 V that lie inside every library's ranges."""
    planned = []
    for (pin, output), patterns in arcs(cell).items():
        for pattern in patterns:
            sense = dict(pattern.outputs)[output]
            groups = {name: timing_group(tables, pin, output, where[name], sense) for name, tables in kits.items()
                      if name != TYPICAL}
            for out_edge, name in DELAYS.items():
                tables = {corner: group["tables"][name] for corner, group in groups.items()}
                for slew_ps, load_ff in points(tables[SLOW_LOW]):
                    slew_ns, load_pf = slew_ps / 1000.0, load_ff / 1000.0
                    away = [corner for corner, table in tables.items() if not inside(table, slew_ns, load_pf)]
                    if away:
                        planned.append(("outside", pin, output, out_edge, slew_ps, load_ff, away))
                        continue

                    # The cold corner keeps the typical supply, so that a run's step and settling gap
                    # grow below it as they do in the sweep.
                    kit_delays = {corner: at(table, slew_ns, load_pf) for corner, table in tables.items()}
                    handles = {vdd: runs.timed(cold, pattern, output, slew_ps, load_ff, vdd) for vdd in (LOW_V, HIGH_V)}
                    planned.append(("inside", pin, output, out_edge, slew_ps, load_ff, (pattern, kit_delays, handles)))
    return planned


def judge_slopes(cell, planned, runs, found):
    for place, pin, output, out_edge, slew_ps, load_ff, detail in planned:
        arc = f"{pin}-{output}/{out_edge}"
        if place == "outside":
            found.leave_out("slope", f"{cell.name} {arc} at {slew_ps:g} ps, {load_ff:g} fF: outside {', '.join(detail)}")
            continue
        pattern, kit_delays, handles = detail
        project = {vdd: delay_by_output_edge(runs, handle, pattern, output)[out_edge] for vdd, handle in handles.items()}
        fast_low = between_supplies(kit_delays[FAST_BELOW], kit_delays[FAST_ABOVE])
        values = [kit_delays[SLOW_LOW], kit_delays[SLOW_HIGH], kit_delays[FAST_HIGH], fast_low, *project.values()]
        if min(values) <= 0:
            found.leave_out("slope", f"{cell.name} {pattern.key} {arc} at {slew_ps:g} ps, {load_ff:g} fF: a delay is "
                                     f"{min(values):.4g}, where a logarithm has no meaning")
            continue
        slow = log_slope(kit_delays[SLOW_LOW], kit_delays[SLOW_HIGH])
        fast = log_slope(fast_low, kit_delays[FAST_HIGH])
        slope = log_slope(project[LOW_V], project[HIGH_V])
        distance = outside(slope, slow, fast)
        found.entries.append(Entry("slope", cell.name, f"{pattern.key} {arc}", slew_ps, load_ff,
                                   0.5 * (slow + fast), slope, distance, distance > SLOPE_FLOOR,
                                   f"/V outside {min(slow, fast):.3f} to {max(slow, fast):.3f}"))


def cell_findings(cell, typical, workers=None, build=None, found=None):
    """Every finding of one cell: direct runs at the kit's entries, judged against the kit's tables."""
    found = found or Found()
    grid = config.grid_of(cell)
    kits, where = {}, {}
    for name in KIT_CORNERS:
        path, kits[name] = kit_cell(cell, name)
        where[name] = str(path)
        if path not in found.files:
            found.files.append(path)
    cold = Corner(f"tt_n40C_{TYPICAL.rsplit('_', 1)[1]}", typical.process, typical.vdd, COLD_C)
    runs = Runs(cell, grid)

    # plan every run, simulate what the store lacks, then judge each kind
    charge = plan_charge(cell, kits[TYPICAL], runs, typical, where[TYPICAL])
    states = plan_side_states(cell, kits[TYPICAL], runs, typical, where[TYPICAL])
    slopes = plan_slopes(cell, kits, runs, cold, where)
    total = sum(len(wanted) for wanted in runs.wanted.values())
    print(f"findings of {cell.name}: {total} direct runs at the kit's entries", flush=True)
    runs.simulate(workers, build)
    judge_charge(cell, charge, runs, typical.vdd, found, kits[TYPICAL])
    judge_side_states(cell, states, runs, found)
    judge_slopes(cell, slopes, runs, found)
    return found


# the report


def by_arc(entries):
    grouped = {}
    for entry in entries:
        grouped.setdefault((entry.kind, entry.cell, entry.arc), []).append(entry)
    return grouped


def histogram(values, bins=8, width=40):
    """A text histogram of values: one row a bin, its range and a bar of its count."""
    counts, edges = np.histogram(values, bins=bins)
    most = max(counts.max(), 1)
    return [f"    {low:+10.4g} to {high:+10.4g} | {'#' * int(round(width * count / most)):<{width}} {count}"
            for low, high, count in zip(edges, edges[1:], counts)]


def worst(entries):
    return max(entries, key=lambda entry: abs(entry.error))


def report_lines(found):
    lines = ["Findings: where the kit's library disagrees with direct ngspice runs at its own entries", "",
             "Kit libraries read:"] + [f"  {path}" for path in found.files] + [""]
    limits = {"charge": f"{CHARGE_FC:g} fC per cycle", "slope": f"{SLOPE_FLOOR:g} per volt outside the kit's range",
              "side-state": f"{100 * SPREAD:g}% of the slowest state's delay"}
    for kind in KINDS:
        entries = [entry for entry in found.entries if entry.kind == kind]
        flagged = [entry for entry in entries if entry.flagged]
        arcs_flagged = {(entry.cell, entry.arc) for entry in flagged}
        lines.append(f"{kind}: {len(entries)} entries compared, {len(flagged)} flagged on {len(arcs_flagged)} arcs, "
                     f"{len(found.left_out.get(kind, []))} left out (limit {limits[kind]})")
        for reason in found.left_out.get(kind, [])[:5]:
            lines.append(f"  left out: {reason}")
        if len(found.left_out.get(kind, [])) > 5:
            lines.append(f"  left out: {len(found.left_out[kind]) - 5} more")
    lines.append("")
    for (kind, cell, arc), entries in by_arc(found.entries).items():
        flagged = [entry for entry in entries if entry.flagged]
        if not flagged:
            continue
        top = worst(entries)
        lines.append(f"{cell} {kind} {arc}: {len(flagged)} of {len(entries)} entries flagged; worst {top.error:+.4g} "
                     f"{top.unit} at {top.slew_ps:g} ps and {top.load_ff:g} fF (kit {top.kit:.4g}, ngspice {top.project:.4g})")
        if math.isfinite(top.aside) and top.aside:
            lines.append(f"  the kit's internal_power on the related pin itself, left out of the finding, adds "
                         f"{top.aside:+.3g} fC a cycle there")
        lines += histogram([entry.error for entry in entries])
    if not any(entry.flagged for entry in found.entries):
        lines.append("No entry is flagged.")
    return lines


def csv_text(found):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["kind", "cell", "arc", "slew_ps", "load_ff", "kit", "ngspice", "error", "unit", "flagged",
                     "kit_pin_power_fc"])
    for entry in found.entries:
        writer.writerow([entry.kind, entry.cell, entry.arc, f"{entry.slew_ps:.6g}", f"{entry.load_ff:.6g}",
                         f"{entry.kit:.6g}", f"{entry.project:.6g}", f"{entry.error:.6g}", entry.unit, int(entry.flagged),
                         f"{entry.aside:.6g}" if math.isfinite(entry.aside) else ""])
    return text.getvalue()


def plot_name(kind, cell, arc):
    return "_".join([kind, cell, "".join(character if character.isalnum() else "_" for character in arc)]) + ".png"


def draw(found, folder):
    """A PNG histogram of each arc's error over its entries."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    for (kind, cell, arc), entries in by_arc(found.entries).items():
        figure, axes = pyplot.subplots(figsize=(5, 3))
        axes.hist([entry.error for entry in entries], bins=12, color="tab:red" if any(e.flagged for e in entries) else "tab:blue")
        for limit in LIMITS[kind]:
            axes.axvline(limit, color="black", linestyle="--", linewidth=0.8)
        axes.set_title(f"{cell} {arc} ({kind})", fontsize=9)
        axes.set_xlabel(f"error ({entries[0].unit.split(' ')[0]})")
        axes.set_ylabel("entries")
        figure.tight_layout()
        path = Path(folder) / plot_name(kind, cell, arc)
        store.write_atomic(path, lambda temporary: figure.savefig(temporary, format="png", dpi=80))
        pyplot.close(figure)
        written.append(path)
    return written


def write_report(found, build=None):
    folder = Path(build or BUILD) / "reports"
    lines = report_lines(found)
    store.write_atomic(folder / "findings.txt", lambda temporary: temporary.write_text("\n".join(lines) + "\n"))
    store.write_atomic(folder / "findings.csv", lambda temporary: temporary.write_text(csv_text(found)))
    plots = draw(found, folder / "findings")
    return lines, plots


def main(chosen, corner, workers=None, build=None):
    found = Found()
    for cell in chosen:
        cell_findings(cell, corner, workers, build, found)
    lines, plots = write_report(found, build)
    print("\n".join(lines))
    print(f"wrote {os.path.relpath(Path(build or BUILD) / 'reports' / 'findings.txt')}, findings.csv and {len(plots)} "
          f"histograms in reports/findings/")
    return 0
