{title}
* ==============================================================================
* b1_edge.sp
* One B1 edge of sky130_fd_sc_hd__o21ai_2 at tt_025C_1v80, written by hand
* ==============================================================================

.lib "{models}" tt
.include "{kit}"
.temp 25
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vpower vpwr 0 1.8
vground vgnd 0 0
va1 a1 0 {a1}
va2 a2 0 {a2}
vb1 b1 0 pwl(0 {b1_from} {ramp_start} {b1_from} {ramp_end} {b1_to})

* Ports of the kit's subcircuit: A1 A2 B1 VGND VNB VPB VPWR Y
xcell a1 a2 b1 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__o21ai_2
cload y 0 {load}

* 50 % of vdd on both sides
.measure tran delay trig v(b1) val=0.9 {input}=1 targ v(y) val=0.9 {output}=1

.control
tran {step} {stop} 0 {step}
quit
.endc
.end
