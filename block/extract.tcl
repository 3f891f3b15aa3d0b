# adder8's routed GDS extracted by Magic, with wiring capacitance and no resistance
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc block/extract.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set block $root/build/block
set out $block/extracted

# the GDS carries no instance names, so each placed cell is found by its master, corner and
# orientation in the DEF and renamed after it, and the netlist names nets as bit2/CIN_N
proc components {path} {
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file
    set units ""
    set count ""
    set found {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^UNITS DISTANCE MICRONS (\d+) ;} $line -> units]} {
            continue
        }
        if {[regexp {^COMPONENTS (\d+) ;} $line -> count]} {
            continue
        }
        if {$count eq "" || [llength $found] == $count} {
            continue
        }
        if {![regexp {^\s*- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+) ;\s*$} $line -> name master x y orient]} {
            error "$path:$number: cannot read the component '[string trim $line]'"
        }
        lappend found [list $name $master $x $y $orient]
    }
    if {$units eq ""} {
        error "$path: no UNITS DISTANCE MICRONS"
    }
    if {$count eq "" || [llength $found] != $count} {
        error "$path: no COMPONENTS section of $count placed cells"
    }
    return [list $units $found]
}

# lower-left corner of a placed cell's FIXED_BBOX, from the use's bounding box and the cell's own.
# A mirrored axis takes the far edge of the cell's geometry.
proc corner {placed geometry fixed orient} {
    switch -- $orient {
        0 {set mirror {0 0}}
        180 {set mirror {1 1}}
        0h {set mirror {1 0}}
        180h {set mirror {0 1}}
        default {error "a cell is placed at $orient, which no row allows"}
    }
    set result {}
    foreach axis {0 1} flipped $mirror {
        if {$flipped} {
            set margin [expr {[lindex $geometry [expr {$axis + 2}]] - [lindex $fixed [expr {$axis + 2}]]}]
        } else {
            set margin [expr {[lindex $fixed $axis] - [lindex $geometry $axis]}]
        }
        lappend result [expr {[lindex $placed $axis] + $margin}]
    }
    return $result
}

if {[catch {
    file mkdir $out
    cd $out
    crashbackups stop
    drc off
    lassign [components $block/adder8.def] units placements

    gds read $block/adder8.gds
    if {[lsearch -exact [cellname list allcells] adder8] < 0} {
        error "$block/adder8.gds holds no cell adder8"
    }
    # each row cell's geometry and FIXED_BBOX
    array set geometry {}
    array set fixed {}
    foreach master [cellname list allcells] {
        set box [cellname property $master FIXED_BBOX]
        if {$box ne ""} {
            load $master
            select top cell
            set geometry($master) [select bbox]
            set fixed($master) $box
        }
    }

    # placed cells by master, DEF corner and orientation
    load adder8
    select top cell
    expand
    set scale [expr {[cif scale out] * $units}]
    set orientations {0 N 180 S 0h FN 180h FS}
    array set uses {}
    foreach use [cellname list childinst adder8] {
        select cell $use
        set master [instance list celldef]
        if {![info exists fixed($master)]} {
            continue
        }
        set orient [instance orientation]
        lassign [corner [select bbox] $geometry($master) $fixed($master) $orient] x y
        set key "$master [expr {round($x * $scale)}] [expr {round($y * $scale)}] [dict get $orientations $orient]"
        if {[info exists uses($key)]} {
            error "$use and $uses($key) are both placed as $key"
        }
        set uses($key) $use
    }
    foreach placement $placements {
        lassign $placement name master x y orient
        set key "$master $x $y $orient"
        if {![info exists uses($key)]} {
            error "$block/adder8.def: $name ($key) has no cell in the GDS"
        }
        select cell $uses($key)
        identify $name
        unset uses($key)
    }
    if {[array size uses] > 0} {
        error "the GDS places [array size uses] cells that the DEF lacks, among them [lindex [array names uses] 0]"
    }
    puts "named [llength $placements] cells after $block/adder8.def"

    # the same settings as the cells' own extraction in signoff
    load adder8
    select top cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o adder8.spice
} problem]} {
    puts stderr "extract.tcl: $problem"
    exit 1
}
puts "wrote $out/adder8.spice"
quit -noprompt
