# bitcell: 6T cell, vss rail on the bottom edge and vdd rail on the top edge
source [file join [file dirname [info script]] helpers.tcl]
start_cell bitcell

# rails and wordline
wire m1 0.34 -2.4 0 2.4 0
wire m1 0.34 -2.4 4.5 2.4 4.5
wire m1 0.23 -2.4 0.5 2.4 0.5
rect nwell -2.4 2.6 2.4 4.885

# access devices, gate contact on the wordline
device nfet_01v8 0.84 0.15 -1.9 1.195 bottom
device nfet_01v8 0.84 0.15 1.9 1.195 bottom
mcon -1.9 0.5 h
mcon 1.9 0.5 h

# pull-downs and pull-ups share a vertical gate line
device nfet_01v8 1.26 0.15 -0.8 1.405
device nfet_01v8 1.26 0.15 0.8 1.405
device pfet_01v8 1 0.25 -0.8 3.47
device pfet_01v8 1 0.25 0.8 3.47
foreach x {-0.8 0.8} {
    rect poly [expr {$x - 0.075}] 2.1 [expr {$x + 0.075}] 2.45
    rect poly [expr {$x - 0.125}] 2.45 [expr {$x + 0.125}] 2.9
}

# q: drains joined in metal1, local interconnect to the right gate
rect li -1.765 0.9 -0.935 1.1
rect li -1.105 2.0 -0.935 2.395
rect li -1.105 2.225 0.965 2.395
poly_contact 0.8 2.31
mcon -1.02 1.6
mcon -1.07 3.47
rect m1 -1.185 1.455 -0.905 3.615

# qb: drains joined in metal1, local interconnect to the left gate
rect li 0.935 0.9 1.765 1.1
mcon 1.02 1.6
mcon 1.07 3.47
rect m1 0.905 1.455 1.185 3.615
mcon 1.045 2.65
rect li -0.965 2.565 1.13 2.735
poly_contact -0.8 2.65

# bitlines
foreach x {-2.12 2.12} {
    mcon $x 1.195
    via1 $x 1.195
    wire m2 0.28 $x 0 $x 4.5
}

# supply straps in metal3
strap_contact -0.35 4.5
strap_contact 0.35 0
wire m3 0.38 -0.35 0 -0.35 4.5
wire m3 0.38 0.35 0 0.35 4.5

# vss and vdd, with a tap under each supply contact
foreach x {-0.58 0.58} {
    rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.85
    tap p $x 0
}
foreach x {-0.53 0.53} {
    rect li [expr {$x - 0.085}] 3.9 [expr {$x + 0.085}] 4.5
    tap n $x 4.5
}

port_label bl m2 -2.12 2.5
port_label blb m2 2.12 2.5
port_label wl m1 -1.5 0.5
port_label vdd m1 -1.5 4.5
port_label vss m1 -1.5 0
finish_cell bitcell
puts "bitcell DRC errors: [drc_errors]"
