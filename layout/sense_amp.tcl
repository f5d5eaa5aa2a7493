# sense_amp: top edge on the write driver's vdd rail, vss rail on the bottom edge
source [file join [file dirname [info script]] helpers.tcl]
start_cell sense_amp

# rails and well
wire m1 0.34 -2.4 0 2.4 0
wire m1 0.34 -2.4 -10.95 2.4 -10.95
rect nwell -2.4 -5.7 2.4 0.4
foreach x {-0.78 0.78} {
    tap n $x 0
}

# latch pull-ups, gates crossed over in metal1
device pfet_01v8 1 0.15 -0.7 -1.1 bottom
device pfet_01v8 1 0.15 0.7 -1.1
rect poly 0.625 -1.7 0.775 -2.37
poly_contact 0.7 -2.37
foreach x {-0.92 0.92} {
    rect li [expr {$x - 0.085}] -0.6 [expr {$x + 0.085}] 0.165
}
mcon -0.7 -1.92 h
via1 0.48 -1.92
wire m1 0.23 -0.7 -1.92 0.48 -1.92
mcon 0.7 -2.37 h
via1 -0.48 -2.37
wire m1 0.23 -0.48 -2.37 0.7 -2.37

# isolation pair and its dummies tied to vdd
device pfet_01v8 2 0.15 -0.7 -3.95 bottom
device pfet_01v8 2 0.15 0.7 -3.95 bottom
foreach x {-1.75 1.75} {
    device pfet_01v8 2 0.15 $x -3.95 top
    rect li [expr {$x - 0.305}] -4.97 [expr {$x + 0.305}] 0.165
    mcon $x 0 h
}
foreach side {-1 1} {
    set x [expr {0.92 * $side}]
    set line [expr {2.12 * $side}]
    mcon $x -4.4
    via1 $line -4.4
    wire m1 0.26 $x -4.4 $line -4.4
    wire m2 0.28 $line 0 $line -10.95
}
foreach x {-0.7 0.7} {
    mcon $x -5.27 h
}
wire m1 0.23 -0.7 -5.27 0.7 -5.27

# sense pair sharing the tail contact, dummies tied to vss
# The gate contacts mirror the pull-ups', so each output carries one poly extension.
device nfet_01v8 2 0.3 -0.295 -7.575
device nfet_01v8 2 0.3 0.295 -7.575 top
rect poly -0.445 -6.6 -0.145 -5.85
poly_contact -0.295 -5.85
foreach x {-1.5 1.5} {
    device nfet_01v8 2 0.3 $x -7.575 top
    rect li [expr {$x - 0.38}] -10.95 [expr {$x + 0.38}] -6.13
    tap p $x -10.95
}
mcon 0.295 -6.3 h
via1 -0.48 -6.3
wire m1 0.23 -0.48 -6.3 0.295 -6.3
mcon -0.295 -5.85 h
via1 0.48 -5.85
wire m1 0.23 -0.295 -5.85 0.48 -5.85

# The strap above couples to the upper gate crossover only, so a sense_enable stub is drawn
# below the lower one. Its spacing was set from the extraction to give sa_out and sa_outb
# the same coupling to sense_enable.
via1 0 -6.98
wire m1 0.23 -0.7 -6.98 0.7 -6.98

# sa_out and sa_outb on metal2
foreach side {-1 1} {
    foreach y {-1.1 -3.95} {
        mcon [expr {0.48 * $side}] $y
        via1 [expr {0.48 * $side}] $y
    }
    set x [expr {0.59 * $side}]
    mcon $x -7.575
    via1 $x -7.575
    wire m2 0.26 [expr {0.48 * $side}] -1.1 [expr {0.48 * $side}] -7.575
}

# tail
# Drawn as two parallel halves of 1 um so that its vss contacts reach the dummies' rail
# in local interconnect around the gate contact. LVS merges the halves.
device nfet_01v8 1 0.15 -0.22 -9.6 bottom
device nfet_01v8 1 0.15 0.22 -9.6 bottom
rect li -0.085 -9.15 0.085 -8.5
rect poly -0.385 -10.54 0.385 -10.21
rect li -0.385 -10.46 0.385 -10.29
mcon 0 -10.375 h
via1 0 -10.375
wire m2 0.26 0 -5.27 0 -10.375
via1 0 -5.27
rect li 0.355 -9.7 1.2 -9.5
rect li -1.2 -9.7 -0.355 -9.5

# supply straps
strap_contact -0.35 0
strap_contact 0.35 -10.95
wire m3 0.38 -0.35 0 -0.35 -10.95
wire m3 0.38 0.35 0 0.35 -10.95

port_label bl m2 -2.12 -3.0
port_label blb m2 2.12 -3.0
port_label sense_enable m1 -0.4 -5.27
port_label sa_out m2 -0.48 -3.0
port_label sa_outb m2 0.48 -3.0
port_label vdd m1 -1.0 0
port_label vss m1 -1.0 -10.95
finish_cell sense_amp
puts "sense_amp DRC errors: [drc_errors]"
