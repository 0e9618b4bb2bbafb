second deck: the enabled ebufn_2 output against a pull resistor
* ==============================================================================
* pull.sp
* Enabled ebufn_2 output held against a pull toward the other rail
* ==============================================================================

.lib "{models}" ss
.include "{netlist}"
.temp {temp}
.option klu method=gear reltol=1e-3

vpower  vpwr 0 1.6
vground vgnd 0 0
va      a    0 {a}
vte     te   0 0
vrail   rail 0 {rail}
rpull   z rail {pull}
xcell   a te vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__ebufn_2

.control
op
print v(z)
quit
.endc
.end
