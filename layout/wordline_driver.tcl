# wordline_driver: one row's driver, right edge on the array's left edge, rails on the row's rails
set label_ports 0
source [file join [file dirname [file normalize [info script]]] bitcell.tcl]
set label_ports 1

# A folded kit transistor, drawn by the kit's generator with nf fingers and no gate contacts.
# min_allc 0 keeps the generator from interleaving gate contacts, since the fingers are joined
# by a poly bar drawn here. Contacts up to metal1 go on the odd diffusion strips only, which
# are the drains here, while the even strips reach the rails in li.
proc fingers {kind w l nf x y} {
    global current_cell finger_centre finger_pitch
    set name [string map {. p} "${kind}_w${w}_l${l}_nf$nf"]
    if {![info exists finger_centre($name)]} {
        clear_cell $name
        set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
            [list w $w l $l nf $nf guard 0 viasrc 100 viadrn 0 viagate 0 topc 0 botc 0 min_allc 0]]
        sky130::sky130_fd_pr__${kind}_draw $params
        set extent [channel_extent $kind]
        set finger_centre($name) [list [expr {([lindex $extent 0] + [lindex $extent 2]) / 2}] \
            [expr {([lindex $extent 1] + [lindex $extent 3]) / 2}]]
        if {$nf > 1} {
            set span [magic::i2u [expr {[lindex $extent 2] - [lindex $extent 0]}]]
            set finger_pitch($name) [expr {($span - $l) / ($nf - 1)}]
        } else {
            set finger_pitch($name) [expr {$l + 0.29}]
        }
        save $name
        load $current_cell
    }
    box values 0 0 0 0
    getcell $name 0 child {*}$finger_centre($name) parent ${x}um ${y}um

    # strip centres, left to right
    set strips {}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        lappend strips [expr {$x + ($strip - $nf / 2.0) * $finger_pitch($name)}]
    }
    return $strips
}

start_cell wordline_driver
set left -9.8
set right 0.0

# Every n diffusion ends at y 1.38 and every p diffusion starts at 2.03. The generator's nwell
# reaches 0.31 um below a p diffusion, so this is the closest pair that keeps it 0.34 um from
# the n diffusion, and it leaves room for a poly bar that joins each stage's fingers.
set n_top 1.38
set p_bottom 2.03
set bar_bottom 1.51
set bar_top 1.9
set gate_y 1.705

# rails and well
wire m1 0.34 $left 0 $right 0
wire m1 0.34 $left $cell_height $right $cell_height
rect nwell $left 1.72 -0.25 [expr {$cell_height + 0.385}]

# Stage centres, with the input contact 0.35 um left of each stage's diffusion. The output
# stage's p diffusion ends 0.45 um from the right edge to keep the well clear of the bitcell.
set stage_x {-7.945 -5.985 -2.555}
set contact_x {-8.93 -6.96 -5.01}

# Each stage's devices: kind, finger width, length, fingers, offset of the drawn centre.
# xn1 and xn3 are offset so that a drain strip lines up with one of the p drains above.
set stages {
    {{pfet_01v8 0.84 0.2 2 0} {nfet_01v8 0.42 0.15 1 -0.22}}
    {{pfet_01v8 0.63 0.15 2 0} {nfet_01v8 1.05 0.15 2 0}}
    {{pfet_01v8 1.4 0.2 8 0} {nfet_01v8 1.05 0.15 3 -0.25}}
}

foreach stage {0 1 2} {
    set x [lindex $stage_x $stage]
    set gate_left [lindex $contact_x $stage]
    set gate_right $x
    set drains($stage) {}
    foreach spec [lindex $stages $stage] {
        lassign $spec kind w l nf offset
        set centre [expr {$x + $offset}]
        if {$kind eq "pfet_01v8"} {
            set y [expr {$p_bottom + $w / 2.0}]
            set rail $cell_height
        } else {
            set y [expr {$n_top - $w / 2.0}]
            set rail 0
        }
        set strips [fingers $kind $w $l $nf $centre $y]

        # even strips to the rail in li, odd strips to the stage output in metal1
        foreach {source drain} $strips {
            rect li [expr {$source - 0.085}] [expr {min($y, $rail)}] \
                [expr {$source + 0.085}] [expr {max($y, $rail)}]
            mcon $source $rail h
            if {$drain ne ""} {
                lappend drains($stage) [list $drain $y]
            }
        }

        # rightmost gate edge, for the bar
        set half_finger [expr {([lindex $strips end] - [lindex $strips 0]) / 2.0 - 0.145}]
        set gate_right [expr {max($gate_right, $centre + $half_finger)}]
    }

    # poly bar and input contact
    rect poly [expr {$gate_left - 0.165}] $bar_bottom $gate_right $bar_top
    poly_contact $gate_left $gate_y
    mcon $gate_left $gate_y h
}

# First and second stage drains to the next stage's input along the gate track
foreach stage {0 1} {
    set first_drain [lindex $drains($stage) 0 0]
    foreach drain $drains($stage) {
        lassign $drain x y
        set first_drain [expr {min($first_drain, $x)}]
        wire m1 0.23 $x $y $x $gate_y
    }
    wire m1 0.23 $first_drain $gate_y [lindex $contact_x [expr {$stage + 1}]] $gate_y
}

# The output drains meet the wordline, which leaves the right edge on the bitcell's
# wordline track. The p drains reach it in their own contact metal.
set first_drain 0
foreach drain $drains(2) {
    lassign $drain x y
    set first_drain [expr {min($first_drain, $x)}]
    if {$y < $gate_y} {
        wire m1 0.23 $x $y $x $wordline_y
    }
}
wire m1 0.23 [expr {$first_drain - 0.115}] $wordline_y $right $wordline_y

# select_n enters on the left
wire m1 0.23 $left $gate_y [lindex $contact_x 0] $gate_y

# Substrate taps between the n diffusions. Well taps go at the left and over the first two
# stages, since the output stage's p diffusion comes too close to the vdd rail for one.
foreach x {-9.35 -7.205 -4.515 -1.1} {
    tap p $x 0
}
foreach x {-9.35 -7.455 -5.505} {
    tap n $x $cell_height
}

port_label select_n m1 [expr {$left + 0.2}] $gate_y
port_label wl m1 -0.2 $wordline_y
port_label vdd m1 -1.0 $cell_height
port_label vss m1 -1.0 0
finish_cell wordline_driver
set errors [drc_errors]
puts "wordline_driver DRC errors: $errors"

# Two rows of drivers against the first column, the odd row flipped as in the array
set label_ports 0
start_cell wordline_driver_abutment
place wordline_driver -2.4 0
place wordline_driver -2.4 [expr {2 * $cell_height}] v
place bitcell 0 0
place bitcell 0 [expr {2 * $cell_height}] v
select top cell
save wordline_driver_abutment
set abutment_errors [drc_errors]
puts "wordline_driver abutment DRC errors: $abutment_errors"

if {$errors > 0 || $abutment_errors > 0} {
    exit 1
}
quit -noprompt
