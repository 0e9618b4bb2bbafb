{title}
* ==============================================================================
* glitch.sp
* One glitch on B1 of sky130_fd_sc_hd__o21ai_2 at ss_125C_1v60, written by hand
* for the tests: one point a deck, the PWL literal on its source line, no alter
* ==============================================================================

.lib "{models}" ss
.include "{netlist}"
.temp 125
.option klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15
{output_option}

vpower vpwr 0 1.6
vground vgnd 0 0
vb1 b1 0 pwl(0 0 {start} 0 {peak_time} {height} {end} 0)
va1 a1 0 {a1}
va2 a2 0 {a2}

* Ports of the re-emitted subcircuit: A1 A2 B1 VGND VNB VPB VPWR Y
xcell a1 a2 b1 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__o21ai_2
cload y 0 {load}

.measure tran vmin min v(y)

.control
set filetype=binary
save v(b1) v(y)
tran {step} {stop} 0 {maximum}
write glitch.raw v(b1) v(y)
quit
.endc
.end
