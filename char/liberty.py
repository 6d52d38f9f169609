"""Liberty (NLDM) from our own ngspice runs: delay and transition tables over input slew x
output load, input pin capacitance, leakage per input state, internal energy.

    python -m char.liberty OUT.lib RUN_DIR [JOBS]
"""
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from char import bench, spice
from tech import cells, template as T

LIB_NAME = "frost_hv_tt_3p3V_27C"
SLEWS = (0.05, 0.2, 0.5, 1.0, 2.0)           # ns, 20-80 %
LOADS = (0.001, 0.005, 0.02, 0.05, 0.1)      # pF
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _point(args):
    netlist, name, slew, load, run_dir, key, inverting = args
    return bench.arc(netlist, name, slew, load, run_dir, key, inverting=inverting)


def characterize(name, run_dir, jobs=1):
    """All figures of one single-input cell; each ngspice run in its own sub-folder."""
    mod = cells.load(name)
    netlist = spice.cdl_to_spice(cells.cdl(name).read_text())
    inverting = mod.FUNCTION["Y"].startswith("!")
    run_dir = Path(run_dir)
    points = [(netlist, name, s, c, run_dir / f"s{i}c{j}", f"s{i}c{j}", inverting)
              for i, s in enumerate(SLEWS) for j, c in enumerate(LOADS)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        res = list(pool.map(_point, points))
    grid = {(p[2], p[3]): r for p, r in zip(points, res)}
    leak = bench.leakage(netlist, name, run_dir / "leak", "leak")
    mid = grid[(SLEWS[1], LOADS[1])]
    return {"name": name, "module": mod, "grid": grid, "leakage": leak, "inverting": inverting,
            "cin_rise": mid["cin_rise"], "cin_fall": mid["cin_fall"],
            "area": mod.WIDTH * T.ROW_H / 1e6}


def _table(kind, template, rows):
    body = ", \\\n".join('"' + ", ".join(f"{v:.5f}" for v in row) + '"' for row in rows)
    return f"        {kind} ({template}) {{\n          values ( \\\n{body} \\\n          );\n        }}\n"


def cell_text(ch):
    m, g, v = ch["module"], ch["grid"], spice.VDD
    leak = ch["leakage"]
    out = [f"  cell ({ch['name']}) {{\n",
           f"    area : {ch['area']:.4f};\n",
           f"    cell_leakage_power : {(leak['low'] + leak['high']) / 2:.5f};\n",
           f"    leakage_power () {{\n      when : \"!A\";\n      value : {leak['low']:.5f};\n    }}\n",
           f"    leakage_power () {{\n      when : \"A\";\n      value : {leak['high']:.5f};\n    }}\n",
           "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : VDD;\n    }\n",
           "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : VSS;\n    }\n"]
    cin = (ch["cin_rise"] + ch["cin_fall"]) / 2
    out.append(f"    pin (A) {{\n      direction : input;\n      related_power_pin : VDD;\n"
               f"      related_ground_pin : VSS;\n      capacitance : {cin:.5f};\n"
               f"      rise_capacitance : {ch['cin_rise']:.5f};\n"
               f"      fall_capacitance : {ch['cin_fall']:.5f};\n    }}\n")
    out.append(f"    pin (Y) {{\n      direction : output;\n      function : \"{m.FUNCTION['Y']}\";\n"
               f"      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
               f"      max_capacitance : {LOADS[-1]};\n")
    sense = "negative_unate" if ch["inverting"] else "positive_unate"
    out.append(f"      timing () {{\n        related_pin : \"A\";\n        timing_sense : {sense};\n"
               f"        timing_type : combinational;\n")
    for kind in TABLES:
        out.append(_table(kind, "delay_5x5", [[g[(s, c)][kind] for c in LOADS] for s in SLEWS]))
    out.append("      }\n")
    # Internal energy: supply energy less what charging the load takes (C*V^2 per rise).
    rise = [[g[(s, c)]["energy_rise"] - c * v * v for c in LOADS] for s in SLEWS]
    fall = [[g[(s, c)]["energy_fall"] for c in LOADS] for s in SLEWS]
    out.append("      internal_power () {\n        related_pin : \"A\";\n")
    out.append(_table("rise_power", "energy_5x5", rise))
    out.append(_table("fall_power", "energy_5x5", fall))
    out.append("      }\n    }\n  }\n")
    return "".join(out)


def header():
    idx1 = ", ".join(str(s) for s in SLEWS)
    idx2 = ", ".join(str(c) for c in LOADS)
    tpl = (f"    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
           f"    index_1 (\"{idx1}\");\n    index_2 (\"{idx2}\");\n")
    return f"""/* frost-trip 3.3 V thick-oxide cells, IHP SG13G2 sg13_hv_nmos/pmos.
   Characterized by char/liberty.py with ngspice, cornerMOShv.lib {spice.CORNER}, {spice.VDD} V, {spice.TEMP} C. */
library ({LIB_NAME}) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : {spice.TEMP};
  nom_voltage : {spice.VDD};
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : {SLEWS[-1]};
  default_fanout_load : 1;
  default_input_pin_cap : 0.005;
  default_output_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_inout_pin_cap : 0.005;
  voltage_map (VDD, {spice.VDD});
  voltage_map (VSS, 0);
  operating_conditions (tt_3p3V_27C) {{
    process : 1;
    temperature : {spice.TEMP};
    voltage : {spice.VDD};
  }}
  default_operating_conditions : tt_3p3V_27C;
  lu_table_template (delay_5x5) {{
{tpl}  }}
  power_lut_template (energy_5x5) {{
{tpl}  }}
"""


def write(out, run_dir, jobs=1, names=None):
    text = header()
    for name in names or cells.CELLS:
        text += cell_text(characterize(name, Path(run_dir) / name, jobs))
    text += "}\n"
    Path(out).write_text(text)
    return out


if __name__ == "__main__":
    write(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1)
