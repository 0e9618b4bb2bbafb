# ==============================================================================
# b1_delay.tcl
# B1 to Y delay of one o21ai_2 under a case
# ==============================================================================

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The caller passes every input through the environment. CASE holds port and
# level pairs, such as "a1 1 a2 0", and is empty for no case.
foreach name {LIBERTY NETLIST TOP SLEW LOAD CASE} {
    if {![info exists ::env(ROBUSTMARGIN_$name)]} {
        error "environment variable ROBUSTMARGIN_$name is not set"
    }
}
set case $::env(ROBUSTMARGIN_CASE)
if {[llength $case] % 2} {
    error "case '$case' is not a list of port and level pairs"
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
# at y equal to the B1 to Y delay
create_clock -name virtual -period 1000
set_input_delay  0 -clock virtual [get_ports b1]
set_output_delay 0 -clock virtual [get_ports y]

# Slew and load in the library's time and capacitance units
set_input_transition $::env(ROBUSTMARGIN_SLEW) [get_ports b1]
set_load             $::env(ROBUSTMARGIN_LOAD) [get_ports y]

# Side inputs
foreach {port level} $case {
    set_case_analysis $level [get_ports $port]
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# Each report follows a marker line that the caller splits the output on
foreach edge {rise fall} {
    puts "robustmargin b1 $edge"
    report_checks -from [get_ports b1] -${edge}_to [get_ports y] \
        -path_delay max -format full -digits 6
}
puts "robustmargin b1 end"
