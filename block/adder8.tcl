# adder8 on SITE lifta_hv, from netlist to routed database and DEF
# usage: openroad -exit -no_init block/adder8.tcl, from the project's root

set out build/block
file mkdir $out
# two threads, the cores of the CI machine
set_thread_count 2
set lef_folder build/hv/lef
set library lifta_hv

# libraries
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $lef_folder/$library.site.lef
foreach lef [lsort [glob $lef_folder/${library}__*.lef]] {
    read_lef $lef
}
read_verilog block/adder8.v
link_design adder8

# floorplan: seven rows of 168 sites, with room for the taps and fills
initialize_floorplan -site $library -die_area {0 0 90.24 36.63} -core_area {4.8 4.07 85.44 32.56}

# tracks of the hv template; li1 carries the pins only
make_tracks li1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met1 -x_offset 0.185 -x_pitch 0.37 -y_offset 0.185 -y_pitch 0.37
make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48
make_tracks met3 -x_offset 0.37 -x_pitch 0.74 -y_offset 0.37 -y_pitch 0.74
make_tracks met4 -x_offset 0.48 -x_pitch 0.96 -y_offset 0.48 -y_pitch 0.96
make_tracks met5 -x_offset 1.665 -x_pitch 3.33 -y_offset 1.665 -y_pitch 3.33

# taps at both ends of every row and, staggered from row to row, every 20 um, so that each
# p diffusion lies within 15 um of an n tap in its merged well (LU.3) and the widest adder fits
# between two taps of a row
tapcell -distance 20 -tapcell_master ${library}__tap_1 -endcap_master ${library}__tap_1

# power grid on the met1 rails, with met4 straps
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 20.16 -offset 10.08
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# pins on the die edge
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2

# placement. At density 0.7, c4n (bit 3's carry out, which also feeds the skip mux) stays within
# its 22 fF max_capacitance; at 0.55 and 0.5 the mux was placed far enough from bit 4 to pass it.
set_routing_layers -signal met1-met5
global_placement -density 0.7 -skip_initial_place
detailed_placement
optimize_mirroring
check_placement -verbose

# fills close every gap, so the wells, hvi and implants run unbroken along each row
filler_placement "${library}__fill_1 ${library}__fill_2"
check_placement -verbose

# routing
global_route -congestion_iterations 50
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64 -verbose 0

write_db $out/adder8.odb
write_def $out/adder8.def
write_verilog $out/adder8.v

# a violation that the detailed router leaves fails the block; the database is kept to look at
set drc [open $out/route_drc.rpt]
set left [regexp -all {violation type} [read $drc]]
close $drc
if {$left > 0} {
    puts stderr "adder8: detailed routing left $left violations, see $out/route_drc.rpt"
    exit 1
}
