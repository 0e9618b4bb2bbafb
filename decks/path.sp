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
vin     in   0 pwl({wave})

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
save {saved}
{transient}
{write}
quit
.endc
.end
