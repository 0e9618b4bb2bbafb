{title}
* ==============================================================================
* noise.sp
* Testbench for glitch immunity and propagated noise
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
* Cell, load and keeper
* ------------------------------------------------------------------------------

xcell {nodes} {cell}
cload {output} 0 1f
{keeper}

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
