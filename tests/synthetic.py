"""Synthetic raw files"""

import numpy as np

VDD = 1.8


def raw_bytes(names, rows, points=None, plot="Transient Analysis"):
    """A binary raw file as ngspice writes it."""
    header = ["Title: * test", "Date: now", f"Plotname: {plot}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").reshape(len(rows), len(names)).tobytes()
    return ("\n".join(header) + "\nBinary:\n").encode() + body


def ramp(time, start, duration, rising, vdd=VDD):
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return vdd * (share if rising else 1.0 - share)


def inverter_transient(run, delay_ps=60.0, out_slew_ps=60.0, leak=1e-9):
    """Vectors of an inverting pattern transient with the timing and supply of a simulate.Run."""
    stop, t1, t2, ramp_time = run.stop_ps * 1e-12, run.t1_ps * 1e-12, run.t2_ps * 1e-12, run.ramp_ps * 1e-12
    vdd = run.vdd
    time = np.linspace(0, stop, 40001)
    vin = ramp(time, t1, ramp_time, True, vdd) - vdd + ramp(time, t2, ramp_time, False, vdd)
    duration = out_slew_ps * 1e-12 / 0.6
    mid1, mid2 = t1 + ramp_time / 2 + delay_ps * 1e-12, t2 + ramp_time / 2 + delay_ps * 1e-12
    out = ramp(time, mid1 - duration / 2, duration, False, vdd) + ramp(time, mid2 - duration / 2, duration, True, vdd)
    charge = run.load_ff * 1e-15 * vdd
    vgnd = leak + np.where((time >= mid1 - duration / 2) & (time < mid1 + duration / 2), charge / duration, 0.0)
    vpwr = leak + np.where((time >= mid2 - duration / 2) & (time < mid2 + duration / 2), charge / duration, 0.0)
    return {"time": time, "v(in)": vin, "v(out_y)": out, "i(vpwr)": -vpwr, "i(vgnd)": vgnd,
            "i(vin)": np.zeros_like(time), "i(vload_y)": np.zeros_like(time)}


def write_transient(path, vectors):
    names = list(vectors)
    rows = np.column_stack([vectors[name] for name in names])
    path.write_bytes(raw_bytes(names, rows))


def write_leakage(path, currents):
    names = ["frequency"] + [f"i(vpwr{index})" for index in range(len(currents))]
    path.write_bytes(raw_bytes(names, [tuple([0.0] + [-current for current in currents])], plot="Operating Point"))
