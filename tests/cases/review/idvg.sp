robustmargin review probe, Id-Vg of nfet_01v8 and pfet_01v8_hvt
* ==============================================================================
* idvg.sp
* Id-Vg sweeps of the two device flavours
* ==============================================================================

.lib {models} ss
.temp {temp}
.option klu reltol=1e-3

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The pfet gate follows vpwr less the swept voltage, so that one sweep gives
* Vgs from 0 to 1.6 V on the nfet and from 0 to -1.6 V on the pfet.
vpower    vpwr  0     1.6
vgate     gn    0     0
egate     gp    vpwr  gn  0  -1
vdrain_n  dn    0     0.1
vdrain_p  dp    vpwr  -0.1

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

xn  dn  gn  0     0     sky130_fd_pr__nfet_01v8      w=0.65  l=0.15
xp  dp  gp  vpwr  vpwr  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set filetype=binary
dc vgate 0 1.6 0.01
write idvg.raw v(gn) i(vdrain_n) i(vdrain_p)
quit
.endc

.end
