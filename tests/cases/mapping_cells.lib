/* -----------------------------------------------------------------------------------------
 * mapping_cells.lib - four made-up cells for the mapping check
 * -------------------------------------------------------------------------------------- */
library ("irna_mapping_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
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
    default_operating_conditions : "tt";
    operating_conditions ("tt") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.5");
        index_2 ("0.001, 0.05");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values ("0.030, 0.290", "0.080, 0.350");
                }
                cell_fall ("delay_2x2") {
                    values ("0.020, 0.150", "0.060, 0.210");
                }
                rise_transition ("delay_2x2") {
                    values ("0.025, 0.500", "0.110, 0.540");
                }
                fall_transition ("delay_2x2") {
                    values ("0.015, 0.240", "0.080, 0.270");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0021;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values ("0.090, 0.330", "0.140, 0.390");
                }
                cell_fall ("delay_2x2") {
                    values ("0.110, 0.260", "0.170, 0.330");
                }
                rise_transition ("delay_2x2") {
                    values ("0.030, 0.470", "0.050, 0.480");
                }
                fall_transition ("delay_2x2") {
                    values ("0.025, 0.230", "0.045, 0.240");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values ("0.035, 0.300", "0.090, 0.360");
                }
                cell_fall ("delay_2x2") {
                    values ("0.030, 0.190", "0.075, 0.250");
                }
                rise_transition ("delay_2x2") {
                    values ("0.030, 0.510", "0.115, 0.550");
                }
                fall_transition ("delay_2x2") {
                    values ("0.025, 0.300", "0.090, 0.330");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values ("0.038, 0.310", "0.095, 0.370");
                }
                cell_fall ("delay_2x2") {
                    values ("0.034, 0.200", "0.082, 0.260");
                }
                rise_transition ("delay_2x2") {
                    values ("0.032, 0.520", "0.118, 0.560");
                }
                fall_transition ("delay_2x2") {
                    values ("0.027, 0.310", "0.094, 0.340");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "!(A|B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values ("0.060, 0.560", "0.130, 0.640");
                }
                cell_fall ("delay_2x2") {
                    values ("0.025, 0.140", "0.065, 0.200");
                }
                rise_transition ("delay_2x2") {
                    values ("0.055, 1.000", "0.140, 1.020");
                }
                fall_transition ("delay_2x2") {
                    values ("0.018, 0.210", "0.075, 0.240");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values ("0.052, 0.540", "0.120, 0.620");
                }
                cell_fall ("delay_2x2") {
                    values ("0.022, 0.130", "0.060, 0.190");
                }
                rise_transition ("delay_2x2") {
                    values ("0.050, 0.980", "0.135, 1.000");
                }
                fall_transition ("delay_2x2") {
                    values ("0.016, 0.200", "0.070, 0.230");
                }
            }
        }
    }
}
