noise_immunity_low ("noise_3_2") {
    index_1("0.02, 0.1, 0.5");
    index_2("0.001, 0.01");
    values("0.71, 0.72", \
"0.65", \
"0.61, 0.62");
}
