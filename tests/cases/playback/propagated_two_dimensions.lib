propagated_noise_height_low ("noise_3_2") {
    index_1("0.02, 0.1, 0.5");
    index_2("0.001, 0.01");
    values("0.011, 0.012", \
"0.021, 0.022", \
"0.031, 0.032");
}
