/* -----------------------------------------------------------------------------------------
 * greatest_load.lib - made-up cells with unequal last loads
 * -------------------------------------------------------------------------------------- */
library ("irna_greatest_load_case") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.5");
        index_2 ("0.001, 0.05");
    }

    /* Greatest last load in the first table read */
    cell ("greatest_first") {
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
                    index_1 ("0.02, 0.5");
                    index_2 ("0.001, 0.2");
                    values ("0.035, 0.300", "0.090, 0.360");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.5");
                    index_2 ("0.001, 0.06");
                    values ("0.030, 0.190", "0.075, 0.250");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 0.5");
                    index_2 ("0.001, 0.08");
                    values ("0.038, 0.310", "0.095, 0.370");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.034, 0.200", "0.082, 0.260");
                }
            }
        }
    }

    /* Greatest last load in the last table read */
    cell ("greatest_last") {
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
                    index_1 ("0.02, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.035, 0.300", "0.090, 0.360");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.5");
                    index_2 ("0.001, 0.06");
                    values ("0.030, 0.190", "0.075, 0.250");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 0.5");
                    index_2 ("0.001, 0.08");
                    values ("0.038, 0.310", "0.095, 0.370");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.5");
                    index_2 ("0.001, 0.2");
                    values ("0.034, 0.200", "0.082, 0.260");
                }
            }
        }
    }

    /* Transition tables only, whose loads are not delay loads */
    cell ("no_delay") {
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
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 0.5");
                    index_2 ("0.001, 0.3");
                    values ("0.025, 0.500", "0.110, 0.540");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.02, 0.5");
                    index_2 ("0.001, 0.3");
                    values ("0.015, 0.240", "0.080, 0.270");
                }
            }
        }
    }
}
