{title}
* ==============================================================================
* coarse_step.sp
* One glitch judged by .measure on a coarse output step
* ==============================================================================

.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
.option {options}

* The output is written on the tran line's step alone, and .measure reads
* those interpolated samples, as in a sweep set up for speed
.option interp

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vpower  vpwr 0 {vdd}
vground vgnd 0 0
vin     {driven} 0 pwl({wave})
{held}

* ------------------------------------------------------------------------------
* Cell and load
* ------------------------------------------------------------------------------

xcell {nodes} {cell}
cload {output} 0 {load}

* ------------------------------------------------------------------------------
* Measure and run
* ------------------------------------------------------------------------------

.measure tran extreme {extreme} v({output})

.control
set filetype=binary
save {saved}
tran {step} {stop}
write {rawfile} {saved}
quit
.endc
.end
