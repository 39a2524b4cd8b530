"""Trees of clkinv_8, timed by OpenSTA against ngspice"""

from pathlib import Path

from . import ccs_path, config, jobs, kit, ngspice, ring, simulate, store
from .errors import RunError
from .liberty import Units

# Each stage of a tree drives the next stage and side receivers, all clkinv_8, so that its fan-out is
# FANOUT clkinv_8 inputs; the last stage drives the end clkinv_8 and its own side receivers. A side
# receiver's output is open or carries SIDE_LOAD_FF.
CELL = "clkinv_8"
SIDE_LOAD_FF = 20.0
TREES = {
    "6x4_open": (6, 4, 0.0),
    "6x6_open": (6, 6, 0.0),
    "6x4_loaded": (6, 4, SIDE_LOAD_FF),
    "6x6_loaded": (6, 6, SIDE_LOAD_FF),
    "5x8_loaded": (5, 8, SIDE_LOAD_FF),
}
CALCULATORS = ccs_path.CALCULATORS
NAMES = ccs_path.NAMES
EDGES = ("rise", "fall")
SLOTS = 2
# a 2 ps step moved every tree's figure by at most 0.011 points against 1 ps, at half the run time
STEP_PS = 2.0
# the slowest tree's last stage crosses 50% about 1 ns after its input
SETTLE_PS = 1500.0


class Tree:
    """A tree's path stages, from the port to the end clkinv_8, and its side receivers on each stage's output."""

    def __init__(self, cells, name):
        if name not in TREES:
            raise RunError(f"no tree named {name}")
        self.name = name
        self.count, self.fanout, self.side_load_ff = TREES[name]
        self.cell = cells[CELL]
        self.stages = [self.cell] * (self.count + 1)

    def sides(self):
        """Each side receiver as (instance, input net, output net)."""
        return [(f"S{stage}_{index}", f"n{stage}", f"s{stage}_{index}")
                for stage in range(1, self.count + 1) for index in range(1, self.fanout)]

    def nets(self):
        return ccs_path.chain_nets(self.stages, [(0.0, 0.0, 0.0)] * (len(self.stages) + 1))

    def end_pin(self):
        """The judged end: the input of the end clkinv_8, which the last stage drives."""
        return f"X{len(self.stages)}/{self.cell.ring['input']}"


def verilog(tree):
    cell = tree.cell
    names = [f"n{index}" for index in range(1, len(tree.stages))] + [output for _, _, output in tree.sides()]
    lines = ["module path (in, out);", "  input in;", "  output out;", f"  wire {', '.join(names)};"]
    for index in range(1, len(tree.stages) + 1):
        source = "in" if index == 1 else f"n{index - 1}"
        target = "out" if index == len(tree.stages) else f"n{index}"
        lines.append(f"  {cell.full_name} X{index} (.{cell.ring['input']}({source}), .{cell.ring['output']}({target}));")
    for instance, source, target in tree.sides():
        lines.append(f"  {cell.full_name} {instance} (.{cell.ring['input']}({source}), .{cell.ring['output']}({target}));")
    return "\n".join(lines + ["endmodule", ""])


def deck(tree, corner, netlist, header, file):
    """The tree in ngspice on ideal supplies, the input rising and then falling."""
    cell = tree.cell
    ports = kit.netlist_ports(netlist, cell)
    nets = tree.nets()
    nodes = ccs_path.spice_nodes(nets)
    instances = [{"name": f"X{index}", "subckt": cell.full_name,
                  "ports": ring.stage_ports(cell, ports, *(nodes[f"X{index}:{cell.ring[pin]}"] for pin in ("input", "output")))}
                 for index in range(1, len(tree.stages) + 1)]
    instances += [{"name": f"X{instance}", "subckt": cell.full_name, "ports": ring.stage_ports(cell, ports, source, target)}
                  for instance, source, target in tree.sides()]
    capacitors = [("out", "out", f"{nets[-1].end_farad:.6g}")]
    if tree.side_load_ff:
        capacitors += [(target, target, f"{tree.side_load_ff * 1e-15:.6g}") for _, _, target in tree.sides()]
    ramp = simulate.ramp_ps(ccs_path.SLEW_PS)
    t2 = ccs_path.START_PS + ramp + SETTLE_PS
    return simulate._environment.get_template("path.sp.j2").render(
        cells=[f"{tree.name} tree of {cell.name}"], header=header.rstrip(), netlists=[str(netlist)],
        t1=f"{ccs_path.START_PS:g}p", t1_end=f"{ccs_path.START_PS + ramp:g}p", t2=f"{t2:g}p", t2_end=f"{t2 + ramp:g}p",
        resistors=[], capacitors=capacitors, instances=instances, step=f"{STEP_PS:g}p",
        stop=f"{t2 + ramp + SETTLE_PS:g}p", file=file,
        probes=list(dict.fromkeys(nodes[point] for point in ccs_path.points(tree.stages))))


def run_sta(tree, liberty, folder):
    """OpenSTA's report of the tree's path with both calculators, the port's load set on the output. The side
    receivers' own loads are left out, since OpenSTA's delay into a pin does not depend on them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(verilog(tree))
    settings = {"liberty": liberty, "verilog": folder / "path.v", "spef": "",
                "load_pf": f"{tree.nets()[-1].end_farad * 1e12:.6g}", "slew_ns": f"{float(Units.time(ccs_path.SLEW_PS)):.6f}"}
    return ccs_path.sta_text(settings, folder, what=f"the {tree.name} tree")


def figures(tree, spice, found):
    """A tree's error against ngspice at its end, for each calculator and launch edge, in per cent."""
    errors = ccs_path.end_errors(spice, found, tree.end_pin())
    result = {f"tree_{tree.name}_{NAMES[calculator]}_error_pct": max(abs(errors[(calculator, edge)]) for edge in EDGES)
              for calculator in CALCULATORS}
    return result, errors


def report(tree, spice, found, errors):
    """The arrival at every path pin in ngspice and in OpenSTA with each calculator, in ps, and the signed errors."""
    return ccs_path.arrival_report(f"{tree.name} tree", spice, found, errors)


def simulate_trees(trees, folder, corner, netlist, header):
    """Each tree in ngspice, SLOTS decks at a time: {name: arrivals by input edge}."""

    def launch(tree, slot):
        place = folder / tree.name
        place.mkdir(parents=True, exist_ok=True)
        (place / "path.raw").unlink(missing_ok=True)
        return ngspice.start(deck(tree, corner, netlist, header, "path.raw"), place)

    def collect(tree, slot, code):
        ngspice.finish(folder / tree.name, "deck", code)

    jobs.run_all(trees, SLOTS, launch, collect)
    return {tree.name: ccs_path.spice_arrivals(folder / tree.name / "path.raw", tree.stages, tree.nets(), corner.vdd, SETTLE_PS)
            for tree in trees}


def main(arguments, data, cells, corner):
    """The tree_paths bench: each tree in ngspice and in OpenSTA with both calculators."""
    folder, header, netlist = store.bench_inputs(config.BUILD / "tree_paths")
    liberty = store.library_path(corner.name)
    if not liberty.is_file():
        raise RunError(f"no library at {liberty}: run 'ucell-droop models'")

    # signoff names the netlist of the bench's cell; without it the tree runs build/extracted
    netlist = Path(netlist) if netlist else kit.netlist_path(cells[CELL])
    kit.netlist_ports(netlist, cells[CELL])
    header = f".include {header}" if header else kit.model_header(corner, cells[CELL].kit)

    with store.lock(folder):
        trees = [Tree(cells, name) for name in TREES]
        print(f"running {len(trees)} trees in ngspice, {SLOTS} at a time", flush=True)
        spice = simulate_trees(trees, folder, corner, netlist, header)
        result, lines = {}, []
        for tree in trees:
            found, _ = ccs_path.parse(run_sta(tree, liberty, folder / tree.name / "sta"), tree.stages)
            figures_of, errors = figures(tree, spice[tree.name], found)
            result |= figures_of
            lines += report(tree, spice[tree.name], found, errors)
    for line in lines:
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
