# One corner of the routed block: its DRC markers, unrouted nets and worst slacks.
# Run by flow/run.tcl with FLOW_RESULTS and FLOW_LIBERTY set.
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# detailed routing leaves its markers in the database
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
    error "no DRC markers in $results/6_final.odb"
}
puts "drc markers: [$category getMarkerCount]"

set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net [$net getName]"
    }
}
puts "unrouted nets: $unrouted"

# a port without a delay or an endpoint without a check would leave the slacks short of the block
if {![check_setup -verbose]} {
    error "check_setup finds paths the SDC leaves unchecked"
}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
