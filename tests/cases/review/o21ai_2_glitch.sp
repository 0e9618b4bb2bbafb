robustmargin review probe, glitch on B1 of o21ai_2
* ==============================================================================
* o21ai_2_glitch.sp
* Glitch on B1 of o21ai_2 with A1 high
* ==============================================================================

.lib {models} ss
.include sky130_fd_sc_hd__o21ai_2.spice
.temp {temp}
.option {options}

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vpower   vpwr  0  1.6
vground  vgnd  0  0
va1      a1    0  1.6
va2      a2    0  0
vb1      b1    0  pwl(0 0 1 0)

* ------------------------------------------------------------------------------
* Cell and load
* ------------------------------------------------------------------------------

xcell  a1 a2 b1 vgnd vgnd vpwr vpwr y  sky130_fd_sc_hd__o21ai_2
cload  y  0  1f

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------

.control
set filetype=binary
save v(b1) v(y)
{points}
quit
.endc

.end
