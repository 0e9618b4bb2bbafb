{title}
* ==============================================================================
* bump.sp
* One dip on B of sky130_fd_sc_hd__xnor2_1 at ss_125C_1v60, written by hand
* ==============================================================================

.lib "{models}" ss
.include "{netlist}"
.temp 125
.option klu method=gear reltol={reltol} chgtol=1e-16 trtol=0.15

vpower  vpwr 0 1.6
vground vgnd 0 0
va      a    0 1.6
vb      b    0 pwl(0 1.6 {start} 1.6 {bottom_time} {bottom} {end} 1.6)

* Ports of the re-emitted subcircuit: A B VGND VNB VPB VPWR Y
xcell a b vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__xnor2_1
cload y 0 {load}

.control
set filetype=binary
save v(b) v(y)
tran {step} {stop} 0 {step}
write bump.raw v(b) v(y)
quit
.endc
.end
