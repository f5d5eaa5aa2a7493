# column: 16 bitcells over the precharge, write driver and sense amplifier
set label_ports 0
set layout_scripts [file dirname [file normalize [info script]]]
foreach block {bitcell precharge write_driver sense_amp} {
    source [file join $layout_scripts $block.tcl]
}
set label_ports 1
start_cell column

# cells in rows that share rails, xcell0 next to the precharge
for {set row 0} {$row < 16} {incr row} {
    if {$row % 2 == 0} {
        place bitcell 0 [expr {$cell_height * $row}]
    } else {
        place bitcell 0 [expr {$cell_height * ($row + 1)}] v
    }
}

place precharge 0 0
place write_driver 0 -2.9
place sense_amp 0 -10.6

# ports in the schematic's order
port_label bl m2 -2.12 [expr {8 * $cell_height}]
port_label blb m2 2.12 [expr {8 * $cell_height}]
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
port_label data m1 -0.78 -9.185
port_label sa_out m2 -0.48 -13.6
port_label sa_outb m2 0.48 -13.6
port_label vdd m1 -1.0 $cell_height
port_label vss m1 -1.0 0

finish_cell column
set errors [drc_errors]
puts "column DRC errors: $errors"
if {$errors > 0} {
    exit 1
}
quit -noprompt
