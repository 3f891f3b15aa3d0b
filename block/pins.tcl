set cell $::env(PINS_CELL)
set out $::env(PINS_OUT)
read_lef $::env(PINS_TECH_LEF)
read_lef $::env(PINS_SITE_LEF)
read_lef $::env(PINS_CELL_LEF)

set master [[ord::get_db] findMaster $cell]
if {$master == "NULL"} {
    error "$::env(PINS_CELL_LEF) holds no macro $cell"
}

# netlist of the cell alone, each signal pin on a port of its own
set ports {}
set declarations {}
foreach term [$master getMTerms] {
    if {[$term getSigType] != "SIGNAL"} {
        continue
    }
    set name [$term getName]
    lappend ports $name
    lappend declarations "  [dict get {INPUT input OUTPUT output INOUT inout} [$term getIoType]] $name;"
}
set connections {}
foreach port $ports {
    lappend connections ".$port\($port\)"
}
set netlist [open $out/top.v w]
puts $netlist "module top ([join $ports {, }]);"
puts $netlist [join $declarations "\n"]
puts $netlist "  $cell cell ([join $connections {, }]);"
puts $netlist "endmodule"
close $netlist
read_verilog $out/top.v
link_design top

# one row of the cell's width, with 16 sites and 2 rows of room on every side for the ports' wires
proc microns {value} {
    return [format %.3f [ord::dbu_to_microns $value]]
}
set site [$master getSite]
set core_x [expr {16 * [$site getWidth]}]
set core_y [expr {2 * [$site getHeight]}]
set die_x [expr {[$master getWidth] + 2 * $core_x}]
set die_y [expr {[$master getHeight] + 2 * $core_y}]
initialize_floorplan -site $::env(PINS_SITE) \
    -die_area [list 0 0 [microns $die_x] [microns $die_y]] \
    -core_area [list [microns $core_x] [microns $core_y] [microns [expr {$die_x - $core_x}]] [microns [expr {$die_y - $core_y}]]]

# the kit's tracks, with the template's in their place where it gives them. The template's offsets
# are taken from the cell's origin, which sits at the core's, so they are moved by the core's corner.
set tracks {}
set script [open $::env(PINS_KIT_TRACKS)]
foreach line [split [read $script] "\n"] {
    if {[lindex $line 0] == "make_tracks"} {
        dict set tracks [lindex $line 1] [dict create {*}[lrange $line 2 end]]
    }
}
close $script
set corner [dict create x $core_x y $core_y]
foreach {layer axis pitch offset} $::env(PINS_TRACKS) {
    if {![dict exists $tracks $layer]} {
        error "$::env(PINS_KIT_TRACKS) makes no tracks on $layer"
    }
    set step [ord::microns_to_dbu $pitch]
    set moved [expr {([ord::microns_to_dbu $offset] + [dict get $corner $axis]) % $step}]
    dict set tracks $layer -${axis}_pitch [microns $step]
    dict set tracks $layer -${axis}_offset [microns $moved]
}
dict for {layer values} $tracks {
    puts "make_tracks $layer $values"
    make_tracks $layer {*}$values
}

place_inst -name cell -origin [list [microns $core_x] [microns $core_y]] -status FIRM

# a cell with no signal pin has nothing to reach
if {$ports != {}} {
    place_pins -hor_layers met3 -ver_layers met2
    set_routing_layers -signal met1-met3
    pin_access
    global_route -guide_file $out/route.guide
    detailed_route -or_seed 1 -droute_end_iter 64 -output_drc $out/drc.rpt
}

puts "pins: ports $ports"
set reached {}
foreach port $ports {
    set net [[ord::get_db_block] findNet $port]
    if {$net != "NULL" && [$net getWire] != "NULL"} {
        lappend reached $port
    }
}
puts "pins: reached $reached"
