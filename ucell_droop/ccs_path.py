"""A wired chain timed by OpenSTA with CCS and NLDM, against ngspice"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import config, jobs, kit, measure, ngspice, ring, simulate, store
from .config import ROOT
from .errors import RunError
from .liberty import Units

SCRIPT = ROOT / "tcl" / "path.tcl"
STAGES = ("clkinv_8", "nand3_1", "clkinv_8")
# the port's net, after each stage; the middle two are long enough that their resistance matters
WIRES_UM = (10.0, 1000.0, 1000.0, 100.0)
SEGMENTS = 10
END_LOAD_FF = 10.0
SLEW_PS = 50.0
START_PS = 100.0
SETTLE_PS = 3000.0
STEP_PS = 0.2
LIMIT_PCT = 10.0
CALCULATORS = ("dmp_ceff_elmore", "ccs_ceff")
NAMES = {"dmp_ceff_elmore": "nldm", "ccs_ceff": "ccs"}


@dataclass
class Net:
    """One net of the chain: a met1 ladder from its driver to its receiver."""

    name: str
    driver: tuple  # (instance, pin), or ("", port)
    receiver: tuple
    length_um: float
    ohm: float  # of each of the SEGMENTS resistors
    farad: float  # the whole wire's capacitance
    end_farad: float = 0.0  # a load at the receiver, on the last net
    first: int = 1  # number of the first inner node; each branch of a net with several receivers has its own

    def nodes(self):
        """The SPEF names of the ladder's nodes, from the driver's pin to the receiver's."""
        ends = [f"{instance}:{pin}" if instance else pin for instance, pin in (self.driver, self.receiver)]
        return [ends[0]] + [f"{self.name}:{index}" for index in range(self.first, self.first + SEGMENTS - 1)] + [ends[1]]

    def node_farads(self):
        """Each node's share of the wire: a segment's worth inside, half at each end, and the load."""
        share = np.full(SEGMENTS + 1, self.farad / SEGMENTS)
        share[[0, -1]] /= 2.0
        share[-1] += self.end_farad
        return share


def chain(cells):
    """The chain's cells and its nets, from the kit's met1 rules."""
    stages = [cells[name] for name in STAGES]
    first = stages[0]
    ohm_per_um = kit.sheet_resistance(first) / kit.wire_width(first)
    farad_per_um = kit.wire_capacitance(first)
    wires = [(length, ohm_per_um * length / SEGMENTS, farad_per_um * length) for length in WIRES_UM]
    return stages, chain_nets(stages, wires)


def chain_nets(stages, wires):
    """A chain's nets, from the input port through each stage to the output port, which carries END_LOAD_FF;
    wires gives each net's length in um, the ohm of each of its segments and its farads."""
    ends = [("", "in")] + [(f"X{index}", cell.ring["output"]) for index, cell in enumerate(stages, 1)]
    starts = [(f"X{index}", cell.ring["input"]) for index, cell in enumerate(stages, 1)] + [("", "out")]
    names = ["in"] + [f"n{index}" for index in range(1, len(stages))] + ["out"]
    return [Net(name, driver, receiver, *wire, END_LOAD_FF * 1e-15 if name == "out" else 0.0)
            for name, driver, receiver, wire in zip(names, ends, starts, wires)]


def verilog(stages):
    wires = ", ".join(f"n{index}" for index in range(1, len(stages)))
    lines = ["module path (in, out);", "  input in;", "  output out;", f"  wire {wires};"]
    for index, cell in enumerate(stages, 1):
        source = "in" if index == 1 else f"n{index - 1}"
        target = "out" if index == len(stages) else f"n{index}"
        ties = [f".{pin}(1'b{value})" for pin, value in cell.ring["sides"].items()]
        pins = [f".{cell.ring['input']}({source})", f".{cell.ring['output']}({target})"] + ties
        lines.append(f"  {cell.full_name} X{index} ({', '.join(pins)});")
    return "\n".join(lines + ["endmodule", ""])


def spef(nets, design="path", program="ucell-droop ccs-path"):
    """Every net as a resistive ladder, in ns, pF and kohm. Nets of the same name are the branches of one
    net from one driver, and their shared driver node carries the sum of their ends."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE "written by ucell-droop"',
             '*VENDOR "ucell-droop"', f'*PROGRAM "{program}"', '*VERSION "1"',
             '*DESIGN_FLOW "EXTERNAL_LOADS" "EXTERNAL_SLEWS" "MISSING_NETS"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 KOHM", "*L_UNIT 1 HENRY", ""]
    for name in dict.fromkeys(net.name for net in nets):
        branches = [net for net in nets if net.name == name]
        farads = {}
        for net in branches:
            for node, farad in zip(net.nodes(), net.node_farads()):
                farads[node] = farads.get(node, 0.0) + farad
        lines += [f"*D_NET {name} {sum(farads.values()) * 1e12:.6g}", "*CONN"]

        # a port that drives the net is an input of the design
        ends = [(branches[0].driver, "O")] + [(net.receiver, "I") for net in branches]
        for (instance, pin), direction in ends:
            lines.append(f"*I {instance}:{pin} {direction}" if instance else f"*P {pin} {'I' if direction == 'O' else 'O'}")
        lines.append("*CAP")
        lines += [f"{index} {node} {farad * 1e12:.6g}" for index, (node, farad) in enumerate(farads.items(), 1)]
        lines.append("*RES")
        pairs = [(first, second, net.ohm) for net in branches for first, second in zip(net.nodes(), net.nodes()[1:])]
        lines += [f"{index} {first} {second} {ohm / 1e3:.6g}" for index, (first, second, ohm) in enumerate(pairs, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


def _spice_node(node):
    return node.replace(":", "_").lower()


def spice_nodes(nets):
    """The ngspice node of every SPEF node: each node of a wired net apart, and every node of a net
    without wire (ohm 0) on one node named for the net."""
    found = {}
    for net in nets:
        found |= {node: _spice_node(node if net.ohm else net.name) for node in net.nodes()}
    return found


def deck(stages, nets, corner, netlists, header, file, step_ps=STEP_PS):
    """The chain in ngspice: the same ladders and the extracted cells, the input rising and then falling."""
    nodes = spice_nodes(nets)
    resistors, capacitors, instances = [], [], []
    for net in nets:
        if net.ohm:
            ladder = [nodes[node] for node in net.nodes()]
            resistors += [(f"{net.name}_{index}", first, second, f"{net.ohm:.6g}")
                          for index, (first, second) in enumerate(zip(ladder, ladder[1:]), 1)]
            capacitors += [(f"{net.name}_{index}", node, f"{farad:.6g}")
                           for index, (node, farad) in enumerate(zip(ladder, net.node_farads()))]
        elif net.end_farad:
            capacitors.append((f"{net.name}_0", nodes[net.nodes()[-1]], f"{net.end_farad:.6g}"))
    for index, cell in enumerate(stages, 1):
        ports = ring.stage_ports(cell, kit.netlist_ports(netlists[cell.name], cell),
                                 *(nodes[f"X{index}:{cell.ring[pin]}"] for pin in ("input", "output")))
        instances.append({"name": f"X{index}", "ports": ports, "subckt": cell.full_name})
    ramp = simulate.ramp_ps(SLEW_PS)
    t2 = START_PS + ramp + SETTLE_PS
    return simulate._environment.get_template("path.sp.j2").render(
        cells=[cell.name for cell in stages], header=header.rstrip(), netlists=sorted(set(map(str, netlists.values()))),
        t1=f"{START_PS:g}p", t1_end=f"{START_PS + ramp:g}p", t2=f"{t2:g}p", t2_end=f"{t2 + ramp:g}p",
        resistors=resistors, capacitors=capacitors, instances=instances, step=f"{step_ps:g}p",
        stop=f"{t2 + ramp + SETTLE_PS:g}p", file=file, probes=list(dict.fromkeys(nodes[point] for point in points(stages))))


def points(stages):
    """The chain's pins in path order, as OpenSTA names them, from the input port to the output port."""
    found = ["in"]
    for index, cell in enumerate(stages, 1):
        found += [f"X{index}:{cell.ring['input']}", f"X{index}:{cell.ring['output']}"]
    return found + ["out"]


def spice_arrivals(path, stages, nets, vdd, settle_ps=SETTLE_PS):
    """Each pin's 50% crossing in ps after the input's, in path order, for each input edge; the input falls
    settle_ps after its rising ramp ends."""
    nodes = spice_nodes(nets)
    vectors, _ = ngspice.read_raw(path)
    time = vectors["time"]
    t2 = (START_PS + simulate.ramp_ps(SLEW_PS) + settle_ps) * 1e-12
    arrivals = {}
    for edge, start in (("rise", START_PS * 1e-12), ("fall", t2)):
        moment = measure.crossing(time, vectors["v(in)"], 0.5 * vdd, edge == "rise", start)
        found = {}
        for index, point in enumerate(points(stages)):
            # every stage inverts, and each pin comes in pairs along the path
            rising = (edge == "rise") == ((index // 2) % 2 == 0)
            crossing = measure.crossing(time, vectors[f"v({nodes[point]})"], 0.5 * vdd, rising, start)
            found[point.replace(":", "/")] = (crossing - moment) * 1e12
        arrivals[edge] = found
    return arrivals


_POINT = re.compile(r"^\s*((?:[-\d.]+\s+)+)[v^]\s+(\S+)\s+\(", re.M)
_ARRIVAL = re.compile(r"^\s*([-\d.]+)\s+data arrival time", re.M)


def parse(text, stages):
    """Each calculator's arrival at every pin of the path, by input edge, in the library's units, and the
    cells that the CCS calculator says it timed from the vectors."""
    found = {}
    names = [point.replace(":", "/") for point in points(stages)]
    for calculator in CALCULATORS:
        for edge in ("rise", "fall"):
            part = re.search(rf"^path {calculator} {edge}$(.*?)(?=^path |\Z)", text, re.M | re.S)
            if not part:
                raise RunError(f"OpenSTA reported no {edge} path with {calculator}")
            if len(_ARRIVAL.findall(part[1])) != 1:
                raise RunError(f"OpenSTA reported {len(_ARRIVAL.findall(part[1]))} {edge} paths with {calculator}, not 1")
            arrivals = {match[2]: float(match[1].split()[-1]) for match in _POINT.finditer(part[1])}
            if list(arrivals) != names:
                raise RunError(f"OpenSTA's {edge} path with {calculator} passes {list(arrivals)}, not {names}")
            found[(calculator, edge)] = arrivals
    timed = re.findall(r"^ccs_dcalc: (\S+)", text, re.M)
    return found, timed


def stage_delays(arrivals, stages):
    """Each stage's delay, from its input pin's arrival to its output pin's."""
    return {index: arrivals[f"X{index}/{cell.ring['output']}"] - arrivals[f"X{index}/{cell.ring['input']}"]
            for index, cell in enumerate(stages, 1)}


def run_sta(stages, nets, liberty, folder):
    """OpenSTA's report of the chain with both calculators: with the SPEF where its nets have wire, and
    otherwise with the output's load set on its port."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(verilog(stages))
    settings = {"liberty": liberty, "verilog": folder / "path.v", "spef": "", "load_pf": "",
                "slew_ns": f"{float(Units.time(SLEW_PS)):.6f}"}
    if any(net.ohm for net in nets):
        (folder / "path.spef").write_text(spef(nets))
        settings["spef"] = folder / "path.spef"
    else:
        settings["load_pf"] = f"{nets[-1].end_farad * 1e12:.6g}"
    return sta_text(settings, folder)


def sta_text(settings, folder, then="", source=SCRIPT, what="the wired chain"):
    """OpenSTA's output for a design: the script's reports, or the design alone and then the lines given."""
    settings = dict(settings, reports=0 if then else 1)
    script = "".join(f"set {name} {{{value}}}\n" for name, value in settings.items()) + f"source {{{source}}}\n" + then
    (folder / "run.tcl").write_text(script)
    done = subprocess.run([jobs.require("sta"), "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / "sta.log").write_text(text)
    # a design read with SPEF must have every driver annotated
    unannotated = re.search(r"Found (\d+) unannotated drivers", text)
    missed = settings.get("spef") and (not unannotated or unannotated[1] != "0")
    if done.returncode != 0 or re.search(r"^(Warning|Error)\b", text, re.M) or missed:
        said = [line for line in text.splitlines() if line.startswith(("Warning", "Error", "Found"))][:3]
        raise RunError(f"OpenSTA on {what} failed (exit {done.returncode}): {'; '.join(said) or text[-300:]}")
    return text


def check_vectors_used(timed, names, nldm, ccs, edge):
    """Fail unless the CCS calculator's trace names every cell of a path and each stage's delay
    ({stage: ns}) differs from the NLDM calculator's, because ccs_ceff falls back to NLDM without a warning."""
    if not set(names) <= set(timed):
        raise RunError(f"OpenSTA's CCS calculator timed {sorted(set(timed)) or 'no cell'} from its vectors, "
                       f"not every cell of {sorted(names)}")
    for stage in nldm:
        if nldm[stage] == ccs[stage]:
            raise RunError(f"stage {stage}'s delay from the {edge} input is {ccs[stage]:.6f} ns with either "
                           f"calculator, so OpenSTA timed it from NLDM")


def check_chain_vectors(found, timed, stages):
    """check_vectors_used on every stage of a chain, from each input edge."""
    for edge in ("rise", "fall"):
        nldm, ccs = (stage_delays(found[(calculator, edge)], stages) for calculator in ("dmp_ceff_elmore", "ccs_ceff"))
        check_vectors_used(timed, {cell.full_name for cell in stages}, {f"X{stage}": delay for stage, delay in nldm.items()},
                           {f"X{stage}": delay for stage, delay in ccs.items()}, edge)


def figures(spice, found, timed, stages):
    """The path errors of both calculators against ngspice, in per cent; a stage that the CCS calculator
    did not time from its vectors fails the bench."""
    check_chain_vectors(found, timed, stages)
    result = {}
    for calculator, name in zip(CALCULATORS, ("nldm_path_error_pct", "ccs_path_error_pct")):
        errors = [100.0 * abs(Units.PS * found[(calculator, edge)]["out"] - spice[edge]["out"]) / spice[edge]["out"]
                  for edge in ("rise", "fall")]
        result[name] = max(errors)
    return result


def end_errors(spice, found, end):
    """Each calculator's signed error at a path's end against ngspice, by (calculator, launch edge), in per cent."""
    return {(calculator, edge): 100.0 * (Units.PS * found[(calculator, edge)][end] - spice[edge][end]) / spice[edge][end]
            for calculator in CALCULATORS for edge in ("rise", "fall")}


def arrival_report(title, spice, found, errors):
    """The arrival at every pin in ngspice and in OpenSTA with each calculator, in ps, under each edge's signed
    errors."""
    lines = []
    for edge in ("rise", "fall"):
        signed = ", ".join(f"{NAMES[calculator]} {errors[(calculator, edge)]:+.2f}%" for calculator in CALCULATORS)
        lines.append(f"{title}, input {edge} ({signed}): arrival in ps at each pin (ngspice, OpenSTA with CCS, with NLDM)")
        for point in spice[edge]:
            lines.append(f"  {point:8s} {spice[edge][point]:9.2f} {Units.PS * found[('ccs_ceff', edge)][point]:9.2f} "
                         f"{Units.PS * found[('dmp_ceff_elmore', edge)][point]:9.2f}")
    return lines


def report(spice, found, stages):
    """The arrival at every pin in ngspice and in OpenSTA with each calculator, in ps."""
    lines = []
    for edge in ("rise", "fall"):
        lines.append(f"input {edge}: arrival in ps at each pin (ngspice, OpenSTA with CCS, with NLDM)")
        for point in spice[edge]:
            lines.append(f"  {point:8s} {spice[edge][point]:9.2f} {Units.PS * found[('ccs_ceff', edge)][point]:9.2f} "
                         f"{Units.PS * found[('dmp_ceff_elmore', edge)][point]:9.2f}")
    return lines


def main(arguments, data, cells, corner):
    """The ccs_path bench: the chain in ngspice and in OpenSTA with both calculators."""
    folder, header, netlist = store.bench_inputs(config.BUILD / "ccs_path")
    stages, nets = chain(cells)
    netlists = {cell.name: kit.netlist_path(cell) for cell in stages}
    # signoff names the netlist of the bench's own cell, clkinv_8; nand3_1 comes from `signoff extract`
    if netlist:
        netlists["clkinv_8"] = Path(netlist)
    for cell in stages:
        kit.netlist_ports(netlists[cell.name], cell)
    liberty = store.library_path(corner.name)
    if not liberty.is_file():
        raise RunError(f"no library at {liberty}: run 'ucell-droop models'")
    with store.lock(folder):
        text = deck(stages, nets, corner, netlists, f".include {header}" if header else kit.model_header(corner, stages[0].kit),
                    "path.raw")
        (folder / "path.raw").unlink(missing_ok=True)
        ngspice.run(text, folder, "path")
        spice = spice_arrivals(folder / "path.raw", stages, nets, corner.vdd)
        found, timed = parse(run_sta(stages, nets, liberty, folder / "sta"), stages)
    result = figures(spice, found, timed, stages)
    for line in report(spice, found, stages):
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
