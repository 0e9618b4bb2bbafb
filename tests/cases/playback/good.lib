/*
 * Test case of tests/test_playback.py: the header of build/lib/sky130_fd_sc_hd__ss_125C_1v60.lib,
 * trimmed to one delay template and three driver waveform rows, and one minimal cell whose
 * timing group of B1 under the side state A1=1 A2=0 (when A1&!A2) holds three noise groups.
 * Heights in V, widths in ns, loads in pF.
 */
library ("sky130_fd_sc_hd__ss_125C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, "pf");
    default_max_transition : 1.5;
    default_operating_conditions : "ss_125C_1v60";
    operating_conditions ("ss_125C_1v60") {
        voltage : 1.6;
        process : 1;
        temperature : 125;
        tree_type : "balanced_tree";
    }
    nom_process : 1;
    nom_voltage : 1.6;
    nom_temperature : 125;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    voltage_map("VPWR", 1.6);
    voltage_map("VSS", 0);
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.6);
    lu_table_template ("del_1_11_10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    noise_lut_template ("noise_3_2") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    propagation_lut_template ("propagation_2_3_2") {
        variable_1 : "input_noise_width";
        variable_2 : "input_noise_height";
        variable_3 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
        index_3("1, 2");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.01, 0.223607, 5");
        index_2("0, 0.5, 1");
        driver_waveform_name : "ramp";
        values("0, 0.008333333, 0.01666667", \
"0, 0.1863392, 0.3726783", \
"0, 4.166667, 8.333333");
    }

    cell ("sky130_fd_sc_hd__o21ai_2") {
        area : 10.0096;
        pin ("A1") {
            capacitance : 0.003897422;
            direction : "input";
        }
        pin ("A2") {
            capacitance : 0.003952301;
            direction : "input";
        }
        pin ("B1") {
            capacitance : 0.004056898;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!((A1|A2)&B1))";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "B1";
                when : "A1&!A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                noise_immunity_low ("noise_3_2") {
                    index_1("0.02, 0.1, 0.5");
                    index_2("0.001, 0.01");
                    values("0.71, 0.72", \
"0.65, 0.66", \
"0.61, 0.62");
                }
                propagated_noise_height_low ("propagation_2_3_2") {
                    index_1("0.02, 0.1");
                    index_2("0.16, 0.4, 0.65");
                    index_3("0.001, 0.01");
                    values("0.011, 0.012", \
"0.031, 0.032", \
"0.061, 0.062", \
"0.021, 0.022", \
"0.051, 0.052", \
"0.091, 0.092");
                }
                propagated_noise_width_low ("propagation_2_3_2") {
                    index_1("0.02, 0.1");
                    index_2("0.16, 0.4, 0.65");
                    index_3("0.001, 0.01");
                    values("0.051, 0.052", \
"0.081, 0.082", \
"0.121, 0.122", \
"0.111, 0.112", \
"0.141, 0.142", \
"0.181, 0.182");
                }
            }
        }
    }
}
