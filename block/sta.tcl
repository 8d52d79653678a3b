# OpenSTA on the routed block: sta -no_init -exit sta.tcl
# Environment (set by estrel/block/flow.py):
#   BLOCK_LIBS          Liberty files (kit tt first, then ours), space separated
#   BLOCK_VERILOG       routed netlist without tap/fill cells (write_verilog -remove_cells)
#   BLOCK_TOP           top module
#   BLOCK_SPEF          parasitics from OpenROAD (optional, empty to skip)
#   BLOCK_PERIOD        clock period in ns
#   BLOCK_REPORT        timing report file (setup and hold paths, slew/cap violators)
#   BLOCK_ESTREL_CELLS  the Estrel cells of the netlist (flow.estrel_cells), space separated
# No cell or pin name is written here: each Estrel cell's pins are read from its Liberty cell
# (data pins: inputs that are not clocks; clock pins; outputs).
foreach lib $::env(BLOCK_LIBS) { read_liberty $lib }
read_verilog $::env(BLOCK_VERILOG)
link_design $::env(BLOCK_TOP)
if {$::env(BLOCK_SPEF) ne ""} { read_spef $::env(BLOCK_SPEF) }

# No CTS in this small block: the clock is ideal (zero latency, 20 ps uncertainty).
create_clock -name clk -period $::env(BLOCK_PERIOD) [get_ports clk]
set_clock_uncertainty 0.02 [get_clocks clk]
set_clock_transition 0.05 [get_clocks clk]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 0.2 -clock clk $inputs
set_output_delay 0.2 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.005 [all_outputs]

sta::redirect_file_begin $::env(BLOCK_REPORT)
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -violators
report_wns -digits 4
report_tns -digits 4
sta::redirect_file_end
puts "ESTREL cells [llength [get_cells *]]"
# worst slack (not clamped at zero): setup and hold
puts "ESTREL wns_max [format %.4f [worst_slack -max]]"
puts "ESTREL wns_min [format %.4f [worst_slack -min]]"
puts "ESTREL tns_max [format %.4f [total_negative_slack -max]]"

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
