# array: 16 drawn columns abutted at the cell's pitch
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set cell_height 3.85
set wordline_y 3.42
set columns 16
set pitch 4.8
set left -2.4
set right [expr {($columns - 1) * $pitch + 2.4}]

load column -silent
start_cell array

# Repeated columns, so each blb runs beside the next column's bl (design notes, column pairing)
for {set column 0} {$column < $columns} {incr column} {
    place column [expr {$column * $pitch}] 0
}

# The rows' wordlines, rails and precharge_n meet at the column edges. write_enable and
# sense_enable end inside each column, so they are carried across on metal1 here.
wire m1 0.23 $left -7.375 $right -7.375
wire m1 0.23 $left -15.87 $right -15.87

# ports in the schematic's order
# The bitlines are labelled but are not ports (cells/make_habsram16.py says why).
for {set column 0} {$column < $columns} {incr column} {
    net_label bl$column m2 [expr {$column * $pitch - 2.12}] [expr {8 * $cell_height}]
    net_label blb$column m2 [expr {$column * $pitch + 2.12}] [expr {8 * $cell_height}]
}
for {set row 0} {$row < 16} {incr row} {
    if {$row % 2 == 0} {
        port_label wl$row m1 -1.5 [expr {$cell_height * $row + $wordline_y}]
    } else {
        port_label wl$row m1 -1.5 [expr {$cell_height * ($row + 1) - $wordline_y}]
    }
}
port_label precharge_n m1 -1.0 -0.78
port_label sense_enable m1 -0.4 -15.87
port_label write_enable m1 0 -7.375
for {set column 0} {$column < $columns} {incr column} {
    port_label data$column m1 [expr {$column * $pitch - 0.78}] -9.185
}
for {set column 0} {$column < $columns} {incr column} {
    port_label sa_out$column m2 [expr {$column * $pitch - 0.48}] -13.6
}
for {set column 0} {$column < $columns} {incr column} {
    port_label sa_outb$column m2 [expr {$column * $pitch + 0.48}] -13.6
}
port_label vdd m1 -1.0 $cell_height
port_label vss m1 -1.0 0

finish_cell array
set errors [drc_errors]
puts "array DRC errors: $errors"
if {$errors > 0} {
    exit 1
}
quit -noprompt
