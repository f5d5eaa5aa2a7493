# dummy_row: 16 tied bitcells on dummy_wl, placed on the array's top vss rail
set label_ports 0
source [file join [file dirname [file normalize [info script]]] bitcell.tcl]
set label_ports 1

# tied cell
# The row shares its vss rail with the array's top row, whose bitlines end on that edge, so
# the cell's bitlines are cut back to the contacts. Each contact is then tied in metal1 to the
# node on its side, and q is tied to vss, so the cell holds q = 0 from power-up and neither
# access device carries current while dummy_wl is high.
file delete -force dummy_cell.mag
load bitcell
flatten -nolabels dummy_cell
load dummy_cell
set current_cell dummy_cell
foreach x {-2.12 2.12} {
    box values [expr {$x - 0.2}]um -0.2um [expr {$x + 0.2}]um [expr {$cell_height + 0.2}]um
    erase m2
    erase via1
}
wire m1 0.26 -2.12 2.725 -0.77 2.725
wire m1 0.26 2.12 2.725 0.77 2.725
rect m1 -0.885 0 -0.655 0.96
select top cell
save dummy_cell

start_cell dummy_row
for {set column 0} {$column < 16} {incr column} {
    place dummy_cell [expr {4.8 * $column}] 0
}

port_label dummy_wl m1 -1.5 $wordline_y
port_label vdd m1 -1.0 $cell_height
port_label vss m1 -1.0 0

finish_cell dummy_row
set errors [drc_errors]
puts "dummy_row DRC errors: $errors"
if {$errors > 0} {
    exit 1
}
quit -noprompt
