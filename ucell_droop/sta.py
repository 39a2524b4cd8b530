"""Ring period and SDF in OpenSTA"""

import re
import subprocess
from pathlib import Path

from . import jobs, ring
from .config import ROOT
from .errors import RunError
from .liberty import Units

SCRIPT = ROOT / "tcl" / "ring.tcl"
_ARRIVAL = re.compile(r"^\s*([-\d.]+)\s+data arrival time", re.M)
_ARC = re.compile(r"^(\w+) ([v^]) -> (\w+) ([v^])\s*$.*?^(?:Delay|Annotated value) = ([-\d.eE+]+)", re.M | re.S)
EDGE = {"^": "rise", "v": "fall"}


def verilog(cell, stages=ring.STAGES):
    """The ring in Verilog, opened at stage 1's input: the port cut drives it, and stage 11 drives the
    port back and a copy of the cell (XL), which loads it as stage 1 would. Side inputs are tied off.

    The loop is opened here rather than cut with set_disable_timing: on a closed nand3_1 ring with
    tied side inputs, OpenSTA reported every stage's delay as zero from an internal startpoint.
    """
    pattern = ring.ring_pattern(cell)
    ties = [f".{pin}(1'b{value})" for pin, value in pattern.sides]
    wires = ", ".join(f"s{index}" for index in range(1, stages))
    lines = ["module ring (cut, back);", "  input cut;", "  output back;", f"  wire {wires};"]
    for index in range(1, stages + 1):
        source = "cut" if index == 1 else f"s{index - 1}"
        target = "back" if index == stages else f"s{index}"
        pins = [f".{cell.ring['input']}({source})", f".{cell.ring['output']}({target})"] + ties
        lines.append(f"  {cell.full_name} X{index} ({', '.join(pins)});")
    load = [f".{cell.ring['input']}(back)"] + ties
    lines.append(f"  {cell.full_name} XL ({', '.join(load)});")
    return "\n".join(lines + ["endmodule", ""])


def parse(text, stages=ring.STAGES):
    """The two arrivals around the ring and every stage's arcs from the script's report, in the library's units."""
    arrivals = {}
    for edge in ("rise", "fall"):
        part = re.search(rf"^ring path from {edge}$(.*?)(?=^ring path from|^ring stage|\Z)", text, re.M | re.S)
        found = _ARRIVAL.findall(part[1]) if part else []
        if len(found) != 1:
            raise RunError(f"OpenSTA reported {len(found)} paths from the cut's {edge}, not 1")
        arrivals[edge] = float(found[0])
    found = {}
    for part in re.finditer(r"^ring stage (\d+)$(.*?)(?=^ring stage|\Z)", text, re.M | re.S):
        arcs = {EDGE[match[2]]: float(match[5]) for match in _ARC.finditer(part[2])}
        if set(arcs) != {"rise", "fall"}:
            raise RunError(f"OpenSTA reported the arcs {sorted(arcs)} of stage {part[1]}, not rise and fall")
        found[int(part[1])] = arcs
    if sorted(found) != list(range(1, stages + 1)):
        raise RunError(f"OpenSTA reported stages {sorted(found)}, not 1 to {stages}")
    return arrivals, found


def period(cell, liberty, cut_slew_ps, folder, sdf=None, stages=ring.STAGES):
    """The ring's period in ps: the two ways around from the cut, from its rising and its falling edge.

    Also returns every stage's delays by input edge, in ps, and OpenSTA's output.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring.v").write_text(verilog(cell, stages))
    settings = {"liberty": liberty, "verilog": folder / "ring.v", "input_pin": cell.ring["input"],
                "output_pin": cell.ring["output"], "stages": stages, "sdf": sdf or "",
                "cut_rise_ns": f"{float(Units.time(cut_slew_ps['rise'])):.6f}",
                "cut_fall_ns": f"{float(Units.time(cut_slew_ps['fall'])):.6f}"}
    script = "".join(f"set {name} {{{value}}}\n" for name, value in settings.items()) + f"source {{{SCRIPT}}}\n"
    (folder / "run.tcl").write_text(script)
    done = subprocess.run([jobs.require("sta"), "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / "sta.log").write_text(text)
    if done.returncode != 0 or re.search(r"^(Warning|Error)\b", text, re.M):
        said = [line for line in text.splitlines() if line.startswith(("Warning", "Error"))][:3]
        raise RunError(f"OpenSTA on the ring of {cell.name} failed (exit {done.returncode}): {'; '.join(said)}")
    arrivals, found = parse(text, stages)
    delays = {stage: {edge: Units.PS * value for edge, value in arcs.items()} for stage, arcs in found.items()}

    return Units.PS * (arrivals["rise"] + arrivals["fall"]), delays, text


def write_sdf(cell, delays_ps, path):
    """SDF of each ring instance's delays; delays_ps is {stage: {output edge: ps}}, written in ns."""
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', '  (DESIGN "ring")', "  (DIVIDER /)", "  (TIMESCALE 1ns)"]
    for stage in sorted(delays_ps):
        rise, fall = (float(Units.time(delays_ps[stage][edge])) for edge in ("rise", "fall"))
        lines += [f'  (CELL (CELLTYPE "{cell.full_name}") (INSTANCE X{stage})',
                  f"    (DELAY (ABSOLUTE (IOPATH {cell.ring['input']} {cell.ring['output']} "
                  f"({rise:.6f}::{rise:.6f}) ({fall:.6f}::{fall:.6f})))))"]
    text = "\n".join(lines + [")", ""])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return Path(path)
