# write_driver: top edge on the precharge's vdd rail, vdd rail again on the bottom edge
source [file join [file dirname [info script]] helpers.tcl]
start_cell write_driver

# rails and wells
wire m1 0.34 -2.4 0 2.4 0
wire m1 0.34 -2.4 -5.0 2.4 -5.0
wire m1 0.34 -2.4 -7.7 2.4 -7.7
rect nwell -2.4 -2.3 2.4 0.4
rect nwell -2.4 -8.085 2.4 -6.4

# cross-coupled pull-ups sharing head, header on the right
device pfet_01v8 0.84 0.15 -0.55 -1.2 top
device pfet_01v8 0.84 0.15 0.55 -1.2 bottom
device pfet_01v8 0.84 0.15 1.6 -1.2 bottom
rect li -0.415 -1.3 0.415 -1.1
mcon 0.33 -1.0 h
mcon 1.38 -1.0 h
wire m1 0.23 0.33 -1.0 1.38 -1.0
rect li 1.735 -0.8 1.905 0.165

# drains to the bitlines, gates across from them
foreach side {-1 1} {
    set x [expr {0.77 * $side}]
    set line [expr {2.12 * $side}]
    mcon $x -1.4 h
    via1 $line -1.4
    wire m1 0.26 $x -1.4 $line -1.4
}
mcon -0.55 -0.46 h
via1 2.12 -0.46
wire m1 0.23 -0.55 -0.46 2.12 -0.46
mcon 0.55 -1.94 h
via1 -2.12 -1.94
wire m1 0.23 -2.12 -1.94 0.55 -1.94

# pull-down stacks, the stack node bridged between two contacts
device nfet_01v8 1.5 0.15 -1.9 -3.45 bottom
device nfet_01v8 1.5 0.15 -1.12 -3.45 top
device nfet_01v8 1.5 0.15 1.9 -3.45 bottom
device nfet_01v8 1.5 0.15 1.12 -3.45 top
rect ndiff -1.535 -4.2 -1.485 -2.7
rect ndiff 1.485 -4.2 1.535 -2.7
foreach x {-2.12 2.12} {
    mcon $x -3.45
    via1 $x -3.45
    wire m2 0.28 $x 0 $x -7.7
}
foreach x {-1.9 1.9} {
    mcon $x -4.475 h
}
wire m1 0.23 -1.9 -4.475 1.9 -4.475
foreach x {-1.12 1.12} {
    mcon $x -2.425 h
}
foreach x {-0.9 0.9} {
    rect li [expr {$x - 0.085}] -5.0 [expr {$x + 0.085}] -4.1
    tap p $x -5.0
}

# data inverter on the left, write_enable inverter on the right
foreach x {-1.0 1.0} {
    device nfet_01v8 0.42 0.15 $x -5.8
    device pfet_01v8 0.42 0.15 $x -6.95
    rect poly [expr {$x - 0.075}] -6.1 [expr {$x + 0.075}] -6.65
    poly_contact $x -6.285
}
rect li -1.165 -6.37 -0.695 -6.2
rect li 0.695 -6.37 1.165 -6.2
foreach x {-0.78 0.78} {
    mcon $x -6.285
    via1 $x -6.285
    rect li [expr {$x - 0.085}] -5.65 [expr {$x + 0.085}] -5.0
    rect li [expr {$x - 0.085}] -7.7 [expr {$x + 0.085}] -7.1
    tap n $x -7.7
}
foreach x {-1.22 1.22} {
    foreach y {-5.8 -6.95} {
        mcon $x $y
        via1 $x $y
    }
}

# data_n up to the bl stack
wire m2 0.26 -1.22 -6.95 -1.22 -2.425
via1 -1.22 -2.425
wire m1 0.23 -1.22 -2.425 -1.12 -2.425

# data up to the blb stack
wire m2 0.26 -0.78 -6.285 -0.78 -3.45
via1 -0.78 -3.45
wire m1 0.26 -0.78 -3.45 0.78 -3.45
via1 0.78 -3.45
wire m2 0.26 0.78 -3.45 0.78 -2.425
via1 0.78 -2.425
wire m1 0.23 0.78 -2.425 1.12 -2.425

# write_enable to the stacks, enable_n up to the header
wire m2 0.26 0.78 -6.285 0.78 -4.475
via1 0.78 -4.475
wire m2 0.26 1.22 -6.95 1.22 -1.94
via1 1.22 -1.94
wire m1 0.23 1.22 -1.94 1.6 -1.94
mcon 1.6 -1.94 h

# vdd taps under the precharge's, supply straps
foreach x {-1.68 1.68} {
    tap n $x 0
}
strap_contact -0.35 0
strap_contact 0.35 -5.0
strap_contact -0.35 -7.7
wire m3 0.38 -0.35 0 -0.35 -7.7
wire m3 0.38 0.35 0 0.35 -7.7

port_label bl m2 -2.12 -5.5
port_label blb m2 2.12 -5.5
port_label data m1 -0.78 -6.285
port_label write_enable m1 0 -4.475
port_label vdd m1 -1.0 -7.7
port_label vss m1 -1.0 -5.0
finish_cell write_driver
puts "write_driver DRC errors: [drc_errors]"
