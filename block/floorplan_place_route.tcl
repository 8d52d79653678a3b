# Estrel block: floorplan, place and route the voting pipeline with OpenROAD.
#
# openroad -exit -no_init -threads 2 floorplan_place_route.tcl
# Environment (set by estrel/block/flow.py):
#   FLOW_HOME      OpenROAD-flow-scripts flow folder (platforms/sky130hd)
#   BLOCK_NETLIST  flat structural Verilog of the block (Yosys-elaborated vote_pipeline.v)
#   BLOCK_TOP      top module name
#   BLOCK_LEF      our LEF (defines SITE estrel_dbl and the Estrel cells' MACROs)
#   BLOCK_OUT      output folder
#   BLOCK_UTIL     target core utilisation (0..1), e.g. 0.35
#   BLOCK_STRAP    met4 strap pitch in um
#   BLOCK_RCX_RULES OpenRCX rules file of the corner being run (estrel.block.constraints:
#                  the sign-off corner table, $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.*)
#   BLOCK_LIBS     Liberty files (kit tt, ours) and BLOCK_SDC the block's SDC (as STA reads
#                  them): hold repair after placement
set P $::env(FLOW_HOME)/platforms/sky130hd
set out $::env(BLOCK_OUT)

read_lef $P/lef/sky130_fd_sc_hd.tlef
read_lef $P/lef/sky130_fd_sc_hd_merged.lef
read_lef $::env(BLOCK_LEF)
foreach lib $::env(BLOCK_LIBS) { read_liberty $lib }
read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK_TOP)

# ---------------------------------------------------------------- floorplan
# A square core for the wanted utilisation, snapped so that it holds a whole number of
# double rows (5.44 um) and sites (0.46 um). The core starts on an even hd row, so every
# estrel_dbl row starts on a VGND rail, as the double-height cells (VGND|VPWR|VGND) need.
# The area is summed over the netlist's masters (kit and Estrel alike, whatever their width),
# and the core is at least twice the widest cell wide, so a wide cell (the sa style, about
# 23 sites) always finds room in a row.
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set area 0.0
set widest 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set w [expr {double([$m getWidth]) / $dbu}]
    set area [expr {$area + $w * [$m getHeight] / $dbu}]
    set widest [expr {max($widest, $w)}]
}
set side [expr {sqrt($area / $::env(BLOCK_UTIL))}]
set core_w [expr {0.46 * ceil(max($side, 2 * $widest) / 0.46)}]
set core_h [expr {5.44 * max(2, ceil($side / 5.44))}]
set margin_x 5.52
set margin_y 5.44
set die_w [expr {$core_w + 2 * $margin_x}]
set die_h [expr {$core_h + 2 * $margin_y}]
initialize_floorplan \
    -die_area [list 0 0 $die_w $die_h] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_w}] [expr {$margin_y + $core_h}]] \
    -site unithd -additional_sites {estrel_dbl}
puts "ESTREL floorplan cell_area [format %.2f $area] core [format %.2f $core_w] [format %.2f $core_h]\
 die [format %.2f $die_w] [format %.2f $die_h] widest [format %.2f $widest]"
source $P/make_tracks.tcl

place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 0.92

# ---------------------------------------------------------------- taps
# Kit taps go into the unithd rows only (the estrel_dbl rows get none: tapcell skips them);
# a double-height cell is tapped by the taps of the two hd rows it covers.  In tapcell's
# checkerboard the two hd rows of a double row hold taps "distance" apart, so the widest
# cell must fit between two taps: distance at least its width plus a tap and a site (the
# flow's usual 14 um otherwise). Magic's latch-up rules on the merged block check the reach.
set tap_distance [expr {max(14.0, 0.46 * ceil(($widest + 0.46 + 0.46) / 0.46))}]
puts "ESTREL tap_distance [format %.2f $tap_distance]"
tapcell -distance $tap_distance -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1

# ---------------------------------------------------------------- power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins {met4}
# met1 rails follow the hd rows (the double rows share the same rail positions)
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
# vertical met4 straps tie every row's rails into one VPWR and one VGND net
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch $::env(BLOCK_STRAP) \
    -offset [expr {$::env(BLOCK_STRAP) / 4.0}] -extend_to_core_ring
add_pdn_connect -grid grid -layers {met1 met4}
# pdngen's -followpins treats an estrel_dbl row like a single-height row (VGND at the
# bottom, VPWR at the top, swapped for FS rows) and so puts VPWR on rails that are VGND
# in the hd rows: a VPWR/VGND short. The dbl rows are taken out while the grid is built and
# put back unchanged afterwards: the hd rows alone give the right rails at the same places.
set dbl_rows {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq "estrel_dbl"} {
        lappend dbl_rows [list $row [$row getName] [$row getSite] {*}[$row getOrigin] \
            [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    }
}
foreach r $dbl_rows { odb::dbRow_destroy [lindex $r 0] }
pdngen
foreach r $dbl_rows {
    lassign $r - name site x y orient dir num spacing
    odb::dbRow_create $block $name $site $x $y $orient $dir $num $spacing
}
puts "ESTREL rows: [llength $dbl_rows] estrel_dbl rows restored after pdngen"

# ---------------------------------------------------------------- place
global_placement -density [expr {min(0.9, $::env(BLOCK_UTIL) + 0.2)}] -skip_io
# Design rules: the limits of the Liberty pins (our cells' max_capacitance, the kit's) and
# the SDC's, with a margin for the routed wires over the placement estimate; repair_design
# buffers a net that would exceed them (an output port's load plus its wire, say).
read_sdc $::env(BLOCK_SDC)
source $P/setRC.tcl        ;# the platform's wire RC per layer, for the placement estimate
estimate_parasitics -placement
repair_design -cap_margin 30 -slew_margin 20
global_connect
detailed_placement
optimize_mirroring
# Hold: a register whose hold is positive (the pulsed latch listens until its pulse ends)
# can be raced by a fast driver on the same clock edge; repair_timing puts kit delay cells
# in front of such pins where the slack (the SDC's hold uncertainty included) is below 0.
# Where hold is met nothing is inserted.
estimate_parasitics -placement
repair_timing -hold -hold_margin 0.02
global_connect
detailed_placement
check_placement -verbose

# ---------------------------------------------------------------- route
# Small block: no CTS; STA times the clock as ideal.
# Signals on met1-met3: met4 holds the PDN straps, and a signal stepping met2 -> met3 ->
# met4 leaves a met3 patch below met3.6's 0.24 um2 that the detailed router reports clean
# but Magic and KLayout do not (seen with the mixed tspc/sa voter rows).
set_routing_layers -signal met1-met3 -clock met1-met3
set_global_routing_layer_adjustment met1-met3 0.2
global_route -congestion_iterations 30
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64 -verbose 0
# parasitics for STA: OpenRCX with the kit's rules of the corner's RC (nom for tt), as the
# sign-off table says; the file holds one model, index 0
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BLOCK_RCX_RULES)
puts "ESTREL rcx_rules $::env(BLOCK_RCX_RULES)"
write_spef $out/$::env(BLOCK_TOP).spef
# fill after routing: fill cells carry no pins, the router does not care
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
check_placement -verbose

# ---------------------------------------------------------------- write
write_def $out/$::env(BLOCK_TOP).def
write_db $out/$::env(BLOCK_TOP).odb
set drop [list]
foreach inst [$block getInsts] {
    set mname [[$inst getMaster] getName]
    if {[string match sky130_fd_sc_hd__tap* $mname] || [string match sky130_fd_sc_hd__fill_* $mname]} {
        lappend drop $mname
    }
}
set drop [lsort -unique $drop]
# for STA: signal connections only; for LVS: with the power pins
write_verilog -remove_cells $drop $out/$::env(BLOCK_TOP).v
write_verilog -include_pwr_gnd -remove_cells $drop $out/$::env(BLOCK_TOP).pg.v
set nd [llength [[ord::get_db_block] getInsts]]
puts "ESTREL done: $nd instances (with taps and fill)"
