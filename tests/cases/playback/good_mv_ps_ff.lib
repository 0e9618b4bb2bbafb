/*
 * Test case of tests/test_playback.py: the header of build/lib/sky130_fd_sc_hd__ss_125C_1v60.lib,
 * trimmed to one delay template and three driver waveform rows, and one minimal cell whose
 * timing group of B1 under the side state A1=1 A2=0 (when A1&!A2) holds three noise groups.
 * The same file as good.lib, with every number written in mV, ps and fF: heights in mV,
 * widths in ps, loads in fF.
 */
library ("sky130_fd_sc_hd__ss_125C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, "ff");
    default_max_transition : 1500;
    default_operating_conditions : "ss_125C_1v60";
    operating_conditions ("ss_125C_1v60") {
        voltage : 1600;
        process : 1;
        temperature : 125;
        tree_type : "balanced_tree";
    }
    nom_process : 1;
    nom_voltage : 1600;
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
    voltage_map("VPWR", 1600);
    voltage_map("VSS", 0);
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1600);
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
        index_1("10, 223.607, 5000");
        index_2("0, 0.5, 1");
        driver_waveform_name : "ramp";
        values("0, 8.333333, 16.66667", \
"0, 186.3392, 372.6783", \
"0, 4166.667, 8333.333");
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
                    index_1("20, 100, 500");
                    index_2("1, 10");
                    values("710, 720", \
"650, 660", \
"610, 620");
                }
                propagated_noise_height_low ("propagation_2_3_2") {
                    index_1("20, 100");
                    index_2("160, 400, 650");
                    index_3("1, 10");
                    values("11, 12", \
"31, 32", \
"61, 62", \
"21, 22", \
"51, 52", \
"91, 92");
                }
                propagated_noise_width_low ("propagation_2_3_2") {
                    index_1("20, 100");
                    index_2("160, 400, 650");
                    index_3("1, 10");
                    values("51, 52", \
"81, 82", \
"121, 122", \
"111, 112", \
"141, 142", \
"181, 182");
                }
            }
        }
    }
}
