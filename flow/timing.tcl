# Final timing of the routed tx_ctrl at one corner
proc section { name } {
    puts "==== section $name"
}

# Load the corner and the routed block
foreach library $::env(TEXRA_LIBERTY) {
    read_liberty $library
}
read_db $::env(TEXRA_RESULTS)/6_final.odb
read_spef $::env(TEXRA_RESULTS)/6_final.spef
read_sdc $::env(TEXRA_SDC)
set_propagated_clock [all_clocks]

# Report what the timer holds
section units
report_units

section clocks
report_clock_properties

section derate
set applied [file join [file dirname $::env(TEXRA_REPORT)] $::env(TEXRA_CORNER).sdc]
write_sdc -no_timestamp $applied
set channel [open $applied]
foreach line [split [read $channel] "\n"] {
    if { [string match "set_timing_derate*" $line] } {
        puts $line
    }
}
close $channel

section setup
report_worst_slack -max -digits 4

section hold
report_worst_slack -min -digits 4

section area
report_design_area

section power
report_power

section checks
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
