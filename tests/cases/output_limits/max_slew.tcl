# ==============================================================================
# max_slew.tcl
# Slew check of one loaded input pin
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

# Load in the library's capacitance unit, on the net between the cells
set_input_transition 0.01 [get_ports in]
set_load $::env(ROBUSTMARGIN_LOAD) [get_nets middle]

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# Each report follows a marker line that the caller splits the output on
puts "robustmargin check violators"
report_check_types -max_slew -violators -digits 6
puts "robustmargin check verbose"
report_check_types -max_slew -verbose -digits 6
puts "robustmargin check end"
