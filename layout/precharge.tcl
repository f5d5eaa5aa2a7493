# precharge: top edge on the array's vss rail, vdd rail on the bottom edge
source [file join [file dirname [info script]] helpers.tcl]
start_cell precharge

wire m1 0.34 -2.4 -2.9 2.4 -2.9
rect nwell -2.4 -3.3 2.4 -0.5

# pull-ups and equaliser, gate contacts on top
device pfet_01v8 1.26 0.15 -1.9 -1.73 top
device pfet_01v8 1.26 0.15 1.9 -1.73 top
device pfet_01v8 0.42 0.15 0 -1.31 top
foreach x {-1.9 0 1.9} {
    mcon $x -0.78 h
}
wire m1 0.23 -2.4 -0.78 2.4 -0.78

# bitlines to the equaliser
foreach side {-1 1} {
    set x [expr {2.12 * $side}]
    mcon $x -1.31
    via1 $x -1.31
    mcon [expr {0.22 * $side}] -1.31
    wire m1 0.26 $x -1.31 [expr {0.22 * $side}] -1.31
    wire m2 0.28 $x 0 $x -2.9
}

# vdd
foreach x {-1.68 1.68} {
    rect li [expr {$x - 0.085}] -2.9 [expr {$x + 0.085}] -2.3
    tap n $x -2.9
}
strap_contact -0.35 -2.9
wire m3 0.38 -0.35 0 -0.35 -2.9
wire m3 0.38 0.35 0 0.35 -2.9

port_label bl m2 -2.12 -2.5
port_label blb m2 2.12 -2.5
port_label precharge_n m1 -1.0 -0.78
port_label vdd m1 -1.0 -2.9
finish_cell precharge
puts "precharge DRC errors: [drc_errors]"
