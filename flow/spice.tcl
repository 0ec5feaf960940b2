# Run by flow/run.sh: RESULTS_DIR and SPICE_OUT come from the environment.

proc fail { message } {
    puts stderr "flow netlist: $message"
    exit 1
}

foreach name {RESULTS_DIR SPICE_OUT PDK_ROOT} {
    if { ![info exists ::env($name)] || $::env($name) eq "" } {
        fail "$name is not set"
    }
}
set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set odb_file $::env(RESULTS_DIR)/6_final.odb
foreach file [list $kit_spice $odb_file] {
    if { ![file readable $file] } {
        fail "$file is missing"
    }
}

# KIT PIN ORDER
# Each cell's pin order, and whether it holds any device, is read from the
# kit's own subcircuit.
set stream [open $kit_spice]
set text [regsub -all {\n\+} [read $stream] " "]
close $stream
set cell ""
foreach line [split $text "\n"] {
    set line [string trim $line]
    if { [regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins] } {
        set cell $name
        set pin_order($cell) [regexp -all -inline {\S+} $pins]
        set has_devices($cell) 0
    } elseif { [regexp -nocase {^\.ends} $line] } {
        set cell ""
    } elseif { $cell ne "" && $line ne "" && ![string match {\**} $line] } {
        set has_devices($cell) 1
    }
}

# SUPPLIES
set supply_net(VPWR) VDD
set supply_net(VPB)  VDD
set supply_net(VGND) VSS
set supply_net(VNB)  VSS

read_db $odb_file
set block [ord::get_db_block]

# PORTS
# Subcircuit pin order after the supplies: inputs, then PARK and MON_EN, then
# the trim switches by segment.
set ports {TEST_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PARK MON_EN}
foreach prefix {TR TC} {
    for {set s 0} {$s < 9} {incr s} {
        lappend ports $prefix$s
    }
}

foreach port $ports {
    set bterm [$block findBTerm $port]
    if { $bterm eq "NULL" || [[$bterm getNet] getName] ne $port } {
        fail "port $port is missing or not on its own net"
    }
}

set lines {}
set left_out {}
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if { ![info exists pin_order($master)] } {
        fail "$master is not in $kit_spice"
    }
    if { !$has_devices($master) } {
        lappend left_out $master
        continue
    }
    set name [$inst getName]
    set nets {}
    foreach pin $pin_order($master) {
        set iterm [$inst findITerm $pin]
        if { $iterm eq "NULL" } {
            fail "$name ($master) has no pin $pin"
        }
        set net [$iterm getNet]
        set net_name [expr { $net eq "NULL" ? "" : [$net getName] }]
        if { [info exists supply_net($pin)] } {
            if { $net_name ne $supply_net($pin) } {
                fail "$name/$pin is on '$net_name', not $supply_net($pin)"
            }
        } elseif { $net_name eq "" } {
            set net_name ${name}_${pin}_open
        }
        lappend nets $net_name
    }
    lappend lines [list $name "X$name [join $nets] $master"]
}

set left_out [lsort -unique $left_out]
if { [llength $lines] == 0 } {
    fail "no cell with devices in $odb_file"
}

# NETLIST
set stream [open $::env(SPICE_OUT) w]
puts $stream "* Generated from the routed test_ctrl by make flow (flow/run.sh); not edited by hand."
puts $stream "* Cells without devices are left out: [join $left_out {, }]."
puts $stream ".subckt test_ctrl VDD VSS [join $ports]"
foreach entry [lsort -index 0 $lines] {
    puts $stream [lindex $entry 1]
}
puts $stream ".ends test_ctrl"
close $stream
