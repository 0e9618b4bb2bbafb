{title}
* ==============================================================================
* path.sp
* Testbench of a chain of cells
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

* ------------------------------------------------------------------------------
* Chain and load
* ------------------------------------------------------------------------------

{stages}
cload out 0 {load}

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

.control
set filetype=binary
set appendwrite
save {saved}
{runs}
quit
.endc
.end
