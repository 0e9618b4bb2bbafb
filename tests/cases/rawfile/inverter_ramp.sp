* inverter_ramp.sp generates inverter_ramp.raw for the rawfile reader tests
* ==============================================================================
* inverter_ramp.sp
* Inverter driven by a ramp at tt and 25 C
* ==============================================================================

.lib {models} tt
.temp 25

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

Vdd  vdd  0    1.8
Vin  in   0    PWL(0 0 0.5n 0 0.6n 1.8 1.3n 1.8 1.4n 0)
Xn   out  in   0    0    sky130_fd_pr__nfet_01v8      w=0.65  l=0.15
Xp   out  in   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15
Cl   out  0    5f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set filetype=binary
tran 1p 2n
write inverter_ramp.raw v(in) v(out) i(vin)
quit
.endc

.end
