# habsram16

habsram16 is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 for an automotive
microcontroller. It is built from the kit's nfet_01v8 and pfet_01v8 and sky130_fd_sc_hd cells.
Its headline figure is a critical charge that keeps 85% of its fresh value after ten years of
NBTI aging, from -40 to 125 C and 1.62 to 1.98 V.

A rising clk edge starts a self-timed cycle. One word is one row, so the 16 columns each have
their own sense amplifier and write driver, and a replica bitline ends the cycle, so its
length does not depend on the clock's duty cycle.

```
   clk cs we addr[3:0] din[15:0]
    |   |  |     |        |
 +--v---v--v-----v--------v-----------------------------+ wl_enable +----------------+
 | control: cycle flop, 21 input flops, enable buffers  |---------->| replica_timer  |
 |                                                      |<----------| dummy row,     |
 +--+------------+-------------+-------------+----------+   trip,   | replica bitline|
    | wl_enable  | precharge_n | write_enable| sense_enable dummy_wl| and trip gate  |
    | row_addr   |             | data[15:0]  | (reads only)         +----------------+
 +--v----------+ |   +---------v-------------v----------+
 | row_decoder | +-->| array, 16 columns: precharge,    |
 | (hd gates)  |     | 16 cells, write_driver, sense_amp|
 +--+----------+     +----------------+-----------------+
    | select_n x16                    | sa_out, sa_outb
 +--v--------------+                  v
 | wordline_driver |-- wl[15:0]     gated by sense_enable into
 +-----------------+                hd nor2 latches --> dout[15:0]
```

The registered address (row_addr) feeds the decoder, so the pins may move once the hold time
after the edge has passed. The macro has no feedback amplifier and no self-biased block, so
there is no loop stability or start-up of a bias to show. The one state that must start itself
is the cycle flop, which clears itself through the replica path if it powers up set.
macro_startup starts the macro with the flop's slave latch set through its own internal nodes
and shows the clear within one replica cycle, no wordline pulse after it, and a clean write and
read of 0xAAAA and 0x5555 at two addresses. macro_function also ramps vdd from 0 and idles two
cycles with cs low before its test, and no wordline pulse occurs in those cycles.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | rising edge starts a cycle, 50 MHz |
| cs | input | chip select, active high, sampled at the rising edge; setup 0.2 ns, hold 0.5 ns |
| we | input | write enable, active high, sampled; setup 0.2 ns, hold 0.5 ns |
| addr3..addr0 | input | word address, sampled; setup 0.2 ns, hold 0.5 ns |
| din15..din0 | input | write data, sampled; setup 0.2 ns, hold 0.5 ns |
| dout15..dout0 | output | read data, valid at most 5 ns after the rising edge of a read, held until the next read |
| vdd, vss | supply | 1.62 to 1.98 V |

cs, we, addr and din must be stable from 0.2 ns before to 0.5 ns after the rising clk edge at
the pins. CI checks this window at the pins in macro_function at every corner, and in
macro_window, the same program in ten cycles, at the fnsp_cold crossing (fnsp_hot's process,
-40 C, 1.62 V) and on two mismatch samples at ss_cold. Each input of their stimulus holds the
level that an edge samples only inside the window and sits at the opposite level everywhere
else. The bench's sky130_fd_sc_hd__buf_2 drivers delay each pin by their own amount, the clk
driver most, since it also clocks the 16 dout load flops, so each deck first runs a transient to
just past the first edge, measures every driver's rising and falling delay there, and moves the
sources before the full transient: an entry into the window by the clk driver's delay less the
fastest input driver's for its edge, an exit by the clk driver's delay less the slowest's. The
sources aim 20 ps inside the window, because the pin crossings read from the simulator's time
points move by up to 17 ps, and the post step reads from the pins the widest setup and hold
that any input had (rows window_pin_setup and window_pin_hold, at most 0.2 and 0.5 ns). The
pins therefore see 0.175 to 0.2 ns of setup and 0.475 to 0.5 ns of hold. Besides the
checkerboards, macro_function writes and reads the solid words 0x0000 and 0xFFFF, and two
deselected cycles hold cs and we high outside the window, so that a cs captured late or early
would write a word that a later read checks (one such cycle in macro_window). An input captured
outside the window shows as a bit error (row setup_time) or as a wordline pulse on a row other
than the addressed one or in a deselected cycle (row hold_time). macro_power and macro_standby
move their inputs 1 ns after each edge.

The setup and hold searches (benches setup_search and hold_search, `make setup-hold`) find each
input group's setup and hold for either data edge on the whole macro. An input counts as
captured only when the access is correct: the right word written, the right dout, and no other
wordline above 10% of vdd. The searches take about 54 CPU-minutes over the five corners, so
they stay out of CI, and sweeps/setup_hold.toml adds them to the project's configuration.
doc/setup_hold.csv holds their last run, `make setup-hold SETUP_HOLD_JOBS=1` on the circuits
and benches of commit 79316dc: a worst setup of -0.009 ns (fnsp_hot) and a worst hold of
0.393 ns (ss_cold), found to 0.12 ns, within the port table's 0.2 and 0.5 ns. The run took 78
minutes beside other simulations; its CPU time was not measured. Its figures are the pin
offsets of the trial edges that passed. The searches take the column and the replica leaves
extracted, the array as 16 copies of the extracted column, the wordline drivers from their
schematic and the kit gates extracted from their layouts. Each pin goes straight to its flop's
D, and the flops clock through the clock buffer after the clk pin, so an input may arrive a
little after the edge and must be held longer (design notes, "Setup lost to the input
buffers").

## Bitcell

The cell is a 6T cell with a storage capacitor on each node, drawn under the kit's logic rules
at 4.8 x 3.85 um (layout/bitcell.tcl). The column places 16 cells at a 3.85 um row pitch with
mirrored rows, and its 4.8 um width matches the precharge, write driver and sense amplifier, so
the array tiles the column at 4.8 um and puts one wordline driver in each 3.85 um row.

| Device | W/L (um) | Why |
|---|---|---|
| pull-up, pfet_01v8 | 0.42/0.5 | weak, so what it restores during a strike is a small share of the critical charge and aging moves it little; low leakage at ff_hot |
| pull-down, nfet_01v8 | 1.26/0.15 | wide for low threshold mismatch, which sets the read SNM spread |
| access, nfet_01v8 | 0.84/0.15 | threshold sigma near 24 mV; 12.8 times the pull-up's current or more for writing |
| storage capacitor, nfet_01v8 | 1.0/1.6 | gate on the node, source, drain and body on vss: about 13 fF while the node is high, which is the node a strike pulls down |

A strike flips the cell when it takes the struck node past the other inverter's trip point, so
the critical charge is the charge stored on the node plus what the pull-up restores while the
pulse lasts. Aging weakens only the second part. The first cell (pull-up 1.0/0.25, no
capacitor) restored about half of its charge at tau 90 ps and kept 0.904 of it when aged. The
capacitors store more and the weak pull-up restores less, so the cell keeps 0.958 or more at
every corner, against the specification's 0.85 and 0.93 ("within 7%") in Impact of NBTI Aging
on the Single-Event Upset of SRAM Cells (Section III). The project row aged_ratio_robust holds
it at 0.95. The trials that chose the sizes are in the design notes ("Aged ratio of the first
cell").

The cell gave up the following for the ratio, each against the first cell:

* Read SNM: 152.6 mV at fnsp_hot against 206.7 mV. The weaker pull-up is the only change that
  the butterfly sees. It is still 2.5 times the 60 mV limit.
* Write speed of the rising side: at ss_cold the side that rises crosses vdd/2 0.92 ns after
  the wordline, 0.13 ns before the self-timed wordline falls, and settles on the pull-up after
  it. The falling side, which decides the write, crosses in 0.32 ns (design notes, "Writing
  the capacitor cell within the self-timed pulse").
* Recovery from a strike just short of the critical charge: at ss_cold both nodes can sit
  near 0.6 V for over 10 ns before the cell settles, so the Qcrit search runs such a step for
  40 ns.
* Simulation cost: 512 more devices. A whole-macro run on 16 extracted columns held 3.2 GiB
  against 2.9 GiB, which limits how many run at once in CI (3.3 GiB on the drawn core).

It gained a fresh critical charge of 29 to 39 fC on the extracted column (17 to 21 fC before),
a write margin of 588 mV (473 mV before) and a cell 0.65 um shorter. The two stored states
keep the same critical charge within 0.2% (29.19 and 29.13 fC at ss_cold), and the standby
leakage at ff_hot moved from 0.495 to 0.502 uA.

## Drawn core

The analog core is drawn with Magic from the kit's device generators, checked by DRC and LVS,
and simulated as extracted (capacitance only) in every macro bench. The row decoder, the
control and the output stage are netlists of sky130_fd_sc_hd gates, not drawn yet. Every
bench simulates those gates, and its own drivers and loads, as Magic extracts them from the
kit's cell layouts (capacitance only), so each gate carries its drawn junctions and in-cell
wiring. signoff/habsram16.toml lists each gate for that, and the command benches stop when
one comes without its junction areas. The nets between the gates carry estimated wire
capacitance until the periphery is routed.

| Block | Layout | Size (um) | Own configuration and row | Figure (CI run of a064189) |
|---|---|---|---|---|
| column | layout/column.tcl | 4.8 x 83.8 | signoff/column.toml: write and read of the farthest cell | 0 errors at every corner |
| array, 16 columns | layout/array.tcl | 76.8 x 83.8 | signoff/array.toml: column 7's farthest cell read beside falling neighbours | 0 bit errors at every corner |
| wordline_driver, one a row | layout/wordline_driver.tcl | 9.8 x 3.85 (row pitch) | signoff/wordline_driver.toml: wl rise and fall into a row, 0.15 ns | 0.125 and 0.124 ns at ss_cold |
| dummy_row, replica_column | layout/dummy_row.tcl, layout/replica_column.tcl | 76.8 x 3.85 and 6.4 x 71.1 with its foot | signoff/replica_timer.toml: dummy_wl to trip, 0.18 ns | 0.163 ns at ss_cold |

The columns are repeated, not mirrored, so the blb of one column runs 0.28 um from the bl of the
next on metal2 for the column's whole height. The extraction puts 8.7 fF between them, out of
19.9 fF of wire on an inner bitline (14.5 fF on a column drawn alone). A grounded line between
the columns does not fit in the cell's 4.8 um, so the array keeps the coupling, and its own
bench measures it. Read under 0xFFFF, where a falling blb lies beside column 7's held-high bl,
the split at sense_enable is 0.806 (ss_cold) to 0.893 (ff_hot) of the drawn column's alone, and
under the harmless 0xAAAA it is 1.003 to 1.006. The falling bitline is near vss by then, so the
split is still over 1.2 V, and no bit is lost (design notes, "Array layout and column
pairing").

![Core layout](doc/core_layout.png)

`make core-png` places the blocks as the floorplan has them (drivers on the left, the dummy row
on top, the replica column on the right) and checks the assembly's DRC, which is clean. The
assembly covers 93.8 x 87.7 um (8226 um^2) from the drivers' left edge to the replica column's
right and from the sense amplifiers' foot to the dummy row. It is not checked by LVS as a whole,
since the decoder and control that join its blocks are not drawn yet.

Which netlist each bench sees:

| Bench | Core blocks |
|---|---|
| macro_function, macro_power, macro_standby, macro_startup | extracted array, wordline drivers, dummy row and replica column |
| column_sense | the column extracted alone, with the extracted replica leaves and the schematic wordline drivers of its read slice |
| qcrit_fresh | the column extracted alone |
| model_check | the column extracted alone in its block decks and 16 copies of it in its whole-macro read, with the extracted replica leaves and the schematic wordline drivers |
| cell_snm, cell_write, qcrit_aging, aging_calibration | the schematic cell |

The macro benches on 16 copies of the extracted column, on the extracted core, and on the
extracted core with the kit gates extracted from their layouts (the first two took the kit
gates from the kit's SPICE, which has no junction areas):

| Figure | Limit | Extracted column, CI run of b7e25d8 | Extracted core, CI run of a064189 | Extracted core and kit gates, CI run of 259628e |
|---|---|---|---|---|
| read_access, clk to dout (worst, ss_cold) | 5 ns | 2.641 ns | 2.770 ns | 3.348 ns |
| read_access at tt | | 1.598 ns | 1.622 ns | 1.967 ns |
| function, bit errors at five corners | 0 | 0 | 0 | 0 |
| setup_time and hold_time, bit errors and wrong-row pulses in the window | 0 | 0 | 0 | 0 (window at the pins) |
| supply_current at tt | 250 uA | 173.9 uA | 176.1 uA | 216.5 uA |
| standby_leakage at ff_hot (stretch) | 1 uA | 0.502 uA | 0.650 uA | 0.676 uA |
| startup_clears (worst, ss_cold) | 4 ns | 1.587 ns | 1.684 ns | 2.059 ns |
| array_crosstalk, bit errors | 0 | | 0 | 0 |

The kit gates' junctions and in-cell wiring add 0.6 ns to the read at ss_cold, most of it in
the row path (design notes, "Kit gates without their layouts"). They also took the output
latch's latch_n from a nor2_1 to a nor2_4 (design notes, "Falling dout behind a nor2_1"). A
buf_2 put ahead of every input flop for the hold of a window timed at the drivers' sources cost
setup once the window was placed at the pins, and is gone (design notes, "Input hold on the
drawn gates" and "Setup lost to the input buffers"). The supply current rises with the gates'
junctions, and standby with their leakage.

The read is 0.13 ns slower at ss_cold. At tt the array alone made it 16 ps faster and the
drawn drivers and replica leaves 40 ps slower (design notes, "Macro benches on the drawn
core"); how the ss_cold change splits was not traced. The drawn dummy wordline carries 56
access gates and 47 fF of wire against a real row's 32 gates and 22 fF, so it rises later, and
twelve pulling cells (six before) keep dummy_wl to trip within 10% of its budget. Standby rises
with the wider output stage that the drawn driver needed for its 0.15 ns rise and with the
replica's 32 drawn cells; the split between the two was not measured.

## Results

The macro benches simulate the drawn core as Magic extracts it (capacitance only), and the
benches of one column take the column extracted alone ("Drawn core" above says which sees
which). Every bench takes the sky130_fd_sc_hd gates as Magic extracts them from the kit's cell
layouts. The figures are from the CI run of commit 259628e (`.ci/run` on a clean clone under
`taskset -c 0,1`), which ended SIGNOFF PASS on all five configurations with their planted
faults caught, and doc/datasheet.md is generated from it (`make datasheet`).

| Row | Limit | Figure | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| function_tt: bit errors at 50 MHz, checkerboards and solid words | 0 | 0 of 576 | tt | extracted core, extracted kit gates | met |
| function: bit errors at every corner | 0 | 0 of 576 | all five | extracted core, extracted kit gates | met |
| read_access: clk to dout, each dout on a dfxtp_1 D pin and 10 fF | 5 ns | 3.348 ns | ss_cold | extracted core, extracted kit gates | met |
| sense_margin: sigma of offset over split, 40 samples | 0.1667 | 0.00720 | snfp_cold | extracted column | met |
| read_snm: worst aged cell, mean - 3 sigma, 40 samples | 60 mV | 152.6 mV | fnsp_hot | schematic cell | met |
| write_margin: mean - 3 sigma, 40 samples | 150 mV | 588.3 mV | snfp_cold | schematic cell | met |
| qcrit_fresh: tau 33 ps, worse state, farthest cell of the column | 4 fC | 29.1 fC | ss_cold | extracted column | met |
| qcrit_aged_ratio: worst of 3 cases and 3 tau | 0.85 | 0.958 | snfp_cold | schematic cell | met |
| supply_current: alternating write and read, 50 MHz, each write storing the word its row already holds and each read moving all 16 dout bits (writes that flip cells were not run) | 250 uA | 216.5 uA | tt | extracted core, extracted kit gates | met |
| standby_leakage (stretch): 125 C, ff, 1.98 V | 1 uA | 0.676 uA | ff_hot | extracted core, extracted kit gates | met |
| model_access: model against a whole-macro read | 15% | 0.77% | ss_cold | model, extracted column and kit gates | met |
| bist_bench: controller against the reference, disagreements | 0 | 0 | (RTL) | model | met |
| bist_reset: unknown outputs after reset | 0 | 0 | (RTL) | RTL | met |
| bist_setup_slack: slow and fast Liberty, 5% derate, 50 MHz | 0 ns | 11.83 ns | slow Liberty | routed controller | met |
| bist_hold_slack: slow and fast Liberty, 5% derate | 0 ns | 0.170 ns | fast Liberty | routed controller | met |
| bist_route: routing violations | 0 | 0 | | routed controller | met |

The specification asks for the cell benches (read SNM, write margin) and the aged critical
charge on the schematic cell, and for read access, the sense margin and the fresh critical
charge on the extracted column. The project's own rows all hold in the same run:

| Row | Limit | Figure |
|---|---|---|
| aged_ratio_robust: aged ratio at every corner | 0.95 or more | 0.958 (snfp_cold) |
| setup_time: bit errors with every input valid only in the stated window at the pins | 0 | 0 at every corner |
| hold_time: wrong-row and deselected wordline pulses in the same stimulus | 0 | 0 at every corner |
| window_pin_setup, window_pin_hold: widest setup and hold at the pins in macro_function | 0.2 and 0.5 ns | 0.185 ns (snfp_cold) and 0.481 ns (fnsp_hot) |
| window_bit_errors, window_wrong_row, window_pin_setup and window_pin_hold at fnsp_cold: macro_window at the crossing | 0, 0, 0.2 and 0.5 ns | 0, 0, 0.175 and 0.489 ns |
| the same four rows on two mismatch samples at ss_cold (_mismatch) | 0, 0, 0.2 and 0.5 ns | 0, 0, 0.179 and 0.486 ns |
| wordline_once_per_edge, wordline_every_cycle | one pulse an active cycle | 1 and 1 |
| no_wrong_row, idle_after_power_up | 0 | 0 and 0 |
| aging_shift_covers_drop: pull-up current drop for 60 mV at ss_cold | 10% or more | 17.9% |
| access_over_pull_up | 1 or more | 12.8 (ff_hot) |
| startup_clears, startup_no_extra_pulse, startup_bit_errors | 4 ns, 0, 0 | 0.93 to 2.06 ns, 0, 0 |
| startup_bit_errors_tt, the row that fault_missing_read reruns | 0 | 0 |
| model_access_drawn_gates: model against a read on the extracted kit gates, ss_cold | 15% | 0.77% |
| read path budgets at ss_cold | see the model's table | all within 95% of their budgets |

Read access at each corner, with each dout driving a sky130_fd_sc_hd__dfxtp_1 D pin and 10 fF
of wire (macro_function, the same run):

| Corner | tt | ss_cold | ff_hot | fnsp_hot | snfp_cold |
|---|---|---|---|---|---|
| read_access (ns) | 1.967 | 3.348 | 1.520 | 2.362 | 2.482 |

The worst aged ratio comes from case 1a (one pull-up aged, its own node struck) at tau 90 ps at
every corner: 0.960 at tt, 0.961 at ss_cold, 0.968 at ff_hot, 0.961 at fnsp_hot and 0.958 at
snfp_cold. The fresh schematic cell needs 24.8 to 33.5 fC at tau 3 ps and 27.1 to 38.6 fC at
tau 90 ps over the corners, and the farthest cell of the extracted column 29.1 (ss_cold) to
39.3 fC (ff_hot) at tau 33 ps, since its storage nodes also carry about 2 fF of wiring. At tt
the figures of `make qcrit` are in doc/qcrit_tt.csv. doc/datasheet.md plots them at every
corner, with the ratio against the reference paper's 7%.

On the column extracted alone the bitlines split by 1.48 to 1.69 V at sense_enable, and the
sense offset sigma over 40 samples is 9.7 to 11.1 mV (6.6 to 9.0 mV on the earlier cell's
column in the CI run of eafe767), so the split is over 120 sigma at every corner. In the array a
falling neighbour takes the split down to 0.81 of that at worst (array_crosstalk), which still
leaves it over 100 sigma. The rise of the offset sigma has not been traced; the sense amplifier
did not change, while the bitlines are shorter and the other columns' loads changed with the
cell.

The access times in CI are about 5% longer than the converged figure, because the macro
benches keep ngspice's default truncation error to fit CI's time (design notes, "Time step of
the macro benches"). model_check runs at a tight truncation error, and its whole-macro read
at ss_cold takes 3.198 ns against macro_function's 3.348 ns in the same run. model_check's
read has 16 copies of the extracted column in place of the extracted array.

Two recorded sweeps outside CI were run again on the circuits without the input buffers, with
the drawn core and the kit gates extracted in their whole-macro benches. doc/power_corners.csv
(`make power-corners POWER_CORNERS_JOBS=2` on the circuits and benches of 79316dc, 33 minutes
and 61.4 CPU-minutes beside other simulations) gives a supply current of 186.9 (ss_cold) to
257.5 uA (ff_hot) and a standby leakage of 0.015 (ss_cold) to 0.676 uA (ff_hot). The current
at ff_hot is over the 250 uA that the specification states at the typical corner alone (design
notes, "Supply current at the fast corner"). doc/crossings.rst (`make crossings`, run in parts
with `--only` and `--crossing` beside other simulations on the circuits and benches of
bc3341f; its time was not measured) runs each block's shortest bench at the temperature and
supply crossings beyond the five corners, macro_window among them, which applies the stated
window at the pins. Every row holds at every crossing: no bit error and no wrong row under
the window, with 0.175 to 0.182 ns of setup and 0.478 to 0.490 ns of hold at the pins. The
aging calibration, whose 10% drop the specification places at the slow corner and 1.62 V
alone, gives 10.9 to 19.7% there, where the first cell's column missed it at two crossings.
The standby figure holds the kit gates' junction leakage as their extracted layouts give it.

CI's time is over both of its aims, and both stand on `signoff/pending` (ci_time and ci_cpu),
which CI prints. CI may run on a machine with two cores, where it must end within 90 minutes.
The clean-clone run of commit 259628e under `taskset -c 0,1` ended SIGNOFF PASS on all five
configurations in 155.9 minutes and 308.6 CPU-minutes, over CI's 120 minutes and the 90-minute
bar. Other simulations (the setup and hold searches, the crossings and the power sweep) ran on
the machine's other six cores for most of it, so its times are not a clean measure; the run of
6f5c061, before macro_window and the placement of the sources, took 108.8 minutes and 215.2
CPU-minutes alone. Runs of one tree differ by up to 20% on
this machine. The macro's configuration sets
the length. A whole-macro run holds 3.46 to 3.53 GiB, nearly all of it in the kit's expanded
transistor subcircuits, so only five such runs fit in memory at once on 8 cores beside the
array's bench (design notes, "Memory of a
kit device in ngspice"). The CPU table in the design notes shows where the time goes and the
attempts made on it.

![Column layout](doc/column_layout.png)

## Behavioural model

model/habsram16.sv is a real-number SystemVerilog model with the macro's ports. It takes the
access time and the critical charge of each stored state from a parameter file named by the
plusarg `+habsram16_params=PATH`, one `name value` pair a line:

| Parameter | Meaning |
|---|---|
| access_ns | clk edge of a read to dout, in ns |
| qcrit_q1_fc | critical charge of a cell that holds 1 (q high), tau 33 ps, in fC |
| qcrit_q0_fc | critical charge of a cell that holds 0, in fC |

A missing or unreadable file, a missing, repeated or unknown name, or a value outside 0.05 to
20 ns or 0.1 to 1000 fC stops the simulation. A write stores din at the edge, and a read puts
the word on dout access_ns after its edge, where it stays until the next read. An edge with cs,
we or addr unknown makes dout unknown, and every word unknown if it may have been a write. The
task `strike(address, bit, charge_fc)` flips the bit exactly when the charge exceeds the
critical charge of the state it holds, and prints what it did.

The model_check bench makes its own parameters at each corner. The row path, the self-timed
path and the column with the output stage behind it each run in a deck of their own, on the
extracted column and with the kit gates extracted from their layouts, with their real load
(figures from the CI run of 259628e):

| Block | Deck | Budget | ss_cold |
|---|---|---|---|
| clk pin to wordline | control, decoder, 16 wordline drivers, 16 columns, replica as wl_enable's load | 2.2 ns | 2.021 ns |
| clk pin to dummy wordline | the same deck | 2.2 ns | 2.068 ns |
| dummy wordline to trip | replica timer, control's sense gate, 16 columns reading a row | 0.2 ns | 0.167 ns |
| trip to sense_enable | the same deck | 0.6 ns | 0.344 ns |
| sense_enable to sense output | 16 columns reading their farthest cell, sense_enable placed at the composed delay after the wordline | 0.3 ns | 0.088 ns |
| sense output to dout | output gates, latches and inverters in the same deck, behind the real sense outputs | 0.6 ns | 0.506 ns |

The access time is the dummy wordline path plus the worse of the two states' sense and dout
edges. The critical charges come from the Qcrit search on the column's farthest cell. The bench
writes the parameter file in its run folder, runs the model in Icarus (tb/model_access_tb.sv),
and compares the model's access with an independent read of the whole macro, whose kit gates
are extracted too. In the CI run of 259628e the model was within 0.05% (tt) to 0.77%
(ss_cold, 3.173 against 3.198 ns) of the macro, and the cell's critical charge was 29.19
and 29.13 fC for q = 1 and q = 0 at ss_cold. Project rows hold each block to its budget at
ss_cold. The two clk paths keep 6% (dummy wordline) and 8% (wordline) of their budget there,
and every other block at least 15%. At ff_hot the sense latch settles before sense_enable
reaches 50%, so the sense delay is -0.0004 ns there, and the composition still holds within
0.48%. The replica timer and column_sense's other columns carry the
drawn column's wire as `make wire-loads` gives it (14.5 fF of bitline and 1.40 fF of wordline a
column at tt). The planted fault fault_model_figure gives control a clkinv_2 for the
sense_enable driver, and trip to sense_enable then takes 0.823 ns at ss_cold in the same run.

## March C- self-test

rtl/march_controller.sv runs March C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0;
up r0) over the 16 words, one operation a cycle, once for each of the backgrounds 0x0000,
0xAAAA and 0x5555, and keeps the first failure. Odd words take the complement of the
background, so the words that up w0 writes are:

| Background | Even words | Odd words |
|---|---|---|
| 0x0000 | 0x0000 | 0xFFFF |
| 0xAAAA | 0xAAAA | 0x5555 |
| 0x5555 | 0x5555 | 0xAAAA |

Consecutive reads inside an element then expect complementary words, which catches a read
that does not fire and leaves dout at the last word read. With one word for every address,
such a read returns exactly what the next read expects, and passes everywhere except at an
element's first address.

| Port | Direction | Description |
|---|---|---|
| clk | input | the macro's clock, 50 MHz |
| reset_n | input | asynchronous reset, active low |
| start | input | starts a test when sampled high while idle |
| done | output | high from the end of a test until the next start |
| fail | output | the verdict, valid with done |
| fail_addr, fail_data | output | address and word read at the first failing read |
| mem_cs, mem_we, mem_addr, mem_din | output | to the macro's cs, we, addr and din |
| mem_dout | input | from the macro's dout, compared one cycle after the read's edge |

Its bench (tb/march_bench.sv, `python3 -m habsram.bist bench`) runs the controller on the model
and a behavioural March C- in the bench, with the same backgrounds, on a second model with the
same fault, and counts where their verdicts, failing address or failing word differ. The model
reads tests/cases/habsram16_params_stated.txt, typed from the port table's 5 ns access and a
stated critical charge of 17.0 fC, below the cell's figure at every corner. The bench injects 39 faults:

| Fault | Cases |
|---|---|
| stuck-at 0 and 1 | 4 |
| transition up and down | 4 |
| inversion and idempotent coupling between words, both address orders | 12 |
| idempotent and inversion coupling between bits of one word | 4 |
| 25 fC strike during the test, one in each pass and one before the last read | 4 |
| stuck-open read (the read's cs never reaches the macro, so dout keeps the last word read), words 0, 9 and 15 | 3 |
| decoder: an address reads and writes another word in place of its own | 4 |
| decoder: a write to an address also writes another word | 4 |

Each decoder fault is taken with the address below and above the word, and each of those
with both words of one parity and with words of different parity.

In the CI run of b7e25d8, on the model, March C- finds 38 of the 39 faults, and the controller and the reference
agree on all 40 cases, the clean one included (failures = 0). The one listed miss is
idempotent_up_1_w6_b2_to_w6_b4, an idempotent coupling between bits 2 and 4 of one word. Every
background writes those two bits alike, and the bench prints it as a listed miss. With one word
for every address (the controller before odd words were complemented, run with `python3 -m
habsram.bist bench` on a copy of the tree), the bench also missed stuck_open_w9. The reset test
(tb/march_reset.sv) holds reset with every input unknown, then runs a whole test, and in the
same run found no unknown output at any of 976 checks over 487 cycles. The planted
fault fault_logic runs the element down r0 w1 upward. Applied to a copy and run with `python3
-m habsram.bist bench`, it gave six disagreements, on three couplings between words,
stuck_open_w0 and two double writes.

flow/run.sh takes the controller through the kit's stock OpenROAD flow on sky130hd at 50 MHz,
repairing at the ss_n40C_1v60 and ff_n40C_1v95 Liberty corners, with a 5% derate. The SDC
(flow/constraint.sdc) types the macro's stated setup of 0.2 ns, hold of 0.5 ns and access of
5 ns once, as the controller's constraints at the macro's pins. In the same CI run, timed on the routed controller with its extracted parasitics, it gave a worst
setup slack of 11.83 ns (mem_dout to fail_data, slow corner), a worst hold slack of 0.170 ns
(mem_we against the 0.5 ns hold, fast corner) and no routing violation, in under 2 minutes of
wall time.

## Use

| Command | What it does |
|---|---|
| `make macro` | the whole macro at the typical corner, 76 cycles with every input valid only in the stated window, with its figures |
| `make check` | draws the core's blocks, then the unit tests and `signoff run` on every configuration in signoff/, side by side, the macro's on one core for each 4.0 GiB of memory |
| `make layout` | draws the column, the array, the wordline driver and the replica timer's two leaves with Magic into build/layout, and fails on a DRC error |
| `make column-lvs` | extracts the column and runs its LVS through `signoff extract` |
| `make column-pex` | the column's capacitance extraction, build/extracted/column.spice |
| `make wire-loads` | the drawn column's bitline and wordline wire, which the replica timer and column_sense's other columns carry |
| `make column-png` | the layout picture doc/column_layout.png |
| `make core-png` | places the drawn blocks as the floorplan has them, checks the assembly's DRC, and draws doc/core_layout.png |
| `make qcrit CORNER=tt` | the critical charge against tau, pattern and aged case, kept in doc/ |
| `make snm CORNER=tt` | read SNM and write margin, 40 mismatch samples |
| `make power-corners` | supply current and standby leakage at every corner, into doc/power_corners.csv |
| `make setup-hold` | the setup and hold searches on the whole macro at every corner (`SETUP_HOLD_CORNERS=tt` for one), into doc/setup_hold.csv |
| `make crossings` | each block's shortest bench at the temperature and supply crossings, into doc/crossings.rst |
| `make model-check CORNER=tt` | the model's parameters from the block decks, and its access against a whole-macro read |
| `make bist` | the March C- bench against the model, the reset test and the OpenROAD flow |
| `make datasheet RUN=FOLDER RUN_NAME=NAME` | doc/datasheet.md and its plots from the folder of a signoff run (default build/signoff/habsram16), naming the run |

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with
the packages of requirements.txt, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. While rows stay open the run ends SIGNOFF OPEN, and
`signoff/pending` lists every open row with its figure and reason.

## Layout of the tree

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block (array.spice and habsram16.spice are written by make_habsram16.py) |
| layout/ | Magic Tcl for each drawn block and the column, and the layout plot script |
| benches/ | ngspice decks (the *_stimulus.sp files are written by habsram.stimulus) |
| habsram/ | Python measurement code: strike pulse, ngspice runs, Qcrit bisection, offset search, setup and hold search, aging, model check, command benches of the controller, datasheet generator |
| model/ | the real-number SystemVerilog model |
| rtl/ | the March C- self-test controller |
| tb/ | Icarus benches of the controller and the model |
| flow/ | the controller's OpenROAD flow script, configuration and constraints |
| signoff/ | the configurations that CI runs, the locked limits copy, the pending list |
| sweeps/ | configurations of longer sweeps that CI does not run (the setup and hold searches) |
| doc/ | design review table, design notes, recorded sweeps |
| tests/ | pytest, with test inputs in tests/cases/ and planted faults in tests/faults/ |
