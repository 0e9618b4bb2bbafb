# Device attribution report

This report is written by `robustmargin devices` (robustmargin/checks/attribution.py) in run 2026-12-21T04:22Z 1c130c1, with the command line `robustmargin devices --jobs 3`. Of the 13669 points that this run planned, 13669 were read from the cache, where an earlier run of the same deck text had left them. It ranks the transistor parameters of the kit's device flavours by their effect on drive current and on the noise immunity of the noise cells at ss_125C_1v60, ss_150C_1v60 (model extrapolation), and traces the immunity lost from ss_100C_1v60 to each of those corners to the parameters that change with temperature. The method follows the one-parameter-at-a-time variation of "Variability in FinFETs" (C. Meinhardt, 2014), section 4, where each process parameter is varied alone and ranked by its effect on I_ON (Tables 4.4 and 4.6). Here each parameter takes a fixed step instead of Monte Carlo draws, and the ranking is of |dIon|/Ion and of the change of immunity.

## 1 Method

### 1.1 Steps

Each parameter of one flavour is moved alone, for every device of that flavour. The steps are given below.

| parameter | step | mechanism in the study | direct run |
|---|---|---|---|
| L | +5 % | W and L as parameters of the X lines, alterparam and reset | L written on the X line |
| W | +5 % and -5 % | W and L as parameters of the X lines, alterparam and reset | W written on the X line |
| \|Vth\| | +30 mV and -30 mV | alter of delvto on the BSIM4 instance to the value read back plus the step, positive on an nfet and negative on a pfet | dvt term of a copied subcircuit |
| u0 | +5 % and -5 % | alter of mulu0 on the BSIM4 instance to the value read back times the step | mulu0 term of a copied subcircuit |

A step that would take a size into another model card is not run, since the next card is another model. The steps below were not run for that reason.

- nfet_01v8 W -5 % is not run: W 0.42 um L 0.15 um lies on an edge of card nshort_model.48 (W 0.42 to 0.55 um, L 0.15 to 0.18 um)
- pfet_01v8_hvt W -5 % is not run: W 1 um L 0.15 um lies on an edge of card phighvt_model.32 (W 1 to 3 um, L 0.15 to 0.18 um)

### 1.2 Sessions

Each session prints, before every analysis, the value of each altered instance parameter and the value it was read back from, and the run is refused where a printed value is missing or differs from the read-back value plus its step. A `reset` rebuilds the circuit and drops every alter, so the instance steps run in a session of the netlist as the kit wrote it, with no `reset`, and the L and W steps in sessions of their own. An X line that carries any parameter takes another model card where a size lies on the edge of two cards, so W 1.0 um of pfet_01v8_hvt runs there on the card that ends at 1.0 um, not on the card that starts there. The L and W steps are therefore taken from a nominal of their own session, and the card check below gives the Ion of that nominal against the netlist as written.

| flavour | W (um) | corner | Ion with W and L as parameters, less as written (%) |
|---|---|---|---|
| nfet_01v8 | 0.42 | ss_125C_1v60 | +0.0000 |
| nfet_01v8 | 0.42 | ss_150C_1v60 (model extrapolation) | +0.0000 |
| nfet_01v8 | 0.65 | ss_125C_1v60 | +0.0000 |
| nfet_01v8 | 0.65 | ss_150C_1v60 (model extrapolation) | +0.0000 |
| pfet_01v8_hvt | 0.64 | ss_125C_1v60 | +0.0000 |
| pfet_01v8_hvt | 0.64 | ss_150C_1v60 (model extrapolation) | +0.0000 |
| pfet_01v8_hvt | 0.94 | ss_125C_1v60 | +0.0000 |
| pfet_01v8_hvt | 0.94 | ss_150C_1v60 (model extrapolation) | +0.0000 |
| pfet_01v8_hvt | 1 | ss_125C_1v60 | +0.3277 |
| pfet_01v8_hvt | 1 | ss_150C_1v60 (model extrapolation) | +0.2941 |

### 1.3 Immunity searches

Each search tries 5 heights a deck and narrows its bracket to 0.25 mV. The nominal searches start from the whole range up to vdd, and the steps start from 100 mV either side of the nominal immunity, which costs steps and never the answer where the immunity lies outside.

### 1.4 delvto on the instance line

The kit's subcircuits take no delvto parameter. Each run places, beside a plain device, a twin with the threshold step written as delvto on its X line, and reads back the delvto of the BSIM4 instance inside each. The table below gives what the probe of this run found.

| flavour | W (um) | corner | delvto on the X line (mV) | Ion change (%) | delvto read back, plain (mV) | delvto read back, twin (mV) | verdict |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | ss_125C_1v60 | +30.00 | +0.0000 | 62.203 | 62.203 | ignored |
| pfet_01v8_hvt | 0.64 | ss_125C_1v60 | -30.00 | +0.0000 | -84.567 | -84.567 | ignored |

ngspice ignored delvto on the X line of every flavour probed, with no message in its log, so a shift written there would leave the device unchanged.

## 2 Devices

### 2.1 Flavours and sizes

The flavours and sizes below were found by reading the kit netlist of every cell of the plan with the project's netlist reader. Each size was swept on its own.

| flavour | W (um) | L (um) | cells |
|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 | ebufn_2 |
| nfet_01v8 | 0.65 | 0.15 | a2111oi_1, buf_8, ebufn_2, inv_1, mux2i_2, nand2_1, o21ai_2, xnor2_1 |
| pfet_01v8_hvt | 0.64 | 0.15 | ebufn_2 |
| pfet_01v8_hvt | 0.94 | 0.15 | ebufn_2 |
| pfet_01v8_hvt | 1 | 0.15 | a2111oi_1, buf_8, ebufn_2, inv_1, mux2i_2, nand2_1, o21ai_2, xnor2_1 |

### 2.2 Drive and leakage

The table below gives Ion (|Id| at |Vgs| = |Vds| = vdd), Ioff (|Id| at Vgs = 0 and |Vds| = vdd) and |Vth| (linear extrapolation at the maximum transconductance at |Vds| = 0.1 V, with no Vds/2 correction) of the nominal sweeps, with the peak transconductance that the mobility change is taken from.

| flavour | W (um) | corner | Ion (uA) | Ioff (pA) | \|Vth\| (V) | peak gm (uS) |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | ss_100C_1v60 | 99.63 | 1.71 | 0.7923 | 34.60 |
| nfet_01v8 | 0.42 | ss_125C_1v60 | 97.03 | 1.99 | 0.7733 | 32.18 |
| nfet_01v8 | 0.42 | ss_150C_1v60 (model extrapolation) | 94.65 | 2.88 | 0.7550 | 30.12 |
| nfet_01v8 | 0.65 | ss_100C_1v60 | 172.93 | 4.43 | 0.7558 | 56.17 |
| nfet_01v8 | 0.65 | ss_125C_1v60 | 168.11 | 10.38 | 0.7397 | 52.39 |
| nfet_01v8 | 0.65 | ss_150C_1v60 (model extrapolation) | 163.67 | 25.47 | 0.7245 | 49.12 |
| pfet_01v8_hvt | 0.64 | ss_100C_1v60 | 51.84 | 2.35 | 0.8200 | 13.50 |
| pfet_01v8_hvt | 0.64 | ss_125C_1v60 | 54.15 | 4.47 | 0.7763 | 12.92 |
| pfet_01v8_hvt | 0.64 | ss_150C_1v60 (model extrapolation) | 56.23 | 14.72 | 0.7335 | 12.39 |
| pfet_01v8_hvt | 0.94 | ss_100C_1v60 | 79.88 | 2.32 | 0.8310 | 21.12 |
| pfet_01v8_hvt | 0.94 | ss_125C_1v60 | 83.59 | 4.71 | 0.7863 | 20.07 |
| pfet_01v8_hvt | 0.94 | ss_150C_1v60 (model extrapolation) | 87.21 | 16.45 | 0.7426 | 19.14 |
| pfet_01v8_hvt | 1 | ss_100C_1v60 | 84.93 | 2.29 | 0.8338 | 22.56 |
| pfet_01v8_hvt | 1 | ss_125C_1v60 | 88.87 | 4.68 | 0.7890 | 21.41 |
| pfet_01v8_hvt | 1 | ss_150C_1v60 (model extrapolation) | 92.75 | 16.49 | 0.7450 | 20.41 |

### 2.3 Threshold guard

Each threshold step must move the extracted |Vth| by its shift within 3 mV and in its direction. The table below gives the move of each step.

| flavour | W (um) | corner | +30 mV step moved (mV) | -30 mV step moved (mV) | held |
|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | ss_125C_1v60 | +29.54 | -29.50 | yes |
| nfet_01v8 | 0.42 | ss_150C_1v60 (model extrapolation) | +29.51 | -29.43 | yes |
| nfet_01v8 | 0.65 | ss_125C_1v60 | +29.39 | -29.37 | yes |
| nfet_01v8 | 0.65 | ss_150C_1v60 (model extrapolation) | +29.35 | -29.31 | yes |
| pfet_01v8_hvt | 0.64 | ss_125C_1v60 | +23.77 | -23.20 | no |
| pfet_01v8_hvt | 0.64 | ss_150C_1v60 (model extrapolation) | +23.07 | -22.46 | no |
| pfet_01v8_hvt | 0.94 | ss_125C_1v60 | +24.61 | -24.15 | no |
| pfet_01v8_hvt | 0.94 | ss_150C_1v60 (model extrapolation) | +24.00 | -23.52 | no |
| pfet_01v8_hvt | 1 | ss_125C_1v60 | +24.64 | -24.18 | no |
| pfet_01v8_hvt | 1 | ss_150C_1v60 (model extrapolation) | +24.02 | -23.54 | no |

The guard failed for pfet_01v8_hvt W 0.64 um at ss_125C_1v60, pfet_01v8_hvt W 0.64 um at ss_150C_1v60, pfet_01v8_hvt W 0.94 um at ss_125C_1v60, pfet_01v8_hvt W 0.94 um at ss_150C_1v60, pfet_01v8_hvt W 1 um at ss_125C_1v60, pfet_01v8_hvt W 1 um at ss_150C_1v60. The threshold shift of these devices was not run: it is left out of every rank, of the immunity study and of the margin-loss terms.

### 2.4 Ranks by drive current

Each step is ranked by |dIon|/Ion within its size and corner, rank 1 the largest, and steps within 0.001 % of each other share a rank. The study column comes from the sessions and the direct column from fresh decks. A threshold step whose guard failed is not ranked.

| flavour | corner | step | dIon/Ion study (%) | dIon/Ion direct (%) | rank | direct rank | agrees |
|---|---|---|---|---|---|---|---|
| nfet_01v8 W 0.42 L 0.15 | ss_125C_1v60 | nfet_01v8 W +5 % | +6.557 | +6.557 | 1 | 1 | yes |
| nfet_01v8 W 0.42 L 0.15 | ss_125C_1v60 | nfet_01v8 \|Vth\| -30 mV | +5.582 | +5.582 | 2 | 2 | yes |
| nfet_01v8 W 0.42 L 0.15 | ss_125C_1v60 | nfet_01v8 \|Vth\| +30 mV | -5.493 | -5.493 | 3 | 3 | yes |
| nfet_01v8 W 0.42 L 0.15 | ss_125C_1v60 | nfet_01v8 L +5 % | -4.179 | -4.179 | 4 | 4 | yes |
| nfet_01v8 W 0.42 L 0.15 | ss_125C_1v60 | nfet_01v8 u0 -5 % | -3.000 | -3.000 | 5 | 5 | yes |
| nfet_01v8 W 0.42 L 0.15 | ss_125C_1v60 | nfet_01v8 u0 +5 % | +2.857 | +2.857 | 6 | 6 | yes |
| nfet_01v8 W 0.42 L 0.15 | ss_150C_1v60 | nfet_01v8 W +5 % | +6.550 | +6.550 | 1 | 1 | yes |
| nfet_01v8 W 0.42 L 0.15 | ss_150C_1v60 | nfet_01v8 \|Vth\| -30 mV | +5.548 | +5.548 | 2 | 2 | yes |
| nfet_01v8 W 0.42 L 0.15 | ss_150C_1v60 | nfet_01v8 \|Vth\| +30 mV | -5.456 | -5.456 | 3 | 3 | yes |
| nfet_01v8 W 0.42 L 0.15 | ss_150C_1v60 | nfet_01v8 L +5 % | -4.530 | -4.530 | 4 | 4 | yes |
| nfet_01v8 W 0.42 L 0.15 | ss_150C_1v60 | nfet_01v8 u0 -5 % | -3.064 | -3.064 | 5 | 5 | yes |
| nfet_01v8 W 0.42 L 0.15 | ss_150C_1v60 | nfet_01v8 u0 +5 % | +2.922 | +2.922 | 6 | 6 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_125C_1v60 | nfet_01v8 W -5 % | -6.030 | -6.030 | 1 | 1 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_125C_1v60 | nfet_01v8 W +5 % | +5.970 | +5.970 | 2 | 2 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_125C_1v60 | nfet_01v8 \|Vth\| -30 mV | +5.228 | +5.228 | 3 | 3 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_125C_1v60 | nfet_01v8 \|Vth\| +30 mV | -5.158 | -5.158 | 4 | 4 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_125C_1v60 | nfet_01v8 u0 -5 % | -2.941 | -2.941 | 5 | 5 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_125C_1v60 | nfet_01v8 u0 +5 % | +2.797 | +2.797 | 6 | 6 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_125C_1v60 | nfet_01v8 L +5 % | -1.368 | -1.368 | 7 | 7 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_150C_1v60 | nfet_01v8 W -5 % | -5.993 | -5.993 | 1 | 1 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_150C_1v60 | nfet_01v8 W +5 % | +5.934 | +5.934 | 2 | 2 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_150C_1v60 | nfet_01v8 \|Vth\| -30 mV | +5.194 | +5.194 | 3 | 3 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_150C_1v60 | nfet_01v8 \|Vth\| +30 mV | -5.122 | -5.122 | 4 | 4 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_150C_1v60 | nfet_01v8 u0 -5 % | -3.011 | -3.011 | 5 | 5 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_150C_1v60 | nfet_01v8 u0 +5 % | +2.868 | +2.868 | 6 | 6 | yes |
| nfet_01v8 W 0.65 L 0.15 | ss_150C_1v60 | nfet_01v8 L +5 % | -1.397 | -1.397 | 7 | 7 | yes |
| pfet_01v8_hvt W 0.64 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt W -5 % | -6.395 | -6.395 | 1 | 1 | yes |
| pfet_01v8_hvt W 0.64 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt W +5 % | +6.210 | +6.210 | 2 | 2 | yes |
| pfet_01v8_hvt W 0.64 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt L +5 % | -3.944 | -3.944 | 3 | 3 | yes |
| pfet_01v8_hvt W 0.64 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt u0 -5 % | -3.775 | -3.775 | 4 | 4 | yes |
| pfet_01v8_hvt W 0.64 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt u0 +5 % | +3.652 | +3.652 | 5 | 5 | yes |
| pfet_01v8_hvt W 0.64 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt W -5 % | -6.616 | -6.616 | 1 | 1 | yes |
| pfet_01v8_hvt W 0.64 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt W +5 % | +6.376 | +6.376 | 2 | 2 | yes |
| pfet_01v8_hvt W 0.64 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt u0 -5 % | -3.673 | -3.673 | 3 | 3 | yes |
| pfet_01v8_hvt W 0.64 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt L +5 % | -3.640 | -3.640 | 4 | 4 | yes |
| pfet_01v8_hvt W 0.64 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt u0 +5 % | +3.545 | +3.545 | 5 | 5 | yes |
| pfet_01v8_hvt W 0.94 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt L +5 % | -5.672 | -5.672 | 1 | 1 | yes |
| pfet_01v8_hvt W 0.94 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt W -5 % | -5.275 | -5.275 | 2 | 2 | yes |
| pfet_01v8_hvt W 0.94 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt W +5 % | +5.231 | +5.231 | 3 | 3 | yes |
| pfet_01v8_hvt W 0.94 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt u0 -5 % | -4.073 | -4.073 | 4 | 4 | yes |
| pfet_01v8_hvt W 0.94 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt u0 +5 % | +3.970 | +3.970 | 5 | 5 | yes |
| pfet_01v8_hvt W 0.94 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt L +5 % | -5.745 | -5.745 | 1 | 1 | yes |
| pfet_01v8_hvt W 0.94 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt W -5 % | -5.281 | -5.281 | 2 | 2 | yes |
| pfet_01v8_hvt W 0.94 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt W +5 % | +5.230 | +5.230 | 3 | 3 | yes |
| pfet_01v8_hvt W 0.94 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt u0 -5 % | -4.036 | -4.036 | 4 | 4 | yes |
| pfet_01v8_hvt W 0.94 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt u0 +5 % | +3.931 | +3.931 | 5 | 5 | yes |
| pfet_01v8_hvt W 1 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt L +5 % | -5.857 | -6.084 | 1 | 1 | yes |
| pfet_01v8_hvt W 1 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt W +5 % | +5.209 | +5.554 | 2 | 2 | **no** |
| pfet_01v8_hvt W 1 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt u0 -5 % | -4.129 | -4.129 | 3 | 3 | yes |
| pfet_01v8_hvt W 1 L 0.15 | ss_125C_1v60 | pfet_01v8_hvt u0 +5 % | +4.031 | +4.031 | 4 | 4 | yes |
| pfet_01v8_hvt W 1 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt L +5 % | -6.003 | -6.314 | 1 | 1 | yes |
| pfet_01v8_hvt W 1 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt W +5 % | +5.199 | +5.509 | 2 | 2 | **no** |
| pfet_01v8_hvt W 1 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt u0 -5 % | -4.099 | -4.099 | 3 | 3 | yes |
| pfet_01v8_hvt W 1 L 0.15 | ss_150C_1v60 | pfet_01v8_hvt u0 +5 % | +4.000 | +4.000 | 4 | 4 | yes |

## 3 Immunity

### 3.1 Side states

Immunity was searched on a triangle of 1 ns into 4.15474 fF, to 0.25 mV, on the noise bench of the noise method. For each pin and stable output state the steps run on the side state of least nominal immunity at each corner, which sets the immunity that the pin can be relied on for. The table below gives the nominal immunity of every side state, the chosen ones marked.

| pin, side state, region | ss_125C_1v60 (V) | ss_150C_1v60 (model extrapolation) (V) | ss_100C_1v60 (V) |
|---|---|---|---|
| o21ai_2 A1 A20_B11 low | 0.9370 (chosen) | 0.9346 (chosen) | 0.9417 |
| o21ai_2 A1 A20_B11 high | 1.1086 (chosen) | 1.0706 (chosen) | 1.1501 |
| o21ai_2 A2 A10_B11 low | 0.8995 (chosen) | 0.8968 (chosen) | 0.9042 |
| o21ai_2 A2 A10_B11 high | 1.1180 (chosen) | 1.0852 (chosen) | 1.1551 |
| o21ai_2 B1 A10_A21 low | 0.8919 | 0.8958 | 0.8906 |
| o21ai_2 B1 A11_A20 low | 0.9385 | 0.9420 | 0.9375 |
| o21ai_2 B1 A11_A21 low | 0.8802 (chosen) | 0.8830 (chosen) | 0.8800 |
| o21ai_2 B1 A10_A21 high | 1.0148 (chosen) | 0.9854 (chosen) | 1.0479 |
| o21ai_2 B1 A11_A20 high | 1.0190 | 0.9909 | 1.0509 |
| o21ai_2 B1 A11_A21 high | 1.0156 | 0.9867 | 1.0481 |
| buf_8 A alone low | 0.9395 (chosen) | 0.9375 (chosen) | 0.9437 |
| buf_8 A alone high | 1.1106 (chosen) | 1.0798 (chosen) | 1.1444 |
| xnor2_1 A B0 low | 0.9773 | 0.9741 | 0.9825 |
| xnor2_1 A B1 low | 0.9257 (chosen) | 0.9225 (chosen) | 0.9311 |
| xnor2_1 A B0 high | 1.1699 | 1.1294 | 1.2123 |
| xnor2_1 A B1 high | 1.0753 (chosen) | 1.0449 (chosen) | 1.1094 |
| xnor2_1 B A0 low | 0.9472 | 0.9435 | 0.9528 |
| xnor2_1 B A1 low | 0.9227 (chosen) | 0.9249 (chosen) | 0.9232 |
| xnor2_1 B A0 high | 1.1919 | 1.1553 | 1.2319 |
| xnor2_1 B A1 high | 1.0430 (chosen) | 1.0146 (chosen) | 1.0743 |

### 3.2 Ranks by immunity

The tables below give, for each corner, the change of immunity dh of each step in mV with its rank by |dh| in parentheses. Changes within 0.25 mV of each other share a rank. L and W steps are taken from the nominal of their own session, in which the X lines of the stepped flavour carry W and L as parameters.

At ss_125C_1v60:

| target | nominal (V) | nfet_01v8 \|Vth\| +30 mV | nfet_01v8 \|Vth\| -30 mV | nfet_01v8 u0 +5 % | nfet_01v8 u0 -5 % | pfet_01v8_hvt u0 +5 % | pfet_01v8_hvt u0 -5 % | nfet_01v8 L +5 % | nfet_01v8 W +5 % | nfet_01v8 W -5 % | pfet_01v8_hvt L +5 % | pfet_01v8_hvt W +5 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| o21ai_2 A1 A20_B11 low | 0.9370 | +33.56 (1) | -32.41 (2) | -5.09 (7) | +5.79 (6) | +0.69 (9) | -0.46 (9) | -7.18 (4) | -6.71 (5) | +8.10 (3) | -0.69 (9) | +2.78 (8) |
| o21ai_2 A1 A20_B11 high | 1.1086 | -5.09 (5) | +6.02 (4) | +0.69 (10) | -0.46 (10) | -8.10 (3) | +9.03 (2) | +3.01 (9) | +3.94 (7) | -3.70 (7) | +19.68 (1) | -5.32 (5) |
| o21ai_2 A2 A10_B11 low | 0.8995 | +31.71 (1) | -31.02 (2) | -4.86 (6) | +5.09 (6) | +0.69 (10) | -0.69 (10) | -6.94 (3) | -5.79 (5) | +6.71 (3) | -2.08 (8) | +1.39 (9) |
| o21ai_2 A2 A10_B11 high | 1.1180 | -7.87 (5) | +8.56 (3) | +0.93 (10) | -0.93 (10) | -8.56 (3) | +9.26 (2) | +3.94 (9) | +4.86 (7) | -5.09 (7) | +22.92 (1) | -7.18 (6) |
| o21ai_2 B1 A11_A21 low | 0.8802 | +28.24 (1) | -27.31 (2) | -4.40 (7) | +4.86 (5) | +1.16 (10) | -0.93 (10) | -4.86 (5) | -6.02 (4) | +7.18 (3) | -3.24 (8) | +1.62 (9) |
| o21ai_2 B1 A10_A21 high | 1.0148 | -7.41 (3) | +8.33 (2) | +1.16 (10) | -0.93 (10) | -5.79 (5) | +6.48 (4) | +2.31 (7) | +2.08 (7) | -2.08 (7) | +18.29 (1) | -3.94 (6) |
| buf_8 A alone low | 0.9395 | +28.24 (1) | -27.78 (2) | -4.86 (3) | +5.09 (3) | +0.00 (11) | -0.23 (9) | -3.01 (7) | -4.17 (6) | +4.86 (3) | +0.46 (9) | +2.31 (8) |
| buf_8 A alone high | 1.1106 | -1.62 (9) | +2.55 (6) | +0.00 (10) | +0.00 (10) | -7.41 (3) | +8.10 (2) | +1.85 (7) | +3.01 (4) | -3.01 (4) | +23.84 (1) | -2.08 (7) |
| xnor2_1 A B1 low | 0.9257 | +29.40 (1) | -28.70 (2) | -4.86 (5) | +4.86 (5) | -0.23 (9) | +0.00 (9) | -5.32 (3) | -4.40 (7) | +5.32 (3) | +0.23 (9) | +2.08 (8) |
| xnor2_1 A B1 high | 1.0753 | -4.40 (5) | +5.32 (4) | +0.23 (10) | +0.00 (10) | -6.94 (3) | +7.41 (2) | +3.70 (6) | +3.70 (6) | -3.70 (6) | +21.06 (1) | -3.24 (9) |
| xnor2_1 B A1 low | 0.9227 | +27.78 (1) | -26.85 (2) | -4.86 (6) | +5.32 (4) | +0.23 (10) | -0.23 (10) | -3.47 (7) | -5.32 (4) | +6.25 (3) | -0.69 (9) | +2.55 (8) |
| xnor2_1 B A1 high | 1.0430 | -4.40 (5) | +5.09 (4) | +0.00 (10) | -0.23 (10) | -6.25 (2) | +6.48 (2) | +2.55 (6) | +2.31 (6) | -2.08 (8) | +19.68 (1) | -1.62 (9) |

At ss_150C_1v60 (model extrapolation):

| target | nominal (V) | nfet_01v8 \|Vth\| +30 mV | nfet_01v8 \|Vth\| -30 mV | nfet_01v8 u0 +5 % | nfet_01v8 u0 -5 % | pfet_01v8_hvt u0 +5 % | pfet_01v8_hvt u0 -5 % | nfet_01v8 L +5 % | nfet_01v8 W +5 % | nfet_01v8 W -5 % | pfet_01v8_hvt L +5 % | pfet_01v8_hvt W +5 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| o21ai_2 A1 A20_B11 low | 0.9346 | +32.41 (1) | -31.48 (2) | -5.32 (7) | +5.79 (6) | +0.93 (10) | -0.69 (10) | -6.94 (4) | -6.94 (4) | +8.10 (3) | -1.62 (9) | +2.78 (8) |
| o21ai_2 A1 A20_B11 high | 1.0706 | -7.18 (5) | +7.64 (4) | +0.69 (10) | -0.93 (10) | -8.33 (2) | +8.56 (2) | +3.47 (9) | +4.17 (7) | -3.94 (7) | +20.37 (1) | -5.32 (6) |
| o21ai_2 A2 A10_B11 low | 0.8968 | +30.56 (1) | -30.09 (2) | -4.86 (6) | +5.09 (6) | +0.69 (10) | -0.93 (10) | -6.71 (3) | -5.79 (5) | +6.94 (3) | -2.78 (8) | +1.62 (9) |
| o21ai_2 A2 A10_B11 high | 1.0852 | -9.95 (3) | +10.42 (2) | +1.16 (10) | -1.39 (10) | -8.56 (5) | +9.03 (4) | +4.17 (9) | +4.86 (8) | -5.32 (7) | +23.15 (1) | -6.94 (6) |
| o21ai_2 B1 A11_A21 low | 0.8830 | +27.08 (1) | -26.39 (2) | -4.63 (5) | +4.86 (5) | +1.39 (10) | -1.39 (10) | -4.63 (5) | -6.25 (4) | +7.18 (3) | -4.17 (8) | +1.85 (9) |
| o21ai_2 B1 A10_A21 high | 0.9854 | -9.26 (3) | +10.19 (2) | +1.39 (10) | -1.16 (10) | -5.79 (5) | +6.48 (4) | +2.78 (7) | +2.55 (7) | -2.55 (7) | +18.52 (1) | -4.17 (6) |
| buf_8 A alone low | 0.9375 | +27.08 (1) | -26.39 (2) | -4.86 (5) | +5.32 (3) | +0.46 (9) | -0.46 (9) | -3.01 (7) | -4.17 (6) | +5.09 (3) | -0.23 (9) | +2.55 (8) |
| buf_8 A alone high | 1.0798 | -3.24 (5) | +4.40 (4) | +0.46 (10) | -0.23 (10) | -7.41 (3) | +8.10 (2) | +2.31 (8) | +3.24 (5) | -3.24 (5) | +23.84 (1) | -2.31 (8) |
| xnor2_1 A B1 low | 0.9225 | +28.47 (1) | -27.31 (2) | -4.63 (6) | +5.32 (3) | +0.23 (10) | +0.00 (10) | -5.09 (5) | -4.40 (6) | +5.56 (3) | -0.69 (9) | +1.85 (8) |
| xnor2_1 A B1 high | 1.0449 | -6.48 (5) | +7.18 (2) | +0.46 (10) | -0.46 (10) | -6.94 (2) | +7.18 (2) | +3.94 (6) | +3.70 (6) | -3.94 (6) | +21.30 (1) | -3.24 (9) |
| xnor2_1 B A1 low | 0.9249 | +26.39 (1) | -25.69 (2) | -5.09 (6) | +5.56 (4) | +0.69 (10) | -0.69 (10) | -3.47 (7) | -5.56 (4) | +6.25 (3) | -1.85 (9) | +2.78 (8) |
| xnor2_1 B A1 high | 1.0146 | -6.25 (3) | +6.94 (2) | +0.46 (10) | -0.46 (10) | -6.25 (3) | +6.48 (3) | +2.78 (6) | +2.31 (8) | -2.55 (6) | +19.68 (1) | -2.08 (8) |

The steps below were not run.

- ss_125C_1v60 o21ai_2: the threshold shift of pfet_01v8_hvt was not run, because its guard failed at W 1 um
- ss_125C_1v60 o21ai_2: pfet_01v8_hvt W -5 % is not run: W 1 um L 0.15 um lies on an edge of card phighvt_model.32 (W 1 to 3 um, L 0.15 to 0.18 um)
- ss_125C_1v60 buf_8: the threshold shift of pfet_01v8_hvt was not run, because its guard failed at W 1 um
- ss_125C_1v60 buf_8: pfet_01v8_hvt W -5 % is not run: W 1 um L 0.15 um lies on an edge of card phighvt_model.32 (W 1 to 3 um, L 0.15 to 0.18 um)
- ss_125C_1v60 xnor2_1: the threshold shift of pfet_01v8_hvt was not run, because its guard failed at W 1 um
- ss_125C_1v60 xnor2_1: pfet_01v8_hvt W -5 % is not run: W 1 um L 0.15 um lies on an edge of card phighvt_model.32 (W 1 to 3 um, L 0.15 to 0.18 um)
- ss_150C_1v60 o21ai_2: the threshold shift of pfet_01v8_hvt was not run, because its guard failed at W 1 um
- ss_150C_1v60 o21ai_2: pfet_01v8_hvt W -5 % is not run: W 1 um L 0.15 um lies on an edge of card phighvt_model.32 (W 1 to 3 um, L 0.15 to 0.18 um)
- ss_150C_1v60 buf_8: the threshold shift of pfet_01v8_hvt was not run, because its guard failed at W 1 um
- ss_150C_1v60 buf_8: pfet_01v8_hvt W -5 % is not run: W 1 um L 0.15 um lies on an edge of card phighvt_model.32 (W 1 to 3 um, L 0.15 to 0.18 um)
- ss_150C_1v60 xnor2_1: the threshold shift of pfet_01v8_hvt was not run, because its guard failed at W 1 um
- ss_150C_1v60 xnor2_1: pfet_01v8_hvt W -5 % is not run: W 1 um L 0.15 um lies on an edge of card phighvt_model.32 (W 1 to 3 um, L 0.15 to 0.18 um)

### 3.3 Parameter changes between the corners

The table below gives the change of each flavour's |Vth| and of its low-field mobility, taken from the peak transconductance at |Vds| = 0.1 V, from ss_100C_1v60 to each new corner.

| flavour | W (um) | corner | d\|Vth\| (mV) | du0/u0 (%) |
|---|---|---|---|---|
| nfet_01v8 | 0.42 | ss_125C_1v60 | -19.00 | -6.98 |
| nfet_01v8 | 0.42 | ss_150C_1v60 (model extrapolation) | -37.29 | -12.95 |
| nfet_01v8 | 0.65 | ss_125C_1v60 | -16.15 | -6.74 |
| nfet_01v8 | 0.65 | ss_150C_1v60 (model extrapolation) | -31.35 | -12.56 |
| pfet_01v8_hvt | 0.64 | ss_125C_1v60 | -43.76 | -4.35 |
| pfet_01v8_hvt | 0.64 | ss_150C_1v60 (model extrapolation) | -86.57 | -8.26 |
| pfet_01v8_hvt | 0.94 | ss_125C_1v60 | -44.65 | -4.96 |
| pfet_01v8_hvt | 0.94 | ss_150C_1v60 (model extrapolation) | -88.42 | -9.36 |
| pfet_01v8_hvt | 1 | ss_125C_1v60 | -44.82 | -5.06 |
| pfet_01v8_hvt | 1 | ss_150C_1v60 (model extrapolation) | -88.75 | -9.54 |

### 3.4 Margin loss and its terms

The margin loss of a target is its immunity at ss_100C_1v60 less its immunity at the new corner, so that a real loss is positive. Each term is minus the sensitivity of the immunity to a parameter times that parameter's change, its share of the loss, and a term that raises the immunity is negative and is no cause of the loss. The remainder is the loss less the sum of the terms. The sensitivity is the central difference of the two steps at the new corner.

| target | corner | loss (mV) | terms, largest first (mV) | remainder (mV) |
|---|---|---|---|---|
| o21ai_2 A1 A20_B11 low | ss_125C_1v60 | +4.69 | nfet_01v8 \|Vth\| +17.76; nfet_01v8 u0 -7.34; pfet_01v8_hvt u0 +0.59 | -6.31 |
| o21ai_2 A1 A20_B11 high | ss_125C_1v60 | +41.48 | pfet_01v8_hvt u0 -8.68; nfet_01v8 \|Vth\| -2.99; nfet_01v8 u0 +0.78 | +52.37 |
| o21ai_2 A2 A10_B11 low | ss_125C_1v60 | +4.69 | nfet_01v8 \|Vth\| +16.88; nfet_01v8 u0 -6.71; pfet_01v8_hvt u0 +0.70 | -6.18 |
| o21ai_2 A2 A10_B11 high | ss_125C_1v60 | +37.04 | pfet_01v8_hvt u0 -9.03; nfet_01v8 \|Vth\| -4.42; nfet_01v8 u0 +1.25 | +49.24 |
| o21ai_2 B1 A11_A21 low | ss_125C_1v60 | -0.25 | nfet_01v8 \|Vth\| +14.95; nfet_01v8 u0 -6.24; pfet_01v8_hvt u0 +1.06 | -10.01 |
| o21ai_2 B1 A10_A21 high | ss_125C_1v60 | +33.09 | pfet_01v8_hvt u0 -6.21; nfet_01v8 \|Vth\| -4.24; nfet_01v8 u0 +1.40 | +42.13 |
| buf_8 A alone low | ss_125C_1v60 | +4.20 | nfet_01v8 \|Vth\| +15.08; nfet_01v8 u0 -6.71; pfet_01v8_hvt u0 +0.12 | -4.28 |
| buf_8 A alone high | ss_125C_1v60 | +33.83 | pfet_01v8_hvt u0 -7.86; nfet_01v8 \|Vth\| -1.12; nfet_01v8 u0 +0.00 | +42.80 |
| xnor2_1 A B1 low | ss_125C_1v60 | +5.43 | nfet_01v8 \|Vth\| +15.64; nfet_01v8 u0 -6.56; pfet_01v8_hvt u0 -0.12 | -3.53 |
| xnor2_1 A B1 high | ss_125C_1v60 | +34.07 | pfet_01v8_hvt u0 -7.27; nfet_01v8 \|Vth\| -2.62; nfet_01v8 u0 +0.16 | +43.80 |
| xnor2_1 B A1 low | ss_125C_1v60 | +0.49 | nfet_01v8 \|Vth\| +14.70; nfet_01v8 u0 -6.87; pfet_01v8_hvt u0 +0.23 | -7.58 |
| xnor2_1 B A1 high | ss_125C_1v60 | +31.36 | pfet_01v8_hvt u0 -6.45; nfet_01v8 \|Vth\| -2.55; nfet_01v8 u0 +0.16 | +40.20 |
| o21ai_2 A1 A20_B11 low | ss_150C_1v60 (model extrapolation) | +7.16 | nfet_01v8 \|Vth\| +33.39; nfet_01v8 u0 -13.95; pfet_01v8_hvt u0 +1.55 | -13.82 |
| o21ai_2 A1 A20_B11 high | ss_150C_1v60 (model extrapolation) | +79.51 | pfet_01v8_hvt u0 -16.11; nfet_01v8 \|Vth\| -7.74; nfet_01v8 u0 +2.03 | +101.33 |
| o21ai_2 A2 A10_B11 low | ss_150C_1v60 (model extrapolation) | +7.41 | nfet_01v8 \|Vth\| +31.69; nfet_01v8 u0 -12.50; pfet_01v8_hvt u0 +1.55 | -13.33 |
| o21ai_2 A2 A10_B11 high | ss_150C_1v60 (model extrapolation) | +69.88 | pfet_01v8_hvt u0 -16.78; nfet_01v8 \|Vth\| -10.65; nfet_01v8 u0 +3.20 | +94.10 |
| o21ai_2 B1 A11_A21 low | ss_150C_1v60 (model extrapolation) | -2.96 | nfet_01v8 \|Vth\| +27.94; nfet_01v8 u0 -11.92; pfet_01v8_hvt u0 +2.65 | -21.64 |
| o21ai_2 B1 A10_A21 high | ss_150C_1v60 (model extrapolation) | +62.47 | pfet_01v8_hvt u0 -11.70; nfet_01v8 \|Vth\| -10.16; nfet_01v8 u0 +3.20 | +81.13 |
| buf_8 A alone low | ss_150C_1v60 (model extrapolation) | +6.17 | nfet_01v8 \|Vth\| +27.94; nfet_01v8 u0 -12.79; pfet_01v8_hvt u0 +0.88 | -9.86 |
| buf_8 A alone high | ss_150C_1v60 (model extrapolation) | +64.69 | pfet_01v8_hvt u0 -14.79; nfet_01v8 \|Vth\| -3.99; nfet_01v8 u0 +0.87 | +82.60 |
| xnor2_1 A B1 low | ss_150C_1v60 (model extrapolation) | +8.64 | nfet_01v8 \|Vth\| +29.15; nfet_01v8 u0 -12.50; pfet_01v8_hvt u0 +0.22 | -8.23 |
| xnor2_1 A B1 high | ss_150C_1v60 (model extrapolation) | +64.44 | pfet_01v8_hvt u0 -13.47; nfet_01v8 \|Vth\| -7.14; nfet_01v8 u0 +1.16 | +83.88 |
| xnor2_1 B A1 low | ss_150C_1v60 (model extrapolation) | -1.73 | nfet_01v8 \|Vth\| +27.22; nfet_01v8 u0 -13.37; pfet_01v8_hvt u0 +1.32 | -16.90 |
| xnor2_1 B A1 high | ss_150C_1v60 (model extrapolation) | +59.75 | pfet_01v8_hvt u0 -12.14; nfet_01v8 \|Vth\| -6.90; nfet_01v8 u0 +1.16 | +77.63 |

The terms below are missing from the traces.

- the threshold steps of pfet_01v8_hvt were not run

## 4 Cross-check

Every delta of the study was run again in decks that share no mechanism with the sessions: L and W written on the X lines, and the threshold and mobility steps through a copy of the kit's subcircuit generated into build/ with a dvt term in its delvto and a mulu0 term. Each rank must be equal, and each delta must lie within 5 % of the direct one, or within 1 mV where the direct immunity delta is below 1 mV. The table below counts the outcomes.

| figure | corner | deltas | within the limit | judged on the floor | ranks equal | misses |
|---|---|---|---|---|---|---|
| Ion | ss_125C_1v60 | 27 | 26 | 0 | 27 | 1 |
| Ion | ss_150C_1v60 (model extrapolation) | 27 | 26 | 0 | 27 | 1 |
| immunity | ss_125C_1v60 | 132 | 122 | 26 | 114 | 23 |
| immunity | ss_150C_1v60 (model extrapolation) | 132 | 120 | 20 | 118 | 22 |

The misses are sorted by cause in the table below. A size step of a flavour whose session nominal left the card of the netlist as written (section 1.2) carries that card change in its delta. Any other immunity delta is the difference of two searches, each of which ends within 0.25 mV above the true immunity, so two runs of the same circuit that reach one step apart differ by up to 0.5 mV, which is more than 5 % of any delta below 10 mV.

| cause | misses |
|---|---|
| size step of a flavour whose session nominal left its card | 23 |
| rank alone, in a target whose size step left its card | 20 |
| immunity delta within two search resolutions of the direct one | 1 |
| other delta | 0 |
| rank alone | 3 |

Each miss is a row of `signoff/pending`. The rows are given below, with whether the list holds them.

```
attribution:ss_125C_1v60/pfet_01v8_hvt@1x0.15/pfet_01v8_hvt:width+5% Delta +5.209 % against +5.554 % direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/pfet_01v8_hvt@1x0.15/pfet_01v8_hvt:width+5% Delta +5.199 % against +5.509 % direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/o21ai_2/A1/low/pfet_01v8_hvt:width+5%   Delta +2.778 mV against +3.009 mV direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/o21ai_2/A1/high/nfet_01v8:threshold+30mV Rank 5 against 6 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/o21ai_2/A1/high/pfet_01v8_hvt:width+5%  Delta -5.324 mV against -6.25 mV direct, beyond the 5 %; rank 5 against 4 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/o21ai_2/A2/high/nfet_01v8:threshold+30mV Rank 5 against 6 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/o21ai_2/A2/high/pfet_01v8_hvt:width+5%  Delta -7.176 mV against -8.565 mV direct, beyond the 5 %; rank 6 against 3 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/o21ai_2/B1[A1&A2]/low/pfet_01v8_hvt:length+5% Delta -3.241 mV against -3.009 mV direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/o21ai_2/B1[A1&A2]/low/pfet_01v8_hvt:width+5% Delta +1.62 mV against +1.852 mV direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/o21ai_2/B1[!A1&A2]/high/pfet_01v8_hvt:width+5% Delta -3.935 mV against -4.861 mV direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/buf_8/A/high/nfet_01v8:threshold+30mV   Rank 9 against 8 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/buf_8/A/high/nfet_01v8:threshold-30mV   Rank 6 against 7 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/buf_8/A/high/nfet_01v8:length+5%        Rank 7 against 8 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/buf_8/A/high/pfet_01v8_hvt:width+5%     Delta -2.083 mV against -3.241 mV direct, beyond the 5 %; rank 7 against 4 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/xnor2_1/A[B]/low/nfet_01v8:mobility+5%  Rank 5 against 6 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/xnor2_1/A[B]/low/nfet_01v8:mobility-5%  Rank 5 against 3 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/xnor2_1/A[B]/low/nfet_01v8:width+5%     Rank 7 against 6 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/xnor2_1/A[B]/high/nfet_01v8:length+5%   Rank 6 against 7 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/xnor2_1/A[B]/high/nfet_01v8:width+5%    Rank 6 against 7 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/xnor2_1/A[B]/high/nfet_01v8:width-5%    Rank 6 against 7 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/xnor2_1/A[B]/high/pfet_01v8_hvt:width+5% Delta -3.241 mV against -4.167 mV direct, beyond the 5 %; rank 9 against 5 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/xnor2_1/B[A]/high/nfet_01v8:threshold+30mV Delta -4.398 mV against -4.167 mV direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/xnor2_1/B[A]/high/nfet_01v8:width-5%    Rank 8 against 9 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/xnor2_1/B[A]/high/pfet_01v8_hvt:mobility+5% Rank 2 against 3 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_125C_1v60/xnor2_1/B[A]/high/pfet_01v8_hvt:width+5% Delta -1.62 mV against -2.546 mV direct, beyond the 5 %; rank 9 against 6 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/o21ai_2/A1/low/pfet_01v8_hvt:length+5%  Delta -1.62 mV against -1.389 mV direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/o21ai_2/A1/low/pfet_01v8_hvt:width+5%   Delta +2.778 mV against +3.009 mV direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/o21ai_2/A1/high/nfet_01v8:threshold-30mV Rank 4 against 3 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/o21ai_2/A1/high/pfet_01v8_hvt:mobility+5% Rank 2 against 3 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/o21ai_2/A1/high/pfet_01v8_hvt:width+5%  Delta -5.324 mV against -6.25 mV direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/o21ai_2/A2/low/nfet_01v8:mobility+5%    Rank 6 against 7 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/o21ai_2/A2/low/pfet_01v8_hvt:length+5%  Delta -2.778 mV against -2.546 mV direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/o21ai_2/A2/low/pfet_01v8_hvt:width+5%   Delta +1.62 mV against +1.852 mV direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/o21ai_2/A2/high/pfet_01v8_hvt:width+5%  Delta -6.944 mV against -8.333 mV direct, beyond the 5 %; rank 6 against 5 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/o21ai_2/B1[A1&A2]/low/pfet_01v8_hvt:width+5% Delta +1.852 mV against +2.083 mV direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/o21ai_2/B1[!A1&A2]/high/pfet_01v8_hvt:width+5% Delta -4.167 mV against -5.093 mV direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/buf_8/A/high/nfet_01v8:length+5%        Rank 8 against 9 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/buf_8/A/high/pfet_01v8_hvt:width+5%     Delta -2.315 mV against -3.241 mV direct, beyond the 5 %; rank 8 against 5 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/xnor2_1/A[B]/low/pfet_01v8_hvt:mobility+5% Rank 10 against 9 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/xnor2_1/A[B]/low/pfet_01v8_hvt:mobility-5% Rank 10 against 11 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/xnor2_1/A[B]/low/pfet_01v8_hvt:width+5% Delta +1.852 mV against +2.083 mV direct, beyond the 5 %, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/xnor2_1/A[B]/high/nfet_01v8:length+5%   Rank 6 against 7 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/xnor2_1/A[B]/high/nfet_01v8:width+5%    Rank 6 against 7 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/xnor2_1/A[B]/high/nfet_01v8:width-5%    Rank 6 against 7 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/xnor2_1/A[B]/high/pfet_01v8_hvt:width+5% Delta -3.241 mV against -4.398 mV direct, beyond the 5 %; rank 9 against 6 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/xnor2_1/B[A]/high/nfet_01v8:width-5%    Rank 6 against 8 direct, run 2026-12-21T04:22Z 1c130c1.
attribution:ss_150C_1v60/xnor2_1/B[A]/high/pfet_01v8_hvt:width+5% Delta -2.083 mV against -3.009 mV direct, beyond the 5 %; rank 8 against 6 direct, run 2026-12-21T04:22Z 1c130c1.
```

| row | listed |
|---|---|
| attribution:ss_125C_1v60/pfet_01v8_hvt@1x0.15/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_150C_1v60/pfet_01v8_hvt@1x0.15/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_125C_1v60/o21ai_2/A1/low/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_125C_1v60/o21ai_2/A1/high/nfet_01v8:threshold+30mV | yes |
| attribution:ss_125C_1v60/o21ai_2/A1/high/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_125C_1v60/o21ai_2/A2/high/nfet_01v8:threshold+30mV | yes |
| attribution:ss_125C_1v60/o21ai_2/A2/high/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_125C_1v60/o21ai_2/B1[A1&A2]/low/pfet_01v8_hvt:length+5% | yes |
| attribution:ss_125C_1v60/o21ai_2/B1[A1&A2]/low/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_125C_1v60/o21ai_2/B1[!A1&A2]/high/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_125C_1v60/buf_8/A/high/nfet_01v8:threshold+30mV | yes |
| attribution:ss_125C_1v60/buf_8/A/high/nfet_01v8:threshold-30mV | yes |
| attribution:ss_125C_1v60/buf_8/A/high/nfet_01v8:length+5% | yes |
| attribution:ss_125C_1v60/buf_8/A/high/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_125C_1v60/xnor2_1/A[B]/low/nfet_01v8:mobility+5% | yes |
| attribution:ss_125C_1v60/xnor2_1/A[B]/low/nfet_01v8:mobility-5% | yes |
| attribution:ss_125C_1v60/xnor2_1/A[B]/low/nfet_01v8:width+5% | yes |
| attribution:ss_125C_1v60/xnor2_1/A[B]/high/nfet_01v8:length+5% | yes |
| attribution:ss_125C_1v60/xnor2_1/A[B]/high/nfet_01v8:width+5% | yes |
| attribution:ss_125C_1v60/xnor2_1/A[B]/high/nfet_01v8:width-5% | yes |
| attribution:ss_125C_1v60/xnor2_1/A[B]/high/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_125C_1v60/xnor2_1/B[A]/high/nfet_01v8:threshold+30mV | yes |
| attribution:ss_125C_1v60/xnor2_1/B[A]/high/nfet_01v8:width-5% | yes |
| attribution:ss_125C_1v60/xnor2_1/B[A]/high/pfet_01v8_hvt:mobility+5% | yes |
| attribution:ss_125C_1v60/xnor2_1/B[A]/high/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_150C_1v60/o21ai_2/A1/low/pfet_01v8_hvt:length+5% | yes |
| attribution:ss_150C_1v60/o21ai_2/A1/low/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_150C_1v60/o21ai_2/A1/high/nfet_01v8:threshold-30mV | yes |
| attribution:ss_150C_1v60/o21ai_2/A1/high/pfet_01v8_hvt:mobility+5% | yes |
| attribution:ss_150C_1v60/o21ai_2/A1/high/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_150C_1v60/o21ai_2/A2/low/nfet_01v8:mobility+5% | yes |
| attribution:ss_150C_1v60/o21ai_2/A2/low/pfet_01v8_hvt:length+5% | yes |
| attribution:ss_150C_1v60/o21ai_2/A2/low/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_150C_1v60/o21ai_2/A2/high/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_150C_1v60/o21ai_2/B1[A1&A2]/low/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_150C_1v60/o21ai_2/B1[!A1&A2]/high/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_150C_1v60/buf_8/A/high/nfet_01v8:length+5% | yes |
| attribution:ss_150C_1v60/buf_8/A/high/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_150C_1v60/xnor2_1/A[B]/low/pfet_01v8_hvt:mobility+5% | yes |
| attribution:ss_150C_1v60/xnor2_1/A[B]/low/pfet_01v8_hvt:mobility-5% | yes |
| attribution:ss_150C_1v60/xnor2_1/A[B]/low/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_150C_1v60/xnor2_1/A[B]/high/nfet_01v8:length+5% | yes |
| attribution:ss_150C_1v60/xnor2_1/A[B]/high/nfet_01v8:width+5% | yes |
| attribution:ss_150C_1v60/xnor2_1/A[B]/high/nfet_01v8:width-5% | yes |
| attribution:ss_150C_1v60/xnor2_1/A[B]/high/pfet_01v8_hvt:width+5% | yes |
| attribution:ss_150C_1v60/xnor2_1/B[A]/high/nfet_01v8:width-5% | yes |
| attribution:ss_150C_1v60/xnor2_1/B[A]/high/pfet_01v8_hvt:width+5% | yes |

## 5 Figures

The Id-Vg plots of this run are written into `build/reports/`, one a flavour and corner, and are not committed.

- `build/reports/devices_nfet_01v8_ss_125C_1v60.png`
- `build/reports/devices_nfet_01v8_ss_150C_1v60.png`
- `build/reports/devices_nfet_01v8_ss_100C_1v60.png`
- `build/reports/devices_pfet_01v8_hvt_ss_125C_1v60.png`
- `build/reports/devices_pfet_01v8_hvt_ss_150C_1v60.png`
- `build/reports/devices_pfet_01v8_hvt_ss_100C_1v60.png`
