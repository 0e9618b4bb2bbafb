# ==============================================================================
# path_delay.tcl
# Input-to-output path delay of one chain
# ==============================================================================

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The caller passes every input through the environment, so that a path with
# blanks never has to be quoted in Tcl
foreach name {LIBERTY NETLIST TOP SLEW LOAD RECEIVER_LOAD} {
    if {![info exists ::env(ROBUSTMARGIN_$name)]} {
        error "environment variable ROBUSTMARGIN_$name is not set"
    }
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_liberty $::env(ROBUSTMARGIN_LIBERTY)
read_verilog $::env(ROBUSTMARGIN_NETLIST)
link_design  $::env(ROBUSTMARGIN_TOP)

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

# Zero input and output delays against a virtual clock make the arrival time
# at the output port equal to the path delay. The period sets only the
# required time, which the check does not read.
create_clock -name virtual -period 1000
set_input_delay  0 -clock virtual [get_ports in]
set_output_delay 0 -clock virtual [get_ports out]

# Slew and load in the library's time and capacitance units
set_input_transition $::env(ROBUSTMARGIN_SLEW) [get_ports in]
set_load             $::env(ROBUSTMARGIN_LOAD) [get_ports out]

# Receivers that drive a net carry the receiver load on their outputs
set loaded [get_nets -quiet loaded*]
if {[llength $loaded] > 0} {
    set_load $::env(ROBUSTMARGIN_RECEIVER_LOAD) $loaded
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# Each report follows a marker line that the caller splits the output on
foreach edge {rise fall} {
    puts "robustmargin path $edge"
    report_checks -${edge}_from [get_ports in] -to [get_ports out] \
        -path_delay max -format full -digits 5
}
puts "robustmargin path end"
