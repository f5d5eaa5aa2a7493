# bitcell: 6T cell with two storage capacitors, vss rail on the bottom edge and vdd rail on the top edge
source [file join [file dirname [info script]] helpers.tcl]
start_cell bitcell
set cell_height 3.85
set wordline_y 3.42

# rails and wordline
wire m1 0.34 -2.4 0 2.4 0
wire m1 0.34 -2.4 $cell_height 2.4 $cell_height
wire m1 0.23 -2.4 $wordline_y 2.4 $wordline_y
rect nwell -1.115 2.38 1.115 [expr {$cell_height + 0.385}]

# Storage capacitors, W 1.0 and L 1.6 turned so that the gate runs across the outer column. The lower
# source row sits on the vss rail and is shared with the mirrored row, the upper one reaches it in li.
foreach side {-1 1} {
    set x [expr {1.665 * $side}]
    device nfet_01v8 1 1.6 $x 0.945 none 90
    mcon $x 0 h
    set edge [expr {2.1 * $side}]
    rect li [expr {$edge - 0.085}] 0 [expr {$edge + 0.085}] 1.975
}

# pull-downs, each gate joined below its channel to the capacitor beside it
device nfet_01v8 1.26 0.15 -0.53 1.105
device nfet_01v8 1.26 0.15 0.53 1.105
rect poly -1.1 0.2 -0.455 0.4
rect poly 0.455 0.2 1.1 0.4

# The two pull-ups overlap on one source contact, so they share the vdd diffusion.
device pfet_01v8 0.42 0.5 -0.395 2.9
device pfet_01v8 0.42 0.5 0.395 2.9
foreach x {-0.53 0.53} {
    rect poly [expr {$x - 0.075}] 1.8 [expr {$x + 0.075}] 2.6
}

# access devices, gate contact on the wordline
device nfet_01v8 0.84 0.15 -1.9 2.725 top
device nfet_01v8 0.84 0.15 1.9 2.725 top
mcon -1.9 $wordline_y h
mcon 1.9 $wordline_y h

# q: drains joined in metal1, local interconnect to the right gate
mcon -0.77 1.105
mcon -0.77 2.9
rect m1 -0.885 0.96 -0.655 3.045
rect li -1.765 2.7 -0.705 2.87
mcon -0.77 2.01
rect li -0.855 1.925 0.695 2.095
poly_contact 0.53 2.01

# qb: drains joined in metal1, local interconnect to the left gate
mcon 0.77 1.105
mcon 0.77 2.9
rect m1 0.655 0.96 0.885 3.045
rect li 0.705 2.7 1.765 2.87
mcon 0.77 2.35
rect li -0.695 2.265 0.855 2.435
poly_contact -0.53 2.35
# pad filled up to the pull-up gate, since the 0.045 um gap is a poly spacing error
rect poly -0.695 2.35 -0.365 2.6

# bitlines
foreach x {-2.12 2.12} {
    mcon $x 2.725
    via1 $x 2.725
    wire m2 0.28 $x 0 $x $cell_height
}

# supply straps in metal3
strap_contact -0.35 $cell_height
strap_contact 0.35 0
wire m3 0.38 -0.35 0 -0.35 $cell_height
wire m3 0.38 0.35 0 0.35 $cell_height

# vss and vdd, with a tap under each supply contact
foreach x {-0.31 0.31} {
    rect li [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.5
}
rect li -0.395 -0.165 0.395 0.165
tap p 0 0
rect li -0.085 2.9 0.085 $cell_height
tap n 0 $cell_height

port_label bl m2 -2.12 1.5
port_label blb m2 2.12 1.5
port_label wl m1 -1.5 $wordline_y
port_label vdd m1 -1.5 $cell_height
port_label vss m1 -1.5 0
finish_cell bitcell
puts "bitcell DRC errors: [drc_errors]"
