{title}
* ==============================================================================
* ebufn_keeper.sp
* One dip on TE_B of a disabled sky130_fd_sc_hd__ebufn_2 at ss_125C_1v60,
* written by hand for the tests: Z held by a resistor to the rail opposite A
* ==============================================================================

.lib "{models}" ss
.include "{netlist}"
.temp 125
.option klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15

vpower  vpwr 0 1.6
vground vgnd 0 0
va      a    0 {a}
vte_b   te_b 0 pwl(0 1.6 {start} 1.6 {peak_time} {bottom} {end} 1.6)

* Ports of the re-emitted subcircuit: A TE_B VGND VNB VPB VPWR Z
xcell  a te_b vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__ebufn_2
cload  z 0 {load}
rhold  z {rail} 100k

.control
set filetype=binary
save v(te_b) v(z)
tran {step} {stop} 0 {step}
write dip.raw v(te_b) v(z)
quit
.endc
.end
