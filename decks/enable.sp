{title}
* ==============================================================================
* enable.sp
* Testbench for the three-state enable of an output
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
* Start switch
* ------------------------------------------------------------------------------

* The disabled output rests near the data level through the off driver's
* leakage, so the switch holds it at the other rail and opens before the
* enable edge starts
vrail    rail    0 pwl(0 0 1 0)
vrelease release 0 pwl(0 1 {opening} 1 {open} 0)
sstart   {output} rail release 0 start
.model start sw vt=0.5 vh=0 ron=1 roff=1e12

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
