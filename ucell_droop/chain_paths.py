"""Chains of small gates falling into clkinv_8, timed by OpenSTA against ngspice"""

from pathlib import Path

from . import ccs_path, config, jobs, kit, ngspice, store
from .errors import RunError

# Each chain is five pairs of its gate and clkinv_8, and the last clkinv_8 drives a nand2_1, so that a
# small gate falls into clkinv_8 at every pair on one launch edge and rises into it on the other.
GATES = ("nand3_1", "nand2_1")
RECEIVER = "clkinv_8"
PAIRS = 5
LAST = "nand2_1"
BENCH_CELL = "clkinv_8"

# a wired chain has one wire on every net, a bare chain none
VARIANTS = ("bare", "wired")
WIRE_OHM = 20.0
WIRE_FF = 2.0
CALCULATORS = ccs_path.CALCULATORS
NAMES = ccs_path.NAMES
EDGES = ("rise", "fall")
SLOTS = 2

# The step is a fiftieth of the port's 50 ps slew, the fastest edge of a chain. The wired chain's 0.2 ps moved
# the nand3_1 chain's arrivals by at most 0.6 ps in 1400 ps and took four times as long.
STEP_PS = 1.0


def stage_names(gate):
    return (gate, RECEIVER) * PAIRS + (LAST,)


def cells_of(cells):
    """Every cell kind that a chain uses."""
    return [cells[name] for name in dict.fromkeys(name for gate in GATES for name in stage_names(gate))]


def chain(cells, gate, variant):
    """A chain's cells and its nets, each net from its driver to its one receiver; the last drives the
    output port, which carries ccs_path.END_LOAD_FF."""
    stages = [cells[name] for name in stage_names(gate)]
    wire = (0.0, WIRE_OHM / ccs_path.SEGMENTS, WIRE_FF * 1e-15) if variant == "wired" else (0.0, 0.0, 0.0)
    return stages, ccs_path.chain_nets(stages, [wire] * (len(stages) + 1))


def end_pin(stages):
    """The judged end of a chain: the input of the nand2_1 that the last clkinv_8 drives."""
    return f"X{len(stages)}/{stages[-1].ring['input']}"


def figures(gate, variant, stages, spice, found, timed):
    """A chain's error against ngspice at its end, for each calculator and launch edge, in per cent; on a
    wired chain, a stage that the CCS calculator did not time from its vectors fails the bench."""
    if variant == "wired":
        ccs_path.check_chain_vectors(found, timed, stages)
    errors = ccs_path.end_errors(spice, found, end_pin(stages))
    result = {f"{gate}_{variant}_{NAMES[calculator]}_error_pct": max(abs(errors[(calculator, edge)]) for edge in EDGES)
              for calculator in CALCULATORS}
    return result, errors


def report(gate, variant, stages, spice, found, errors):
    """The arrival at every pin in ngspice and in OpenSTA with each calculator, in ps, and the signed errors."""
    return ccs_path.arrival_report(f"{gate} chain, {variant}", spice, found, errors)


def simulate_chains(work, header, corner):
    """Each chain in ngspice, SLOTS decks at a time: {(gate, variant): arrivals by input edge}."""

    def launch(job, slot):
        place = job[3]
        place.mkdir(parents=True, exist_ok=True)
        (place / "path.raw").unlink(missing_ok=True)
        stages, nets = job[2]
        return ngspice.start(ccs_path.deck(stages, nets, corner, job[4], header, "path.raw", STEP_PS), place)

    def collect(job, slot, code):
        ngspice.finish(job[3], "deck", code)

    jobs.run_all(work, SLOTS, launch, collect)
    return {(gate, variant): ccs_path.spice_arrivals(place / "path.raw", *found, corner.vdd)
            for gate, variant, found, place, _ in work}


def main(arguments, data, cells, corner):
    """The chain_paths bench: each chain, bare and wired, in ngspice and in OpenSTA with both calculators."""
    folder, header, netlist = store.bench_inputs(config.BUILD / "chain_paths")
    liberty = store.library_path(corner.name)
    if not liberty.is_file():
        raise RunError(f"no library at {liberty}: run 'ucell-droop models'")

    # signoff names the netlist of the bench's own cell; the others come from `signoff extract`
    netlists = {cell.name: kit.netlist_path(cell) for cell in cells_of(cells)}
    if netlist:
        netlists[BENCH_CELL] = Path(netlist)
    for cell in cells_of(cells):
        kit.netlist_ports(netlists[cell.name], cell)
    header = f".include {header}" if header else kit.model_header(corner, cells[BENCH_CELL].kit)

    with store.lock(folder):
        work = [(gate, variant, chain(cells, gate, variant), folder / f"{gate}_{variant}", netlists)
                for gate in GATES for variant in VARIANTS]
        print(f"running {len(work)} chains in ngspice, {SLOTS} at a time", flush=True)
        spice = simulate_chains(work, header, corner)
        result, lines = {}, []
        for gate, variant, (stages, nets), place, _ in work:
            found, timed = ccs_path.parse(ccs_path.run_sta(stages, nets, liberty, place / "sta"), stages)
            figures_of, errors = figures(gate, variant, stages, spice[(gate, variant)], found, timed)
            result |= figures_of
            lines += report(gate, variant, stages, spice[(gate, variant)], found, errors)
    for line in lines:
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
