/* frost-trip 3.3 V thick-oxide cells, IHP SG13G2 sg13_hv_nmos/pmos.
   Characterized by char/liberty.py with ngspice, cornerMOShv.lib mos_tt, 3.3 V, 27.0 C. */
library (frost_hv_tt_3p3V_27C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 27.0;
  nom_voltage : 3.3;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.0;
  default_fanout_load : 1;
  default_input_pin_cap : 0.005;
  default_output_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_inout_pin_cap : 0.005;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (tt_3p3V_27C) {
    process : 1;
    temperature : 27.0;
    voltage : 3.3;
  }
  default_operating_conditions : tt_3p3V_27C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1.0, 2.0");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1.0, 2.0");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  cell (hv_inv_x1) {
    area : 7.2576;
    cell_leakage_power : 1.01118;
    leakage_power () {
      when : "!A";
      value : 0.37137;
    }
    leakage_power () {
      when : "A";
      value : 1.65099;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00573;
      rise_capacitance : 0.00573;
      fall_capacitance : 0.00573;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
"0.03203, 0.05048, 0.11008, 0.22723, 0.42135", \
"0.05388, 0.08516, 0.16047, 0.27610, 0.46937", \
"0.08297, 0.12891, 0.23466, 0.37904, 0.57140", \
"0.11980, 0.18182, 0.32314, 0.50921, 0.74335", \
"0.17962, 0.26325, 0.45449, 0.70156, 1.00299" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
"0.02292, 0.03971, 0.12082, 0.28704, 0.56409", \
"0.04467, 0.06933, 0.13729, 0.28819, 0.56411", \
"0.07721, 0.11245, 0.19800, 0.33170, 0.57569", \
"0.12046, 0.16968, 0.27943, 0.43531, 0.65536", \
"0.19343, 0.26301, 0.41435, 0.60704, 0.86186" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
"0.03073, 0.04939, 0.10984, 0.22820, 0.42424", \
"0.04018, 0.07212, 0.14956, 0.26683, 0.46186", \
"0.04472, 0.09068, 0.19943, 0.34856, 0.54420", \
"0.04136, 0.10249, 0.24573, 0.43798, 0.68015", \
"0.02143, 0.10286, 0.29369, 0.54615, 0.85793" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
"0.01902, 0.03538, 0.11162, 0.26744, 0.52715", \
"0.04185, 0.06663, 0.13017, 0.26937, 0.52717", \
"0.07618, 0.11289, 0.19642, 0.32018, 0.54307", \
"0.12281, 0.17443, 0.28509, 0.43420, 0.63683", \
"0.20228, 0.27577, 0.43032, 0.62203, 0.86449" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
"0.04788, 0.04844, 0.05056, 0.05193, 0.05258", \
"0.06525, 0.06178, 0.05709, 0.05492, 0.05410", \
"0.10420, 0.09780, 0.08525, 0.07459, 0.06731", \
"0.17090, 0.16232, 0.14239, 0.12154, 0.10379", \
"0.30578, 0.29497, 0.26726, 0.23298, 0.19925" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
"-0.02023, -0.01914, -0.01665, -0.01522, -0.01456", \
"-0.00357, -0.00656, -0.01045, -0.01216, -0.01287", \
"0.03526, 0.02952, 0.01763, 0.00750, 0.00060", \
"0.10201, 0.09426, 0.07552, 0.05498, 0.03754", \
"0.23700, 0.22728, 0.20158, 0.16842, 0.13466" \
          );
        }
      }
    }
  }
}
