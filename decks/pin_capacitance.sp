{title}
* ==============================================================================
* pin_capacitance.sp
* Testbench of input pins on the reference driver
* ==============================================================================

.lib "{models}" {section}
{includes}
.temp {temp}
.option {options}

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------

vpower  vpwr 0 {vdd}
vground vgnd 0 0
vin     in   0 pwl(0 0 1 0)
{held}

* ------------------------------------------------------------------------------
* Driver and its load
* ------------------------------------------------------------------------------

xdriver {driver_nodes} {driver}
{load}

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
