{title}
* ==============================================================================
* disable.sp
* Testbench for the three-state disable of an output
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
* Output hold
* ------------------------------------------------------------------------------

* An ideal source holds the output at mid-supply, and the zero-volt source in
* series reads the driver's current as it turns off
vsense  {output} middle 0
vmiddle middle   0      {middle}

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
