# Run by flow/run.sh once a corner: REPORT_CORNER (slow or fast), REPORT_LIB,
# RESULTS_DIR, REPORTS_DIR and RCX_RULES come from the environment.

proc fail { message } {
    puts stderr "flow report: $message"
    exit 1
}

foreach name {REPORT_CORNER REPORT_LIB RESULTS_DIR REPORTS_DIR RCX_RULES} {
    if { ![info exists ::env($name)] || $::env($name) eq "" } {
        fail "$name is not set"
    }
}
set corner $::env(REPORT_CORNER)
set odb_file $::env(RESULTS_DIR)/6_final.odb
set drc_report $::env(REPORTS_DIR)/5_route_drc.rpt
foreach file [list $::env(REPORT_LIB) $odb_file $drc_report $::env(RCX_RULES)] {
    if { ![file readable $file] } {
        fail "$file is missing"
    }
}

# ONE CORNER
read_liberty $::env(REPORT_LIB)
read_db $odb_file
read_sdc flow/test_ctrl.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ROUTING DRC
# The detailed router keeps its markers in the database and writes the same
# violations to its report: both are read, and must agree.
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if { $category eq "NULL" } {
    fail "the routed database holds no DRC markers of the detailed router"
}
set drc_markers [$category getMarkerCount]
set stream [open $drc_report]
set drc_listed [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream
if { $drc_markers != $drc_listed } {
    fail "$drc_markers DRC markers in the database against $drc_listed in $drc_report"
}

# ANTENNAS
set antenna_nets [check_antennas]
if { ![string is integer -strict $antenna_nets] } {
    fail "check_antennas returned '$antenna_nets'"
}

# UNROUTED NETS
set unrouted 0
foreach net [$block getNets] {
    if { [$net isSpecial] } {
        continue
    }
    set terminals [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $terminals > 1 && [$net getWire] eq "NULL" } {
        puts stderr "not routed: [$net getName]"
        incr unrouted
    }
}

# EXTRACTION
file mkdir build/flow/report
set spef build/flow/report/test_ctrl_$corner.spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $spef
read_spef $spef

# SLACK
# Each output must have exactly one constrained path for setup and for hold,
# starting at an input that it decodes, so that an unconstrained design gives
# no figure.
set ports {PARK MON_EN}
set sources(PARK)   TEST_EN
set sources(MON_EN) TEST_EN
foreach prefix {TR TC} {
    for {set s 0} {$s < 9} {incr s} {
        set port $prefix$s
        lappend ports $port
        set sources($port) TRIM4
        if { $s != 4 } {
            lappend sources($port) TRIM[expr { $s % 5 }]
        }
    }
}

set worst ""
foreach port $ports {
    foreach delay {max min} {
        set paths [find_timing_paths -path_delay $delay -to [get_ports $port]]
        if { [llength $paths] != 1 } {
            fail "[llength $paths] $delay paths to $port"
        }
        set path [lindex $paths 0]
        set start [get_full_name [get_property $path startpoint]]
        set slack [get_property $path slack]
        if { [lsearch -exact $sources($port) $start] < 0 || ![string is double -strict $slack]
             || abs($slack) > 1e6 } {
            fail "$delay path to $port from '$start' with slack '$slack'"
        }
        puts [format "%s %s %s slack %.4f ns" $corner $delay $port $slack]
        if { $worst eq "" || $slack < $worst } {
            set worst $slack
        }
    }
}

puts "drc = $drc_markers"
puts "antenna = $antenna_nets"
puts "unrouted = $unrouted"
puts [format "slack_ns = %.4f" $worst]
