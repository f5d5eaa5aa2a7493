# replica_column: 16 bitcells on replica_bl beside the array's right edge, precharge and trip gate below
set label_ports 0
source [file join [file dirname [file normalize [info script]]] bitcell.tcl]
set label_ports 1
start_cell replica_column

# The top rows pull replica_bl on dummy_wl, the rest are idle with wl on vss. Keep this in
# step with cells/replica_column.spice.
set pulling 12
set rows 16
set dummy_wl_x 3.2

# cells in rows that share rails, as in the column
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2 == 0} {
        set base [expr {$cell_height * $row}]
        set sense 1
        place bitcell 0 $base
    } else {
        set base [expr {$cell_height * ($row + 1)}]
        set sense -1
        place bitcell 0 $base v
    }
    set vss_y $base
    set vdd_y [expr {$base + $sense * $cell_height}]
    set wl_y [expr {$base + $sense * $wordline_y}]

    # qb tied to vdd, so every cell holds a zero on the bitline side
    via1 0.77 [expr {$base + $sense * 2.9}]
    via1 0.77 $vdd_y
    wire m2 0.26 0.77 [expr {$base + $sense * 2.9}] 0.77 $vdd_y

    if {$row >= $rows - $pulling} {
        wire m1 0.23 2.4 $wl_y $dummy_wl_x $wl_y
        via1 $dummy_wl_x $wl_y
    } else {
        wire m1 0.23 2.4 $wl_y 2.86 $wl_y
        wire m1 0.34 2.4 $vss_y 2.86 $vss_y
        wire m1 0.26 2.73 $vss_y 2.73 $wl_y
    }
}

# blb held at vdd
for {set row 0} {$row < $rows} {incr row 2} {
    via1 2.12 [expr {$cell_height * ($row + 1)}]
}

# dummy_wl: a stub that meets the dummy row's wordline over the gap to the array, and a
# metal2 line down to the pulling cells and the precharge gate
set top_wl_y [expr {$cell_height * $rows + $wordline_y}]
wire m1 0.23 -3.0 $top_wl_y $dummy_wl_x $top_wl_y
via1 $dummy_wl_x $top_wl_y
set precharge_gate_y -2.65
wire m2 0.28 $dummy_wl_x $top_wl_y $dummy_wl_x $precharge_gate_y

# foot: rails and well
wire m1 0.34 -2.4 -5.4 2.4 -5.4
rect nwell -2.4 -5.9 2.4 -2.05
strap_contact -0.35 -5.4
wire m3 0.38 -0.35 0 -0.35 -5.4

# replica precharge, gate on dummy_wl
device pfet_01v8 1.26 0.15 -1.6 -3.6 top
mcon -1.82 -3.6
wire m1 0.26 -2.12 -3.6 -1.82 -3.6
via1 -2.12 -3.6
mcon -1.6 $precharge_gate_y h
via1 -1.6 $precharge_gate_y
wire m2 0.28 -1.6 $precharge_gate_y $dummy_wl_x $precharge_gate_y
rect li -1.465 -5.4 -1.295 -4.2
tap n -1.38 -5.4

# trip gate, pull-down on top, gates joined in poly and taken to replica_bl in li
device nfet_01v8 0.42 0.15 0.6 -1.3 bottom
device pfet_01v8 2.1 0.2 0.6 -3.6 top
rect poly -0.2 -2.1 0.765 -1.9
poly_contact -0.2 -2.0
wire li 0.17 -2.12 -2.0 -0.2 -2.0
mcon -2.12 -2.0
via1 -2.12 -2.0
wire m2 0.28 -2.12 0 -2.12 -3.6

# trip: both drains on the left
mcon 0.38 -1.3
mcon 0.355 -3.6
wire m1 0.23 0.37 -3.6 0.37 -1.3

# sources: pull-down in li up to the cells' vss rail, pull-up down to vdd
rect li 0.735 -1.3 0.905 0
mcon 0.82 0 h
rect li 0.76 -5.4 0.93 -4.6
tap n 0.845 -5.4

# ports in the schematic's order
port_label dummy_wl m1 -2.7 $top_wl_y
port_label trip m1 0.37 -2.4
port_label vdd m1 -1.0 -5.4
port_label vss m1 -1.0 0

finish_cell replica_column
set errors [drc_errors]
puts "replica_column DRC errors: $errors"
if {$errors > 0} {
    exit 1
}
quit -noprompt
