"""Transient and DC benches of a one-input cell (inverter, buffer, Schmitt buffer).

An input ramp rises, holds, then falls; delays are 50 %-50 %, output transitions 20 %-80 %
(as in the Liberty header), energies from the supply over each half of the run.
"""
from char import spice
from char.spice import VDD


def instance(netlist, cell, nodes):
    """X line for `cell`, ports in the netlist's own order mapped through `nodes`."""
    order = spice.ports(netlist, cell)
    missing = [p for p in order if p not in nodes]
    absent = [p for p in nodes if p not in order]
    if missing or absent:
        raise ValueError(f"{cell}: the netlist's ports are {', '.join(order) or 'none'}; "
                         f"the bench needs {', '.join(sorted(nodes))}")
    return f"Xdut {' '.join(nodes[p] for p in order)} {cell}\n"


def arc(netlist, cell, slew, load, run_dir, name, inverting=True, pin_in="A", pin_out="Y",
        corner=spice.CORNER, temp=spice.TEMP):
    """One input rise and fall at 20-80 % slew `slew` (ns) into `load` (pF).
    Returns ns / pF / pJ figures keyed by the output edge:
      cell_rise, cell_fall, rise_transition, fall_transition (ns),
      energy_rise, energy_fall (pJ from VDD while the output rises / falls),
      cin_rise, cin_fall (pF: input charge / VDD)."""
    ramp = slew / 0.6                                 # 0-100 % ramp time
    half = 2.0 + 4 * ramp + 60.0 * load               # ns; room for the output to settle
    t1, t2 = 1.0, 1.0 + half
    stop = t1 + 2 * half
    lo, mid, hi = 0.2 * VDD, 0.5 * VDD, 0.8 * VDD
    out_first = "fall" if inverting else "rise"       # output edge after the input rises
    out_second = "rise" if inverting else "fall"
    deck = f"* {name}: {cell} slew {slew} ns load {load} pF\n" + spice.header(corner, temp)
    deck += netlist + "\n"
    deck += f"Vdd vdd 0 {VDD}\nVss vss 0 0\n"
    n = lambda t: f"{t * 1e-9:.6e}"                   # ns -> s, no scale suffixes
    deck += f"Vin in 0 PWL(0 0 {n(t1)} 0 {n(t1 + ramp)} {VDD} {n(t2)} {VDD} {n(t2 + ramp)} 0)\n"
    deck += instance(netlist, cell, {pin_in: "in", pin_out: "out", "VDD": "vdd", "VSS": "vss"})
    deck += f"Cl out 0 {load}p\n"
    deck += f"""
.control
set num_threads=1
tran {n(min(ramp / 200, 0.002))} {n(stop)} 0 {n(min(ramp / 50, 0.01))}
meas tran t_in1 when v(in)={mid} rise=1
meas tran t_in2 when v(in)={mid} fall=1
meas tran t_o1 when v(out)={mid} {out_first}=1
meas tran t_o2 when v(out)={mid} {out_second}=1
meas tran a1 when v(out)={lo if inverting else hi} {out_first}=1
meas tran b1 when v(out)={hi if inverting else lo} {out_first}=1
meas tran a2 when v(out)={hi if inverting else lo} {out_second}=1
meas tran b2 when v(out)={lo if inverting else hi} {out_second}=1
meas tran q_vdd1 integ i(vdd) from=0 to={n(t2)}
meas tran q_vdd2 integ i(vdd) from={n(t2)} to={n(stop)}
meas tran q_in1 integ i(vin) from=0 to={n(t2)}
meas tran q_in2 integ i(vin) from={n(t2)} to={n(stop)}
.endc
.end
"""
    m = spice.run(deck, run_dir, name)
    need = ["t_in1", "t_in2", "t_o1", "t_o2", "a1", "b1", "a2", "b2", "q_vdd1", "q_vdd2", "q_in1", "q_in2"]
    lost = [k for k in need if k not in m]
    if lost:
        raise RuntimeError(f"{name}: the output did not switch ({', '.join(lost)} not measured; "
                           f"see {run_dir}/{name}.log)")
    e1, e2 = -m["q_vdd1"] * VDD * 1e12, -m["q_vdd2"] * VDD * 1e12     # pJ
    first = {"delay": (m["t_o1"] - m["t_in1"]) * 1e9, "transition": abs(m["b1"] - m["a1"]) * 1e9,
             "energy": e1, "cin": abs(m["q_in1"]) / VDD * 1e12}
    second = {"delay": (m["t_o2"] - m["t_in2"]) * 1e9, "transition": abs(m["b2"] - m["a2"]) * 1e9,
              "energy": e2, "cin": abs(m["q_in2"]) / VDD * 1e12}
    rise, fall = (second, first) if inverting else (first, second)
    return {"cell_rise": rise["delay"], "cell_fall": fall["delay"],
            "rise_transition": rise["transition"], "fall_transition": fall["transition"],
            "energy_rise": rise["energy"], "energy_fall": fall["energy"],
            "cin_rise": first["cin"], "cin_fall": second["cin"]}


def leakage(netlist, cell, run_dir, name, pin_in="A", pin_out="Y",
            corner=spice.CORNER, temp=spice.TEMP):
    """Static power (pW) from VDD with the input low and high."""
    out = {}
    for level, v in (("low", 0.0), ("high", VDD)):
        deck = f"* {name} leakage, input {level}\n" + spice.header(corner, temp) + netlist + "\n"
        deck += f"Vdd vdd 0 {VDD}\nVss vss 0 0\nVin in 0 {v}\n"
        deck += instance(netlist, cell, {pin_in: "in", pin_out: "out", "VDD": "vdd", "VSS": "vss"})
        deck += ".control\nset num_threads=1\nop\nlet p=-i(vdd)*" + str(VDD) + "\nprint p\n.endc\n.end\n"
        m = spice.run(deck, run_dir, f"{name}_{level}")
        if "p" not in m:
            raise RuntimeError(f"{name}: no operating point (see {run_dir}/{name}_{level}.log)")
        out[level] = m["p"] * 1e12
    return out
