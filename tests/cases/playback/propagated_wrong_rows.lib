propagated_noise_height_low ("propagation_2_3_2") {
    index_1("0.02, 0.1");
    index_2("0.16, 0.4, 0.65");
    index_3("0.001, 0.01");
    values("0.011, 0.012", \
"0.031, 0.032", \
"0.061, 0.062", \
"0.021, 0.022", \
"0.051, 0.052");
}
