# Second review probes

This report gives the ngspice probes run for the four cases of the second review of the plan. Each case names a part that is not built yet, so the probes are small decks of their own and no product code is involved. Case 2 concerns configurations and was answered by reading them.

## 1 Probes

### 1.1 Decks and driver

The decks and the driver are kept in `tests/cases/review/`. The driver fills each deck's `{models}` field from `$PDK_ROOT`, writes the cell's subcircuit into the run folder through `robustmargin.netlist`, and runs ngspice in batch in a temporary folder whose `.spiceinit` sets `num_threads=1`, `ngbehavior=hsa` and `ng_nomodcheck`. At most two ngspice processes run at a time. A run counts only when ngspice exits 0, its log holds no error line, every analysis reports the deck's temperature, and every expected rawfile is read whole by `robustmargin.rawfile`. Crossings are found with `robustmargin.measure`.

The files used are listed below.

| file | content |
|---|---|
| `idvg.sp` | Id-Vg sweeps of nfet_01v8 (W 0.65 um) and pfet_01v8_hvt (W 1.0 um), both at L 0.15 um |
| `o21ai_2_glitch.sp` | o21ai_2 with A1 at 1.6 V, A2 at 0 V and a triangular glitch on B1 |
| `ebufn_2_glitch.sp` | ebufn_2 with A at 1.6 V, a triangular glitch on TE_B and a releasable pull on Z |
| `probes.py` | the driver, which runs every case and prints the figures below |

### 1.2 Common settings

Every deck uses the combined models at section ss, a supply of 1.60 V and a `.temp` line. The settings shared by the glitch decks are given below.

| setting | value |
|---|---|
| models | `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss` |
| options | `klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`, as in the project's decks |
| glitch | symmetric triangle from the resting rail, starting at 1.0 ns, base twice the width |
| maximum time step | a twentieth of the width |
| stop time, o21ai_2 | end of the triangle plus 1 ns plus 20 ns for each pF of load |
| stop time, ebufn_2 | end of the triangle plus 5 ns |
| failure | the output crosses 0.80 V, half of vdd, at any time of the run |
| search | height 0 must pass, then the limit of 1.60 V, then bisection to a bracket narrower than 1 mV |
| entry | upper end of the final bracket, or "does not fail at vdd" |

A passing o21ai_2 point must also show the output back by at least half of its excursion at the stop time, otherwise the driver stops with an error. No point failed that check.

### 1.3 Run

The figures in this report come from one run of the driver, started on 2026-12-19 at 21:39 UTC (`date -u`) with ngspice-45 from the repository's root. The run took 3 min 8 s of wall time. The command line is given below.

```sh
python3 tests/cases/review/probes.py
```

## 2 Case 1, attribution against the hot-corner change

### 2.1 Simulation

Threshold voltages were extracted from Id-Vg sweeps at |Vds| = 0.1 V, with |Vgs| swept from 0 to 1.6 V in 10 mV steps at 100 C and 125 C. The transconductance is the central difference of the drain current, and |Vth| is the |Vgs| intercept of the tangent at its maximum. The customary Vds/2 correction is not subtracted, which moves both temperatures by the same 50 mV.

noise_immunity_low of o21ai_2 was searched on pin B1 with A1 = 1 and A2 = 0, the output resting high. The glitch rises from 0 V with a width of 1.0 ns into 4.15 fF at ss, 1.60 V, 100 C and 125 C. The bisection was taken to 0.25 mV, the resolution of the plan's attribution searches. Because the difference between the corners is near 1 mV, the search was run again with `reltol=1e-5` and a maximum step of a two-hundredth of the width.

### 2.2 Figures

The extracted threshold voltages are given below.

| device | \|Vth\| at 100 C (V) | \|Vth\| at 125 C (V) | change (mV) |
|---|---|---|---|
| nfet_01v8, W 0.65 um | 0.7558 | 0.7397 | -16.1 |
| pfet_01v8_hvt, W 1.0 um | 0.8338 | 0.7890 | -44.8 |

The final brackets of the immunity search are given below. The change is taken between the upper ends.

| options | 100 C (V) | 125 C (V) | change, 125 C less 100 C (mV) |
|---|---|---|---|
| project options, step of width/20 | 0.93691 to 0.93711 | 0.93809 to 0.93828 | +1.17 |
| reltol 1e-5, step of width/200 | 0.93730 to 0.93750 | 0.93828 to 0.93848 | +0.98 |

### 2.3 Finding

The case holds in the direction it states, since heating lowers both |Vth| and the immunity rises by about 1 mV (0.1 %), so this entry loses no margin at 125 C. The rise has the same sign with both option sets, and the brackets of the two corners do not overlap. The other points of the case were read from sections 8.2 and 8.3 of the plan and were not simulated. These points are that W and L are equal at both corners, that mobility is not a parameter, that the ranking uses |Δh|, and that the loss is the hot immunity less the 100 C immunity, so a loss is negative.

## 3 Case 2, cells and corners judged by signoff

Nothing was simulated for this case. `signoff/robustmargin.toml` and `signoff/pending` were read on the date of the run. The configurations named by the plan are listed below.

| configuration | state in the checkout | cells | corners |
|---|---|---|---|
| `signoff/robustmargin.toml` | present | inv_1, nand2_1, o21ai_2, buf_8 | tt_025C_1v80, ss_125C_1v60, ss_150C_1v60 |
| `signoff/a2111oi.toml` | absent, listed as `plan:config:a2111oi` | a2111oi_1 | tt_025C_1v80 |

`signoff` judges every listed cell at every corner of a configuration. No configuration of the plan lists mux2i_2, xnor2_1 or ebufn_2, and a2111oi_1 is listed at tt_025C_1v80 only. The plan names no release configuration. `signoff/pending` holds `plan:config:release`, a release configuration that judges all eight cells at the three locked corners, and `plan:config:library` for the shipped corners, both not built.

The case holds for the plan as written. Three specification cells are judged by no configuration, and a2111oi_1 is judged at no hot corner.

## 4 Case 3, TE_B noise of a disabled ebufn_2

### 4.1 Simulation

ebufn_2 was simulated at ss, 1.60 V and 125 C with A at 1.6 V, TE_B resting at 1.6 V and a load of 4.15 fF on Z. The glitch on TE_B falls from 1.6 V with a width of 1.0 ns. The pull element is a behavioural current source from Z to ground of v(pull) × v(Z) / 100 Ω, which is a 100 Ω pull while v(pull) is 1 V. v(pull) falls from 1 V at 0.4 ns to 0 V at 0.5 ns, and the current is then exactly zero, so the released pull adds no leakage to Z. The failure level is 0.80 V, crossed downward for the unpulled Z of part (b) and upward for the preset Z of part (c). The least failing height of part (c) was found by bisection to 1 mV. The last passing and the first failing heights were then run again to 103 ns to show whether a later crossing occurs.

### 4.2 Figures

The figures of the three parts are given below.

| part | set-up | figure |
|---|---|---|
| (a) | operating point, no pull | Z at 1.2021 V |
| (b) | 1.6 V dip, no pull | Z starts at 1.2021 V, its least value is 1.1864 V and its greatest 1.6538 V, and it does not cross 0.80 V |
| (c) | no glitch, preset to 0 V and released | Z is 0.001 mV at the glitch start and 0.018 mV at 8 ns |
| (c) | 1.6 V dip, preset to 0 V and released | Z crosses 0.80 V |
| (c) | least failing height, bisection to 1 mV | 1.0047 V, bracket 1.0039 to 1.0047 V |
| (c) | 1.0039 V dip, run to 103 ns | greatest Z 0.7999 V, no crossing, Z at 0.7878 V at the end |
| (c) | 1.0047 V dip, run to 103 ns | greatest Z 0.8032 V, crossing, Z at 0.7910 V at the end |

### 4.3 Finding

The case holds. The disabled Z rests at 1.2021 V, a full dip only drives it towards A's level, and the entry would be the search limit. The same dip flips a Z preset to 0 V, whose immunity is 1.0047 V.

## 5 Case 4, the noise load axis

### 5.1 Simulation

noise_immunity_low of o21ai_2 was searched on pin B1 with A1 = 1 and A2 = 0 at ss_125C_1v60, at widths of 1.0 ns and 0.2 ns, on the seven load index values of o21ai_2's delay tables at ss_100C_1v60. These were read with `robustmargin.kit.index_values`. The bisection resolution is 1 mV. The linear extrapolation in load from loads 4 and 5 is compared with the simulated entries at loads 6 and 7. The bound is 5 % of the simulated entry or 15 mV, whichever is larger.

### 5.2 Figures

The simulated immunities are given below.

| load | load (fF) | immunity at 1.0 ns (V) | immunity at 0.2 ns (V) |
|---|---|---|---|
| 1 | 0.5000 | 0.8891 | 1.1219 |
| 2 | 1.4413 | 0.9031 | 1.1586 |
| 3 | 4.1547 | 0.9383 | 1.2531 |
| 4 | 11.9765 | 1.0203 | 1.4820 |
| 5 | 34.5238 | 1.1953 | does not fail at vdd |
| 6 | 99.5190 | 1.5609 | does not fail at vdd |
| 7 | 286.8750 | does not fail at vdd | does not fail at vdd |

The extrapolation at 1.0 ns is compared with the simulated entries below. The error is the extrapolated value less the simulated one.

| load | extrapolated (V) | simulated (V) | error (mV) | error (%) | bound (mV) | result |
|---|---|---|---|---|---|---|
| 6 | 1.6998 | 1.5609 | +138.8 | +8.9 | 78.0 | outside |
| 7 | 3.1539 | does not fail at vdd | | | | not comparable |

At 0.2 ns, load 5 does not fail at vdd, so no extrapolation from loads 4 and 5 was made.

### 5.3 Finding

The case holds with other figures than the reviewer's. At 1.0 ns the extrapolation to load 6 lies 138.8 mV (8.9 %) above the simulated immunity, which is optimistic and outside the bound. The reviewer's 0.80 V and 0.94 V at loads 4 and 5, and 1.30 V against 1.22 V at load 6, are not reproduced.

## 6 Not simulated

The following were not simulated.

- Cases 1 and 4 cover only pin B1 of o21ai_2 with A1 = 1 and A2 = 0. The other side states of B1, the pins A1 and A2 and noise_immunity_high were not searched.
- Case 1 covers 125 C only, not 150 C. No W, L or threshold perturbation was run, so no sensitivity was computed.
- Case 3 covers A high only, one width of 1.0 ns and one load of 4.15 fF. A shared net was represented by the released preset alone, with no second driver on Z.
- Case 4 compares loads 6 and 7 only. Points between grid loads were not simulated.
