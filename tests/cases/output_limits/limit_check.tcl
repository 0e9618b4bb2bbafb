# ==============================================================================
# limit_check.tcl
# Capacitance or slew check of one loaded net
# ==============================================================================

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The caller passes every input through the environment, so that a path with
# blanks never has to be quoted in Tcl
foreach name {LIBERTY NETLIST TOP LOAD NET CHECK} {
    if {![info exists ::env(ROBUSTMARGIN_$name)]} {
        error "environment variable ROBUSTMARGIN_$name is not set"
    }
}
set check $::env(ROBUSTMARGIN_CHECK)
if {$check ni {max_capacitance max_slew}} {
    error "check $check is neither max_capacitance nor max_slew"
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_liberty $::env(ROBUSTMARGIN_LIBERTY)
read_verilog $::env(ROBUSTMARGIN_NETLIST)
link_design  $::env(ROBUSTMARGIN_TOP)

# Load in the library's capacitance unit
set_input_transition 0.01 [get_ports in]
set_load $::env(ROBUSTMARGIN_LOAD) [get_nets $::env(ROBUSTMARGIN_NET)]

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# Each report follows a marker line that the caller splits the output on
puts "robustmargin check violators"
report_check_types -$check -violators -digits 6
puts "robustmargin check verbose"
report_check_types -$check -verbose -digits 6
puts "robustmargin check end"
