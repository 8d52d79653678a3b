# OpenSTA on the routed block: sta -no_init -exit sta.tcl
# Environment (set by estrel.block.sta.run_sta):
#   BLOCK_LIBS          Liberty files (kit tt first, then ours), space separated
#   BLOCK_VERILOG       routed netlist without tap/fill cells (write_verilog -remove_cells)
#   BLOCK_TOP           top module
#   BLOCK_SPEF          parasitics from OpenRCX (optional, empty to skip)
#   BLOCK_SDC           the block's SDC, written by estrel.block.constraints.write_sdc from
#                       SPEC.md "Block sign-off" (clock, uncertainty, IO delays, input transition,
#                       output load, derates, max_transition, max_fanout)
#   BLOCK_HELD_SDC      where OpenSTA writes back (write_sdc) the constraints it holds after reading
#   BLOCK_REPORT        timing report file (setup and hold paths, slew/cap/fanout violators)
#   BLOCK_ESTREL_CELLS  the Estrel cells of the netlist (flow.estrel_cells), space separated
# No cell, pin or constraint value is written here: the values come from the SDC, each Estrel
# cell's pins from its Liberty cell (data pins: inputs that are not clocks; clock pins; outputs).
foreach lib $::env(BLOCK_LIBS) { read_liberty $lib }
read_verilog $::env(BLOCK_VERILOG)
link_design $::env(BLOCK_TOP)
if {$::env(BLOCK_SPEF) ne ""} { read_spef $::env(BLOCK_SPEF) }
read_sdc $::env(BLOCK_SDC)

# ---------------------------------------------------------------- what OpenSTA holds
# OpenSTA's own statement of every constraint it holds (uncertainty, IO delays, transitions,
# loads, derates, limits), and the clock and port values from its getters in SI units
# (seconds, farads), so that a unit slip between SDC and Liberty shows too.
write_sdc -no_timestamp -digits 6 $::env(BLOCK_HELD_SDC)
foreach clk [all_clocks] {
    set line "ESTREL held_clock [get_name $clk] period_s [sta::Clock_period $clk]"
    foreach rf {rise fall} {
        foreach mm {min max} { append line " transition_${rf}_${mm}_s [sta::Clock_slew $clk $rf $mm]" }
    }
    append line " propagated [get_property $clk is_propagated]"
    append line " sources [join [lmap p [get_property $clk sources] {get_full_name $p}] ,]"
    puts $line
}
foreach port [get_ports *] {
    puts "ESTREL held_port [get_full_name $port] [get_property $port direction]\
 load_f [sta::port_ext_pin_cap $port max]"
}

# ---------------------------------------------------------------- timing and design rules
sta::redirect_file_begin $::env(BLOCK_REPORT)
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_wns -digits 4
report_tns -digits 4
sta::redirect_file_end
puts "ESTREL cells [llength [get_cells *]]"
# worst slack (not clamped at zero) and total negative slack: setup and hold
puts "ESTREL wns_max [format %.4f [worst_slack -max]]"
puts "ESTREL wns_min [format %.4f [worst_slack -min]]"
puts "ESTREL tns_max [format %.4f [total_negative_slack -max]]"
puts "ESTREL tns_min [format %.4f [total_negative_slack -min]]"
# pins over their max_transition / max_capacitance (the lower of the SDC's and the Liberty
# pin's), nets over max_fanout: the counts report_check_types -violators lists
puts "ESTREL violators max_slew [sta::max_slew_violation_count]\
 max_capacitance [sta::max_capacitance_violation_count] max_fanout [sta::max_fanout_violation_count]"

# ---------------------------------------------------------------- per Estrel cell type
# Pin classes of a Liberty cell: {data clock out}; pg_pins and internal pins are not listed.
proc pin_classes {lc} {
    set data {}
    set clock {}
    set out {}
    foreach lp [get_lib_pins -of_objects $lc] {
        set dir [get_property $lp direction]
        set name [get_name $lp]
        if {$dir eq "input"} {
            if {[get_property $lp is_clock] || [get_property $lp is_register_clock]} {
                lappend clock $name
            } else {
                lappend data $name
            }
        } elseif {$dir eq "output" || $dir eq "bidirect"} {
            lappend out $name
        }
    }
    return [list $data $clock $out]
}
# worst of a pin property over pins (pins without a constrained path are left out)
proc worst {pins prop} {
    set w 1e30
    foreach p $pins {
        set s [get_property $p $prop]
        if {[string is double -strict $s]} { set w [expr {min($w, $s)}] }
    }
    return $w
}

set estrel $::env(BLOCK_ESTREL_CELLS)
foreach name $estrel {
    set insts($name) {}
}
# every Estrel instance must be linked to its Liberty cell
foreach c [get_cells -hier *] {
    set lc [get_lib_cells -of_objects $c]
    if {[llength $lc] == 0} { continue }
    set name [get_name $lc]
    if {[lsearch -exact $estrel $name] >= 0} {
        puts "ESTREL inst [get_name $c] $name"
        lappend insts($name) $c
    }
}
foreach name $estrel {
    if {[llength $insts($name)] == 0} { continue }
    lassign [pin_classes [get_lib_cells -of_objects [lindex $insts($name) 0]]] data clock out
    set din {}
    set qout {}
    foreach c $insts($name) {
        foreach p $data { lappend din [get_pins [get_full_name $c]/$p] }
        foreach p $out { lappend qout [get_pins [get_full_name $c]/$p] }
    }
    set line "ESTREL cell $name instances [llength $insts($name)]"
    append line " data [join $data ,] clock [join $clock ,] out [join $out ,]"
    foreach {key pins prop} [list setup $din slack_max hold $din slack_min \
                                 out_setup $qout slack_max out_hold $qout slack_min] {
        set w [worst $pins $prop]
        append line " $key [expr {$w >= 1e29 ? "nan" : [format %.4f $w]}]"
    }
    puts $line
    # the worst paths into this cell type's data pins and out of its outputs, in the report
    sta::redirect_file_append_begin $::env(BLOCK_REPORT)
    puts "\n==== $name ([llength $insts($name)] instances): paths into its data pins [join $data ,] (setup, hold) and through its outputs [join $out ,] (setup, hold) ===="
    if {[llength $din]} {
        report_checks -path_delay max -to $din -fields {slew cap input_pins} -digits 3
        report_checks -path_delay min -to $din -fields {slew cap input_pins} -digits 3
    }
    if {[llength $qout]} {
        report_checks -path_delay max -through $qout -fields {slew cap input_pins} -digits 3
        report_checks -path_delay min -through $qout -fields {slew cap input_pins} -digits 3
    }
    sta::redirect_file_end
}

# ---------------------------------------------------------------- derates, shown
# For setup (max) and hold (min): the worst path that has a cell arc after its startpoint (the
# arc into the startpoint, clock to Q, has no point of its own on the path), timed with the
# SDC's derates, then the same path (through every point) with the derates removed: each
# stage's delay should scale by the late (max) or early (min) factor. Printed per point: pin,
# driver (1: a cell output, the stage into it is a cell arc; 0: a load pin, a net arc), arrival
# derated in seconds, then the plain path's pin and arrival.
# Last in the script: nothing is timed after unset_timing_derate.
proc path_points {path_end} {
    set out {}
    foreach pt [get_property $path_end points] {
        set pin [get_property $pt pin]
        lappend out [list [get_full_name $pin] [sta::Pin_is_driver $pin] [sta::Path_arrival $pt]]
    }
    return $out
}
proc has_cell_arc {points} {
    foreach p [lrange $points 1 end] { if {[lindex $p 1]} { return 1 } }
    return 0
}
# one path per endpoint, every endpoint (there are fewer endpoints than pins)
set endpoint_count [llength [get_pins -hierarchical *]]
foreach mm {max min} {
    set derated($mm) {}
    foreach pe [find_timing_paths -path_delay $mm -group_path_count $endpoint_count \
                    -endpoint_path_count 1 -sort_by_slack] {
        set pts [path_points $pe]
        if {[has_cell_arc $pts]} {
            set derated($mm) $pts
            break
        }
    }
}
unset_timing_derate
foreach mm {max min} {
    if {[llength $derated($mm)] == 0} { continue }
    # every point of the derated path (a pin, or the input port a path starts at)
    set through {}
    foreach p $derated($mm) {
        set obj [get_pins -quiet [lindex $p 0]]
        if {[llength $obj] == 0} { set obj [get_ports [lindex $p 0]] }
        lappend through -through $obj
    }
    set plain [path_points [lindex [find_timing_paths -path_delay $mm {*}$through] 0]]
    foreach d $derated($mm) q $plain {
        lassign $d pin driver arrival
        puts "ESTREL derate $mm $pin $driver $arrival [lindex $q 0] [lindex $q 2]"
    }
}
