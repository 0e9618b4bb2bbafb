robustmargin review probe, glitch on TE_B of a disabled ebufn_2
* ==============================================================================
* ebufn_2_glitch.sp
* Glitch on TE_B of ebufn_2 with A high
* ==============================================================================

.lib {models} ss
.include sky130_fd_sc_hd__ebufn_2.spice
.temp {temp}
.option {options}

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vpower   vpwr  0     1.6
vground  vgnd  0     0
va       a     0     1.6
vte_b    te_b  0     pwl(0 1.6 1 1.6)

* ------------------------------------------------------------------------------
* Cell, load and pull element
* ------------------------------------------------------------------------------

* The pull is a conductance of v(pull)/100 S from Z to ground. At v(pull) = 0
* its current is exactly zero, so a released pull adds no leakage to Z.
xcell  a te_b vgnd vgnd vpwr vpwr z  sky130_fd_sc_hd__ebufn_2
cload  z     0  1f
vpull  pull  0  pwl(0 0 1 0)
bpull  z     0  i = v(pull) * v(z) / 100

* ------------------------------------------------------------------------------
* Operating point and points
* ------------------------------------------------------------------------------

.control
set filetype=binary
save v(te_b) v(z)
op
write operating_point.raw v(z)
destroy all
{points}
quit
.endc

.end
