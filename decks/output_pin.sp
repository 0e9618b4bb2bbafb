{title}
* ==============================================================================
* output_pin.sp
* Testbench for the capacitance of a disabled output
* ==============================================================================

.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
.option {options}

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

* The ramp drives the output pin itself, with the enable held off
vpower  vpwr 0 {vdd}
vground vgnd 0 0
vin     {driven} 0 pwl(0 0 1 0)
{held}

* ------------------------------------------------------------------------------
* Cell
* ------------------------------------------------------------------------------

xcell {nodes} {cell}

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
