timing () {
    related_pin : "B1";
    when : "A1&!A2";
    when : "A1&A2";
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
