# core: the drawn blocks placed as the floorplan has them, for the layout picture and a DRC
# check of their abutments. Each block is checked by LVS in its own configuration; the core
# as a whole is not, since the decoder and control that join it are not drawn yet.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set cell_height 3.85
foreach block {array wordline_driver dummy_row replica_column} {
    load $block -silent
}
start_cell core

place array 0 0
for {set row 0} {$row < 16} {incr row} {
    if {$row % 2 == 0} {
        place wordline_driver -2.4 [expr {$cell_height * $row}]
    } else {
        place wordline_driver -2.4 [expr {$cell_height * ($row + 1)}] v
    }
}

# dummy row on the array's top vss rail, with its own driver
place dummy_row 0 [expr {16 * $cell_height}]
place wordline_driver -2.4 [expr {16 * $cell_height}]

# The replica column's periphery wells need 1.27 um from the array's, so the column stands 0.8 um
# further out than its own dummy_wl stub reaches, and the stub is carried over the gap.
place replica_column 78.2 0
wire m1 0.23 74.3 [expr {16 * $cell_height + 3.42}] 75.3 [expr {16 * $cell_height + 3.42}]

finish_cell core
set errors [drc_errors]
puts "core DRC errors: $errors"
if {$errors > 0} {
    exit 1
}
quit -noprompt
