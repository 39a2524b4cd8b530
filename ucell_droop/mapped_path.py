"""A mapped design timed by OpenSTA with CCS and NLDM, against ngspice"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ccs_path, config, jobs, kit, mapping, measure, ngspice, simulate, store
from .config import ROOT
from .errors import RunError, UsageError
from .liberty import Units

DESIGN = ROOT / "designs" / "small_alu.v"
TOP = "small_alu"
SCRIPT = ROOT / "tcl" / "mapped.tcl"
BENCH_CELL = "clkinv_8"
WIRE_UM = 50.0
LOAD_FF = 10.0
SLEW_PS = ccs_path.SLEW_PS
SEGMENTS = ccs_path.SEGMENTS
START_PS = ccs_path.START_PS
SETTLE_PS = 500.0
STOP_SHARE = 1.5  # of the path's NLDM arrival, after the ramp

# The step is a fiftieth of the 50 ps input slew, the fastest edge on small_alu's paths. The chain's 0.2 ps
# moved the worst path's delay by 0.04 ps and took about 5 minutes a run on the whole design, against 1 minute.
STEP_PS = 1.0
CALCULATORS = ccs_path.CALCULATORS

# OpenSTA lists every path of small_alu inside these counts (1586 paths, 880 of them to y[3])
GROUP_PATHS = 20000
ENDPOINT_PATHS = 2000

# side states simulated for each path, and the most inputs whose states are searched
MOST_SIDE_STATES = 4
MOST_INPUTS = 16

# Paths timed by name on a design besides its worst and the one through the most kinds, each the slowest
# sensitised path from a start and edge to an end. small_alu's from a[3] rising to equal has a nand2_1 and a
# nand3_1 each falling into a clkinv_8.
NAMED = {"small_alu": {"equal": ("a[3]", "rise", "equal")}}
ROLES = {"worst": "mapped_path", "kinds": "mapped_path_kinds"} | {role: f"mapped_path_{role}" for named in NAMED.values()
                                                                  for role in named}
EDGE = {"^": "rise", "v": "fall"}
MARK = {"rise": "^", "fall": "v"}
TIES = {"1'b0": 0, "1'h0": 0, "1'b1": 1, "1'h1": 1}


@dataclass
class Instance:
    name: str
    cell: config.Cell
    pins: dict  # {pin: net, a tie of TIES, or None where open}


@dataclass
class Design:
    top: str
    inputs: list  # port bits in declaration order, a[3] before a[0]
    outputs: list
    instances: dict  # {name: Instance}

    def ends(self):
        """Each net's driver and its receivers, as (instance, pin) or ("", port)."""
        drivers = {port: ("", port) for port in self.inputs}
        receivers = {}
        for instance in self.instances.values():
            for pin, net in instance.pins.items():
                if net is None or net in TIES:
                    continue
                if pin in instance.cell.outputs:
                    if net in drivers:
                        raise RunError(f"net {net} of the mapped netlist has two drivers, {drivers[net]} and "
                                       f"{instance.name}/{pin}")
                    drivers[net] = (instance.name, pin)
                else:
                    receivers.setdefault(net, []).append((instance.name, pin))
        for port in self.outputs:
            receivers.setdefault(port, []).append(("", port))
        undriven = [net for net in receivers if net not in drivers]
        if undriven:
            raise RunError(f"net {undriven[0]} of the mapped netlist has no driver")
        return drivers, receivers

    def net(self, name):
        """The net of a port or of an instance pin, as OpenSTA names them (X/A)."""
        if "/" not in name:
            if name not in self.inputs + self.outputs:
                raise RunError(f"OpenSTA's path names the port {name}, which the mapped netlist lacks")
            return name
        instance, pin = name.split("/", 1)
        if instance not in self.instances or pin not in self.instances[instance].pins:
            raise RunError(f"OpenSTA's path names the pin {name}, which the mapped netlist lacks")
        return self.instances[instance].pins[pin]

    def settle(self, values):
        """Every net's logic value, from the input ports' values as arrays over a set of assignments."""
        known = dict(values) | {tie: np.full(len(next(iter(values.values()))), value, np.uint8)
                                for tie, value in TIES.items()}
        tables = {}
        pending = list(self.instances.values())
        while pending:
            ready = [instance for instance in pending
                     if all(instance.pins[pin] in known for pin in instance.cell.inputs)]
            if not ready:
                raise RunError(f"the mapped netlist has a loop through {pending[0].name}")
            for instance in ready:
                cell = instance.cell
                if cell.name not in tables:
                    tables[cell.name] = {output: np.array([cell.evaluate(output, state) for state in cell.states()], np.uint8)
                                         for output in cell.outputs}
                index = sum(known[instance.pins[pin]].astype(int) << (len(cell.inputs) - 1 - position)
                            for position, pin in enumerate(cell.inputs))
                for output in cell.outputs:
                    if instance.pins.get(output) is not None:
                        known[instance.pins[output]] = tables[cell.name][output][index]
            done = {instance.name for instance in ready}
            pending = [instance for instance in pending if instance.name not in done]
        return known


_DECLARATION = re.compile(r"(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)")
_INSTANCE = re.compile(r"(\S+)\s+(\S+)\s*\((.*)\)")
_CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\S*?)\s*\)")
_NET = re.compile(r"[A-Za-z_]\w*(?:\[\d+\])?")


def read_netlist(path, cells, prefix):
    """The flat netlist that Yosys writes (write_verilog -noattr): its ports and each instance's pins.
    A statement that can't be read is an error, never skipped."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"can't read the mapped netlist {path}: {error}") from None
    text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", text, flags=re.S)
    module = re.fullmatch(r"\s*module\s+\\?(\S+?)\s*\([^)]*\)\s*;(.*)\bendmodule\s*", text, re.S)
    if not module:
        raise RunError(f"{path} holds no single module that the bench can read")
    design = Design(module[1], [], [], {})
    aliases = []
    for statement in module[2].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue

        # ports and wires
        declaration = _DECLARATION.fullmatch(statement)
        if declaration:
            kind, high, low, names = declaration.groups()
            if kind == "inout":
                raise RunError(f"{path}: the bench takes no inout port ({statement})")
            bits = []
            for name in (name.strip() for name in names.split(",")):
                if not re.fullmatch(r"[A-Za-z_]\w*", name):
                    raise RunError(f"{path}: can't read the name {name!r} in '{statement}'")
                if high is None:
                    bits.append(name)
                else:
                    step = -1 if int(high) >= int(low) else 1
                    bits += [f"{name}[{index}]" for index in range(int(high), int(low) + step, step)]
            {"input": design.inputs, "output": design.outputs, "wire": []}[kind].extend(bits)
            continue
        if statement.startswith("assign "):
            aliases.append(statement)
            continue

        # cell instances
        instance = _INSTANCE.fullmatch(statement)
        if not instance:
            raise RunError(f"{path}: can't read '{statement[:80]}'")
        kind, name, body = instance.groups()
        cell = cells.get(kind.removeprefix(prefix)) if kind.startswith(prefix) else None
        if cell is None:
            raise RunError(f"{path}: instance {name} is a {kind}, which is not a cell of cells.toml")
        pins = {}
        for part in (part.strip() for part in body.split(",")):
            connection = _CONNECTION.fullmatch(part)
            if not connection or connection[1] not in cell.inputs + cell.outputs or connection[1] in pins:
                raise RunError(f"{path}: can't read the connection '{part}' of {name} ({kind})")
            net = connection[2] or None
            if net is not None and net not in TIES and not _NET.fullmatch(net):
                raise RunError(f"{path}: can't read the net '{net}' on {name}/{connection[1]}")
            pins[connection[1]] = net
        missing = [pin for pin in cell.inputs if pins.get(pin) is None]
        if missing:
            raise RunError(f"{path}: input {missing[0]} of {name} ({kind}) is not connected")
        design.instances[name] = Instance(name, cell, pins)

    # an assign is taken only where nothing reads its net
    used = {net for instance in design.instances.values() for net in instance.pins.values()}
    for statement in aliases:
        target = statement.removeprefix("assign ").split("=")[0].strip()
        if target in used or target in design.inputs + design.outputs:
            raise RunError(f"{path}: '{statement}' joins two nets, which the bench does not carry")
    if not design.inputs or not design.outputs or not design.instances:
        raise RunError(f"{path} has no inputs, outputs or instances")
    return design


def wires(design, cell):
    """Every net as a met1 wire of WIRE_UM from its driver to each receiver, from the kit's rules, with
    LOAD_FF at each output port. The wire to each receiver is a branch of its own."""
    ohm_per_um = kit.sheet_resistance(cell) / kit.wire_width(cell)
    farad_per_um = kit.wire_capacitance(cell)
    drivers, receivers = design.ends()
    nets = []
    for name, ends in receivers.items():
        for branch, receiver in enumerate(ends):
            nets.append(ccs_path.Net(name, drivers[name], receiver, WIRE_UM, ohm_per_um * WIRE_UM / SEGMENTS,
                                     farad_per_um * WIRE_UM, 0.0 if receiver[0] else LOAD_FF * 1e-15,
                                     1 + branch * (SEGMENTS - 1)))
    return nets


@dataclass(frozen=True)
class TimingPath:
    """A path as OpenSTA reports it: each pin with its edge and arrival, from an input port to an output port."""

    pins: tuple  # ((name, edge), ...) by OpenSTA's names, a port or INSTANCE/PIN
    kinds: tuple  # the cell of each stage, in order
    arrivals: tuple  # ns at each pin

    @property
    def start(self):
        return self.pins[0][0]

    @property
    def edge(self):
        return self.pins[0][1]

    @property
    def end(self):
        return self.pins[-1][0]

    @property
    def arrival(self):
        return self.arrivals[-1]

    def stages(self):
        """Each stage's instance, input pin and output pin."""
        inner = [name for name, _ in self.pins[1:-1]]
        return [(into.split("/")[0], into.split("/")[1], out.split("/")[1]) for into, out in zip(inner[::2], inner[1::2])]

    def label(self):
        return " ".join(f"{name}{MARK[edge]}" for name, edge in self.pins)


_STEP = re.compile(r"^\s*((?:[-\d.]+\s+)+)([v^])\s+(\S+)\s+\((\S+)\)\s*$", re.M)


def parse_paths(text):
    """Every path to an output port of an OpenSTA report (report_checks in its full format), in the
    report's order, and the number of paths that end at a pin inside.

    A path ends inside where the library gives the pin no arc (mux2i_1's S, whose arcs are left out)."""
    blocks = re.split(r"^Startpoint: ", text, flags=re.M)[1:]
    if not blocks:
        raise RunError("OpenSTA reported no path of the mapped design")
    found = [_path(block) for block in blocks]
    return [path for path in found if path], sum(path is None for path in found)


def _path(block):
    start = block.split()[0]
    where = f"OpenSTA's path from {start}"
    end = re.search(r"^Endpoint: (\S+) \(([^)]*)\)\s*$", block, re.M)
    if not end:
        raise RunError(f"{where} has no endpoint")
    if end[2] != "output port":
        return None
    steps = _STEP.findall(block)
    arrivals = ccs_path._ARRIVAL.findall(block)
    if len(arrivals) != 1:
        raise RunError(f"{where} has {len(arrivals)} data arrival times, not 1")
    if len(steps) < 4 or steps[0][2:] != (start, "in") or steps[-1][3] != "out" or len(steps) % 2:
        raise RunError(f"{where} does not run from that input port through cells to an output port")

    # the inner pins come in pairs, into and out of one instance
    inner = steps[1:-1]
    kinds = []
    for (_, _, into, kind), (_, _, out, other) in zip(inner[::2], inner[1::2]):
        if "/" not in into or "/" not in out or into.split("/")[0] != out.split("/")[0] or kind != other:
            raise RunError(f"{where} can't be read at {into} and {out}")
        kinds.append(kind)
    times = [float(numbers.split()[-1]) for numbers, _, _, _ in steps]
    if abs(times[-1] - float(arrivals[0])) > 1e-6:
        raise RunError(f"{where} arrives at {times[-1]} at {steps[-1][2]}, but its data arrival time is {arrivals[0]}")
    return TimingPath(tuple((name, EDGE[edge]) for _, edge, name, _ in steps), tuple(kinds), tuple(times))


class FalsePath(RunError):
    """A path that no state of the other inputs sensitises."""


def choose(design, paths):
    """The worst path that a state of the other inputs sensitises, the sensitised path through the most
    distinct cell kinds, and each path that NAMED gives the design, each with its sensitising states and the
    false paths that rank above it. Of the paths through the most kinds, the one with the most kinds that
    the worst path lacks is taken, and then the slowest. OpenSTA's own worst path can be false: a ripple
    carry's longest path is."""
    roles = {"worst": (lambda path: True, lambda path: path.arrival),
             "kinds": (lambda path: True, lambda path: (len(set(path.kinds)), len(set(path.kinds) - set(chosen["worst"].kinds)),
                                                        path.arrival))}
    for role, ends in NAMED.get(design.top, {}).items():
        roles[role] = (lambda path, ends=ends: (path.start, path.edge, path.end) == ends, lambda path: path.arrival)
    chosen, states, passed, cache = {}, {}, {}, {}
    for role, (fits, order) in roles.items():
        passed[role] = []
        candidates = [path for path in paths if fits(path)]
        for path in sorted(candidates, key=order, reverse=True):
            try:
                states[role] = sensitising(design, path, cache)
            except FalsePath:
                passed[role].append(path)
                continue
            chosen[role] = path
            break
        else:
            raise FalsePath(f"no state of the other inputs sensitises any of the {len(candidates)} paths that OpenSTA "
                            f"listed{'' if role in ('worst', 'kinds') else ' for the ' + role + ' path'}")
    return chosen, states, passed


def sensitising(design, path, cache=None):
    """Each assignment of the other inputs under which every net of the path switches in the path's own
    sense, in binary order, with the side state that it gives the path's cells:
    [({port: 0 or 1}, ((pin, before, after), ...)), ...]. A path that none sensitises is an error naming it.
    cache keeps the nets' values for each start and edge between calls."""
    others = [port for port in design.inputs if port != path.start]
    if len(others) > MOST_INPUTS:
        raise RunError(f"the mapped design has {len(others) + 1} inputs, more than the {MOST_INPUTS + 1} whose "
                       f"states the bench searches")
    count = 2 ** len(others)
    number = np.arange(count)
    values = {port: ((number >> (len(others) - 1 - position)) & 1).astype(np.uint8)
              for position, port in enumerate(others)}
    cache = {} if cache is None else cache
    if (path.start, path.edge) not in cache:
        levels = (0, 1) if path.edge == "rise" else (1, 0)
        cache[(path.start, path.edge)] = [design.settle(values | {path.start: np.full(count, level, np.uint8)})
                                          for level in levels]
    before, after = cache[(path.start, path.edge)]

    # check that the path's pins join up in the netlist
    nets = [design.net(name) for name, _ in path.pins]
    for hop in range(len(nets) // 2):
        if nets[2 * hop] != nets[2 * hop + 1]:
            raise RunError(f"OpenSTA's path {path.label()} leaves {path.pins[2 * hop][0]} on one net and enters "
                           f"{path.pins[2 * hop + 1][0]} on another")

    # every net of the path switches in its own sense
    switching = np.ones(count, bool)
    for net, (_, edge) in zip(nets, path.pins):
        switching &= (before[net] == (edge == "fall")) & (after[net] == (edge == "rise"))
    if not switching.any():
        raise FalsePath(f"no state of the other inputs makes the path {path.label()} switch in its own sense")

    # the side inputs of the path's cells
    sides = [f"{instance}/{pin}" for instance, into, _ in path.stages()
             for pin in design.instances[instance].cell.inputs if pin != into]
    found = []
    for index in np.flatnonzero(switching):
        state = tuple((side, int(before[design.net(side)][index]), int(after[design.net(side)][index])) for side in sides)
        found.append(({port: int(values[port][index]) for port in others}, state))
    return found


def side_states(found, most=MOST_SIDE_STATES):
    """The first assignment of each distinct side state, at most `most` of them, and how many there are.
    The arcs' timing depends on the path cells' side inputs alone."""
    chosen = {}
    for assignment, state in found:
        chosen.setdefault(state, assignment)
    return list(chosen.items())[:most], len(chosen)


def spice_names(nets, design):
    """The ngspice node of each SPEF node, and of each port."""
    names = {}
    for node in dict.fromkeys([port for port in design.inputs + design.outputs]
                              + [node for net in nets for node in net.nodes()]):
        names[node] = "w" + re.sub(r"[^a-z0-9]", "_", node.lower())
    if len(set(names.values())) != len(names):
        raise RunError("two nodes of the mapped design have one name in ngspice")
    return names


def cell_netlists(design, cells, netlist=None):
    """Each cell kind's extracted netlist: signoff names the bench cell's, and the others come from
    `signoff extract`, which runs here for any that is missing."""
    found = {}
    for cell in {instance.cell.name: instance.cell for instance in design.instances.values()}.values():
        path = Path(netlist) if netlist and cell.name == BENCH_CELL else kit.netlist_path(cell)
        if not path.is_file() and path == kit.netlist_path(cell):
            print(f"extracting {cell.full_name}", flush=True)
            path = kit.extract(cell)
        kit.netlist_ports(path, cell)
        found[cell.name] = path
    return found


def deck(design, nets, path, assignment, netlists, header, stop_ps, file="state.raw"):
    """The mapped design in ngspice: the same wires, the path's start ramping in its own edge, and every
    other input at its level in the assignment {port: 0 or 1}."""
    names = spice_names(nets, design)
    resistors, capacitors = [], []
    for net in nets:
        nodes = net.nodes()
        resistors += [(f"w{len(resistors) + index}", names[first], names[second], f"{net.ohm:.6g}")
                      for index, (first, second) in enumerate(zip(nodes, nodes[1:]))]
        capacitors += [(f"w{len(capacitors) + index}", names[node], f"{farad:.6g}")
                       for index, (node, farad) in enumerate(zip(nodes, net.node_farads()))]

    # instances, with open outputs on nodes of their own and ties on the rails
    instances = []
    for instance in design.instances.values():
        cell = instance.cell
        nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
        for pin, net in instance.pins.items():
            if net in TIES:
                nodes[pin] = "vpwr" if TIES[net] else "vgnd"
            elif f"{instance.name}:{pin}" in names:
                nodes[pin] = names[f"{instance.name}:{pin}"]
        ports = kit.netlist_ports(netlists[cell.name], cell)
        label = re.sub(r"[^a-z0-9]", "_", instance.name.lower())
        nodes |= {pin: f"open_{label}_{pin.lower()}" for pin in ports if pin not in nodes}
        instances.append({"name": f"X{label}", "ports": " ".join(nodes[port] for port in ports), "subckt": cell.full_name})

    # inputs: the start ramps, the others sit at their levels
    others = [port for port in design.inputs if port != path.start]
    low, high = ("0", "{vdd}") if path.edge == "rise" else ("{vdd}", "0")
    ramp = simulate.ramp_ps(SLEW_PS)
    return simulate._environment.get_template("mapped.sp.j2").render(
        design=design.top, path=path.label(), header=header.rstrip(), netlists=sorted(set(map(str, netlists.values()))),
        resistors=resistors, capacitors=capacitors, instances=instances, start=names[path.start], low=low, high=high,
        t1=f"{START_PS:g}p", t1_end=f"{START_PS + ramp:g}p",
        inputs=[(f"IN{position}", names[port], "{vdd}" if assignment[port] else "0") for position, port in enumerate(others)],
        step=f"{STEP_PS:g}p", stop=f"{stop_ps:g}p", file=file,
        probes=[names[name.replace("/", ":")] for name, _ in path.pins])


def settled_crossing(time, value, level, rising):
    """The last crossing of a level in the given sense, after which the node stays. A glitch that a side
    input's own path drives crosses it earlier, and a node that ends on the wrong side never switched."""
    value = np.asarray(value, float)
    crossed = value >= level if rising else value <= level
    if not crossed[-1]:
        raise RunError(f"ends {'below' if rising else 'above'} {level:.4g} V")
    changes = np.flatnonzero(crossed[1:] & ~crossed[:-1])
    if not len(changes):
        raise RunError(f"does not cross {level:.4g} V")
    return measure.crossing(time, value, level, rising, time[changes[-1]])


def spice_arrivals(raw, path, names, vdd, stop_ps):
    """Each pin's 50% crossing in ps after the start's, in path order."""
    vectors, _ = ngspice.read_raw(raw)
    ngspice.check_end(vectors, stop_ps * 1e-12, raw)
    time = vectors["time"]
    start = measure.crossing(time, vectors[f"v({names[path.start]})"], 0.5 * vdd, path.edge == "rise", START_PS * 1e-12)
    found = {}
    for name, edge in path.pins:
        try:
            moment = settled_crossing(time, vectors[f"v({names[name.replace('/', ':')]})"], 0.5 * vdd, edge == "rise")
        except RunError as error:
            raise RunError(f"{raw}: {name}, on the path {path.label()}, {error}") from None
        found[name] = (moment - start) * 1e12
    return found


def path_steps(path):
    """The path as mapped.tcl takes it: from the start port, through every pin, to the end port."""
    steps = ([("from", path.edge, path.start)] + [("through", edge, name) for name, edge in path.pins[1:-1]]
             + [("to", path.pins[-1][1], path.end)])
    return " ".join(f"{kind} {edge} {{{name}}}" for kind, edge, name in steps)


def parse_timed(text, chosen):
    """Each calculator's arrivals (ns) along each chosen path, and the cells that the CCS calculator says
    it timed from the vectors."""
    found = {}
    for role, path in chosen.items():
        for calculator in CALCULATORS:
            part = re.search(rf"^path {role} {calculator}$(.*?)(?=^path |\Z)", text, re.M | re.S)
            if not part:
                raise RunError(f"OpenSTA reported no {role} path with {calculator}")
            paths, inside = parse_paths(part[1])
            if len(paths) != 1 or inside or paths[0].pins != path.pins:
                raise RunError(f"OpenSTA's {role} path with {calculator} is not {path.label()}")
            found[(role, calculator)] = dict(zip([name for name, _ in path.pins], paths[0].arrivals))
    return found, re.findall(r"^ccs_dcalc: (\S+)", text, re.M)


def stage_delays(arrivals, path):
    return {instance: arrivals[f"{instance}/{out}"] - arrivals[f"{instance}/{into}"]
            for instance, into, out in path.stages()}


def figures(chosen, spice, found, timed):
    """Each path's delays in ps and both calculators' errors against ngspice, in per cent, by figure name;
    a stage that the CCS calculator did not time from its vectors fails the bench."""
    result = {}
    for role, path in chosen.items():
        nldm, ccs = (found[(role, calculator)] for calculator in CALCULATORS)
        ccs_path.check_vectors_used(timed, set(path.kinds), stage_delays(nldm, path), stage_delays(ccs, path), path.edge)
        measured = spice[role][path.end]
        prefix = ROLES[role]
        for calculator, name in zip(CALCULATORS, ("nldm", "ccs")):
            result[f"{prefix}_{name}_error_pct"] = 100.0 * abs(Units.PS * found[(role, calculator)][path.end] - measured) / measured
        result[f"{prefix}_spice_ps"] = measured
        result[f"{prefix}_nldm_ps"] = Units.PS * nldm[path.end]
        result[f"{prefix}_ccs_ps"] = Units.PS * ccs[path.end]
        result[f"{prefix}_kind_count"] = len(set(path.kinds))
    return result


def report(chosen, spice, found, prefix):
    """Each distinct path's cells and the arrival at every pin in ngspice and in OpenSTA with each calculator,
    in ps."""
    lines, roles_of = [], {}
    for role, path in chosen.items():
        roles_of.setdefault(path.pins, []).append(role)
    for roles in roles_of.values():
        role, path = roles[0], chosen[roles[0]]
        kinds = ", ".join(dict.fromkeys(kind.removeprefix(prefix) for kind in path.kinds))
        lines.append(f"{' and '.join(roles)} path, through {kinds}: arrival in ps at each pin (ngspice, OpenSTA with "
                     f"CCS, with NLDM)")
        for name, edge in path.pins:
            lines.append(f"  {name + MARK[edge]:14s} {spice[role][name]:9.2f} {Units.PS * found[(role, 'ccs_ceff')][name]:9.2f} "
                         f"{Units.PS * found[(role, 'dmp_ceff_elmore')][name]:9.2f}")
    return lines


def run_sta(folder, settings, survey, paths=""):
    """OpenSTA's list of the design's paths, or its report of the chosen paths with both calculators."""
    folder.mkdir(parents=True, exist_ok=True)
    settings = dict(settings, survey=int(survey), group_count=GROUP_PATHS, endpoint_count=ENDPOINT_PATHS, paths=paths)
    return ccs_path.sta_text(settings, folder, source=SCRIPT, what="the mapped design")


def simulate_paths(chosen, found, design, nets, netlists, header, corner, folder):
    """Each distinct path in ngspice in each of its chosen side states, one deck a state and two decks at a
    time: {role: arrivals in ps} of the slowest state, that state's label and its assignment of the other
    inputs."""
    roles_of = {}
    for role, path in chosen.items():
        roles_of.setdefault(path.pins, []).append(role)
    work = []
    for roles in roles_of.values():
        path = chosen[roles[0]]
        states, count = side_states(found[roles[0]])
        stop_ps = float(round(START_PS + simulate.ramp_ps(SLEW_PS) + STOP_SHARE * Units.PS * path.arrival + SETTLE_PS))
        print(f"{' and '.join(roles)} path: {len(states)} of its {count} side states in ngspice", flush=True)
        for number, (state, assignment) in enumerate(states):
            text = deck(design, nets, path, assignment, netlists, header, stop_ps)
            work.append((roles, path, (state, assignment), stop_ps, text, folder / f"{roles[0]}_{number}"))

    def launch(job, slot):
        place = job[5]
        place.mkdir(parents=True, exist_ok=True)
        (place / "state.raw").unlink(missing_ok=True)
        return ngspice.start(job[4], place)

    def collect(job, slot, code):
        ngspice.finish(job[5], "deck", code)

    jobs.run_all(work, 2, launch, collect)

    # the slowest side state stands for the path, as OpenSTA's slowest table does
    names = spice_names(nets, design)
    runs = {}
    for roles, path, state, stop_ps, _, place in work:
        runs.setdefault(tuple(roles), []).append((spice_arrivals(place / "state.raw", path, names, corner.vdd, stop_ps),
                                                   state))
    spice, slowest, held = {}, {}, {}
    for roles, found_runs in runs.items():
        arrivals, (state, assignment) = max(found_runs, key=lambda run: run[0][chosen[roles[0]].end])
        for role in roles:
            spice[role] = arrivals
            slowest[role] = " ".join(f"{pin}={before}" if before == after else f"{pin}={before}{after}"
                                     for pin, before, after in state) or "no side inputs"
            held[role] = assignment
    return spice, slowest, held


def cases(assignment):
    """The other inputs' levels as mapped.tcl's case list: {port} level ..."""
    return " ".join(f"{{{port}}} {level}" for port, level in assignment.items())


def main(arguments, data, cells, corner):
    """The mapped_path bench: the mapped design's worst path, its path through the most cell kinds and its named
    paths, in ngspice and in OpenSTA with both calculators."""
    folder, header, netlist = store.bench_inputs(config.BUILD / "mapped_path")
    if not DESIGN.is_file():
        raise UsageError(f"the design {DESIGN} is missing")
    liberty = store.library_path(corner.name)
    if not liberty.is_file():
        raise RunError(f"no library at {liberty}: run 'ucell-droop models'")
    prefix = data["library"]["prefix"]
    with store.lock(folder):
        # map, read back and wire the design
        print(f"mapping {DESIGN.relative_to(ROOT)} onto {liberty.name}", flush=True)
        mapped, counts = mapping.map_design(liberty, folder / "map", design=DESIGN, top=TOP)
        design = read_netlist(mapped, cells, prefix)
        netlists = cell_netlists(design, cells, netlist)
        nets = wires(design, next(iter(design.instances.values())).cell)
        print(f"{design.top}: {len(design.inputs)} inputs, {len(design.outputs)} outputs, "
              + ", ".join(f"{count} {name.removeprefix(prefix)}" for name, count in counts.items()), flush=True)

        # list every path, then time the two chosen ones with both calculators
        (folder / "sta").mkdir(parents=True, exist_ok=True)
        (folder / "sta" / "mapped.spef").write_text(ccs_path.spef(nets, design.top, "ucell-droop mapped-path"))
        settings = {"liberty": liberty, "verilog": Path(mapped).resolve(), "top": design.top,
                    "spef": folder / "sta" / "mapped.spef", "slew_ns": f"{float(Units.time(SLEW_PS)):.6f}"}
        paths, inside = parse_paths(run_sta(folder / "sta" / "survey", settings, True))
        ends = {path.end for path in paths}
        cut = (len(paths) + inside >= GROUP_PATHS
               or any(sum(path.end == end for path in paths) >= ENDPOINT_PATHS for end in ends))
        print(f"OpenSTA listed {len(paths)} paths to {len(ends)} outputs and {inside} that end at a pin without "
              f"arcs" + (", cut at its path counts" if cut else ", every path of the design"), flush=True)
        chosen, found, passed = choose(design, paths)
        for role, path in chosen.items():
            same = role != "worst" and path.pins == chosen["worst"].pins
            print(f"{role} path: " + ("the worst path" if same else f"{path.label()}, {Units.PS * path.arrival:.1f} ps "
                                      f"with NLDM"), flush=True)
            if passed[role] and not same:
                print(f"  passed over {len(passed[role])} false paths above it, the first {passed[role][0].label()} "
                      f"({Units.PS * passed[role][0].arrival:.1f} ps)", flush=True)

        # the chosen paths in ngspice
        header = f".include {header}" if header else kit.model_header(corner, data["library"]["kit"])
        spice, slowest, held = simulate_paths(chosen, found, design, nets, netlists, header, corner, folder)

        # A named path is timed with the other inputs held at its slowest state in ngspice, so that OpenSTA
        # takes the arcs whose `when` that state meets and not each arc's slowest state: small_alu's xnor2_1
        # raises Y from A with B high in 334 ps, where A falling with B low takes 606 ps.
        named = NAMED.get(design.top, {})
        steps = " ".join(f"{role} {{{path_steps(path)}}} {{{cases(held[role]) if role in named else ''}}}"
                         for role, path in chosen.items())
        timings, timed = parse_timed(run_sta(folder / "sta" / "paths", settings, False, steps), chosen)
    result = figures(chosen, spice, timings, timed)
    for line in report(chosen, spice, timings, prefix):
        print(line)
    for role, path in chosen.items():
        if role == "worst" or path.pins != chosen["worst"].pins:
            print(f"{role} path's slowest side state in ngspice: {slowest[role]}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
