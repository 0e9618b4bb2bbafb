{title}
* ==============================================================================
* devices.sp
* Testbench for Id-Vg sweeps of one device flavour and size
* ==============================================================================

.lib "{models}" {section}
{library}
.temp {temp}
.option {options}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* The gate source gives |Vgs|; a pfet's gate follows vpwr less it
vpower  vpwr  0  {vdd}
vgate   gate  0  0
{bias}

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

* One device at |Vds| 0.1 V and one at vdd, sharing the gate
{devices}

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------

.control
set filetype=binary
{points}
quit
.endc
.end
