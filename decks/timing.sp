{title}
* ==============================================================================
* timing.sp
* Testbench for delay, slew and pin capacitance
* ==============================================================================

.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
.option {options}

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vpower  vpwr 0 {vdd}
vground vgnd 0 0
vin     {driven} 0 pwl(0 0 1 0)
{held}

* ------------------------------------------------------------------------------
* Cell and load
* ------------------------------------------------------------------------------

xcell {nodes} {cell}
cload {output} 0 1f

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------

.control
set filetype=binary
set appendwrite
save {saved}
{points}
quit
.endc
.end
