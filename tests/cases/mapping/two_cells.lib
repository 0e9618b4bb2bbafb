/* =============================================================================
   two_cells.lib
   Inverter and NAND test input for the mapping check
   =============================================================================
   Every table value below is made up. This file is a test input and not a
   characterised library. */

library ("two_cells") {
    technology ("cmos");
    capacitive_load_unit (1.0, "pf");

    delay_model                   : "table_lookup";
    time_unit                     : "1ns";
    voltage_unit                  : "1V";
    current_unit                  : "1mA";
    leakage_power_unit            : "1nW";
    pulling_resistance_unit       : "1kohm";
    input_threshold_pct_rise      : 50.0;
    input_threshold_pct_fall      : 50.0;
    output_threshold_pct_rise     : 50.0;
    output_threshold_pct_fall     : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library      : 1.0;
    nom_process                   : 1.0;
    nom_temperature               : 25.0;
    nom_voltage                   : 1.8;
    default_operating_conditions  : "test_corner";

    operating_conditions ("test_corner") {
        process     : 1.0;
        temperature : 25.0;
        voltage     : 1.8;
    }

    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 1.0");
        index_2 ("0.001, 0.1");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") {
            direction   : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function  : "(!A)";
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    values ("0.11, 0.52", \
                            "0.23, 0.71");
                }
                cell_fall ("delay_2x2") {
                    values ("0.09, 0.37", \
                            "0.19, 0.58");
                }
                rise_transition ("delay_2x2") {
                    values ("0.07, 0.83", \
                            "0.31, 0.94");
                }
                fall_transition ("delay_2x2") {
                    values ("0.05, 0.61", \
                            "0.27, 0.76");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.75;
        pin ("A") {
            direction   : "input";
            capacitance : 0.0024;
        }
        pin ("B") {
            direction   : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function  : "(!(A&B))";
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    values ("0.13, 0.64", \
                            "0.26, 0.82");
                }
                cell_fall ("delay_2x2") {
                    values ("0.12, 0.48", \
                            "0.24, 0.67");
                }
                rise_transition ("delay_2x2") {
                    values ("0.08, 0.97", \
                            "0.34, 1.06");
                }
                fall_transition ("delay_2x2") {
                    values ("0.06, 0.72", \
                            "0.29, 0.88");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    values ("0.14, 0.66", \
                            "0.28, 0.85");
                }
                cell_fall ("delay_2x2") {
                    values ("0.13, 0.51", \
                            "0.25, 0.70");
                }
                rise_transition ("delay_2x2") {
                    values ("0.09, 0.99", \
                            "0.36, 1.09");
                }
                fall_transition ("delay_2x2") {
                    values ("0.07, 0.75", \
                            "0.31, 0.91");
                }
            }
        }
    }
}
