/* paths_case.lib - two made-up cells for the whole-path check tests */
library ("irna_paths_case") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions ("tt") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt";
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }

  cell ("case_nand2") {
    area : 3.75;
    pin ("A") {
      direction : "input";
      capacitance : 0.0020;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00225;
      rise_capacitance : 0.0023;
      fall_capacitance : 0.0022;
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3x3") {
          values ("0.020, 0.050, 0.300", "0.035, 0.068, 0.320", "0.110, 0.150, 0.420");
        }
        cell_fall ("delay_3x3") {
          values ("0.012, 0.028, 0.160", "0.024, 0.041, 0.178", "0.080, 0.104, 0.250");
        }
        rise_transition ("delay_3x3") {
          values ("0.015, 0.060, 0.520", "0.030, 0.075, 0.530", "0.120, 0.160, 0.580");
        }
        fall_transition ("delay_3x3") {
          values ("0.010, 0.035, 0.280", "0.025, 0.048, 0.290", "0.095, 0.120, 0.340");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3x3") {
          values ("0.022, 0.055, 0.330", "0.038, 0.075, 0.352", "0.121, 0.165, 0.462");
        }
        cell_fall ("delay_3x3") {
          values ("0.013, 0.031, 0.176", "0.026, 0.045, 0.196", "0.088, 0.114, 0.275");
        }
        rise_transition ("delay_3x3") {
          values ("0.016, 0.066, 0.572", "0.033, 0.083, 0.583", "0.132, 0.176, 0.638");
        }
        fall_transition ("delay_3x3") {
          values ("0.011, 0.039, 0.308", "0.028, 0.053, 0.319", "0.105, 0.132, 0.374");
        }
      }
    }
  }

  cell ("case_xnor2") {
    area : 8.76;
    pin ("A") {
      direction : "input";
      capacitance : 0.0044;
      rise_capacitance : 0.0045;
      fall_capacitance : 0.0043;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00455;
      rise_capacitance : 0.0047;
      fall_capacitance : 0.0044;
    }
    pin ("Y") {
      direction : "output";
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_3x3") {
          values ("0.030, 0.075, 0.450", "0.053, 0.102, 0.480", "0.165, 0.225, 0.630");
        }
        cell_fall ("delay_3x3") {
          values ("0.018, 0.042, 0.240", "0.036, 0.062, 0.267", "0.120, 0.156, 0.375");
        }
        rise_transition ("delay_3x3") {
          values ("0.023, 0.090, 0.780", "0.045, 0.113, 0.795", "0.180, 0.240, 0.870");
        }
        fall_transition ("delay_3x3") {
          values ("0.015, 0.053, 0.420", "0.038, 0.072, 0.435", "0.143, 0.180, 0.510");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_3x3") {
          values ("0.033, 0.083, 0.495", "0.058, 0.112, 0.528", "0.182, 0.248, 0.693");
        }
        cell_fall ("delay_3x3") {
          values ("0.020, 0.046, 0.264", "0.040, 0.068, 0.294", "0.132, 0.172, 0.413");
        }
        rise_transition ("delay_3x3") {
          values ("0.025, 0.099, 0.858", "0.050, 0.124, 0.875", "0.198, 0.264, 0.957");
        }
        fall_transition ("delay_3x3") {
          values ("0.017, 0.058, 0.462", "0.042, 0.079, 0.479", "0.157, 0.198, 0.561");
        }
      }
    }
  }
}
