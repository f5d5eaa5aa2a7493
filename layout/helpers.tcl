# Drawing procedures shared by the layout scripts, with coordinates in microns

set layout_dir [file dirname [file normalize [info script]]]
set build_dir [file normalize [file join $layout_dir .. build layout]]
file mkdir $build_dir
cd $build_dir
snap internal

# The kit's search path holds SRAM cells named like ours, so only the build folder is read.
path search .

# Load a cell and empty it, as an earlier build may have left it on disk
proc clear_cell {name} {
    load $name -silent
    select top cell
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
    box values 0 0 0 0
}

proc start_cell {name} {
    global current_cell
    set current_cell $name
    clear_cell $name
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Straight wire of a given width between two points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } else {
        error "wire from $x1 $y1 to $x2 $y2 is not straight"
    }
}

# Square centred on x y
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Poly contact with its poly and local interconnect pads
proc poly_contact {x y} {
    square poly $x $y 0.33
    square pc $x $y 0.17
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# Local interconnect to metal1; the pad is long along axis h or v
proc mcon {x y {axis v}} {
    square li $x $y 0.17
    square mcon $x $y 0.17
    if {$axis eq "h"} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
}

# Metal1 to metal2; the metal1 pad is long along x, the metal2 pad along y
proc via1 {x y} {
    square via1 $x $y 0.26
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# Supply strap contact from a metal1 rail up to metal3
proc strap_contact {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    square via2 $x $y 0.28
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# Substrate (p) or well (n) tap with its contact up to metal1
proc tap {kind x y} {
    if {$kind eq "p"} {
        square psd $x $y 0.41
        square psc $x $y 0.17
    } else {
        square nsd $x $y 0.41
        square nsc $x $y 0.17
    }
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon $x $y h
}

# Bounding box of the channels in the cell being edited, in internal units
proc channel_extent {kind} {
    select top cell
    box values -100um -100um 100um 100um
    select clear
    select area [expr {[string match n* $kind] ? "nfet" : "pfet"}]
    set extent [select bbox]
    select clear
    return $extent
}

# A kit transistor, drawn once into a cell of its own by the kit's generator and placed with
# its channel centred on x y and turned by orient. The generator draws the gate contact on the top
# or bottom, or none.
proc device {kind w l x y {gate none} {orient 0}} {
    global current_cell device_centre
    set name [string map {. p} "${kind}_w${w}_l${l}_$gate"]
    if {![info exists device_centre($name)]} {
        clear_cell $name
        set top [expr {$gate eq "top"}]
        set bottom [expr {$gate eq "bottom"}]
        set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
            [list w $w l $l guard 0 viasrc 0 viadrn 0 viagate 0 topc $top botc $bottom]]
        sky130::sky130_fd_pr__${kind}_draw $params
        set extent [channel_extent $kind]
        set device_centre($name) [list [expr {([lindex $extent 0] + [lindex $extent 2]) / 2}] \
            [expr {([lindex $extent 1] + [lindex $extent 3]) / 2}]]
        save $name
        load $current_cell
    }
    box values 0 0 0 0
    getcell $name $orient child {*}$device_centre($name) parent ${x}um ${y}um
}

# Place a drawn block with its origin at x y
proc place {name x y {orient 0}} {
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent ${x}um ${y}um
}

# Port labels are drawn only when a block is checked on its own
if {![info exists label_ports]} {
    set label_ports 1
}

# A net name without a port, for probes in the extracted netlist
proc net_label {name layer x y} {
    global label_ports
    if {!$label_ports} {
        return 0
    }
    square $layer $x $y 0.2
    label $name c $layer
    return 1
}

proc port_label {name layer x y} {
    if {[net_label $name $layer $x $y]} {
        port make
    }
}

# Magic's full-rule DRC on a flat copy of the cell being edited, as the GDS is judged
proc drc_errors {} {
    global current_cell
    select top cell
    flatten -nolabels ${current_cell}_flat
    load ${current_cell}_flat
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set total [drc list count total]
    if {$total > 0} {
        foreach {rule boxes} [drc listall why] {
            puts "DRC: $rule at [lrange $boxes 0 3]"
        }
    }
    load $current_cell
    cellname delete ${current_cell}_flat
    return $total
}

proc finish_cell {name} {
    select top cell
    save $name
    gds write $name
}
