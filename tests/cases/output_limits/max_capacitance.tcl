# ==============================================================================
# max_capacitance.tcl
# Capacitance check of one loaded output
# ==============================================================================

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The caller passes every input through the environment, so that a path with
# blanks never has to be quoted in Tcl
foreach name {LIBERTY NETLIST TOP LOAD} {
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

# Load in the library's capacitance unit
set_load $::env(ROBUSTMARGIN_LOAD) [get_ports out]

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# Each report follows a marker line that the caller splits the output on
puts "robustmargin check violators"
report_check_types -max_capacitance -violators -digits 6
puts "robustmargin check verbose"
report_check_types -max_capacitance -verbose -digits 6
puts "robustmargin check end"
