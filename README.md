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
 | row_decoder | +-->| column x16: precharge, 16 cells, |
 | (hd gates)  |     | write_driver, sense_amp          |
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
the pins. setup_search and hold_search find each input group's setup and hold for either data
edge on the whole macro, and an input counts as captured only when the access is correct: the
right word written, the right dout, and no other wordline above 10% of vdd. Their worst figures
over the five corners are a setup of -0.019 ns (ff_hot, so an input may still arrive just after
the edge) and a hold of 0.325 ns (ss_cold), found to 0.12 ns, on the extracted column in the CI
run of commit eafe767 (rows setup_time and hold_time). The function benches move their inputs 1 ns after the
edge.

## Results

Every bench that instantiates the column simulates the column as Magic extracts it from its
layout (capacitance only; `make column-pex`). The periphery's sky130_fd_sc_hd gates are
simulated from the kit's own SPICE, which has no layout behind it here, so signoff labels the
whole-macro rows "met on the schematic" even though their 16 columns are extracted. The run is
the CI run (`.ci/run` on a clean clone with an empty HOME) of commit eafe767, which took 34 min
on 8 cores and ended SIGNOFF OPEN with only the rows and parts of the model and the March C-
controller open. signoff/column.toml ended SIGNOFF PASS in the same run.

| Row | Limit | Figure | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| function_tt: bit errors, 0xAAAA/0x5555 at 50 MHz | 0 | 0 of 512 | tt | extracted column, kit gates | met |
| function: bit errors at every corner | 0 | 0 of 512 | all five | extracted column, kit gates | met |
| read_access: clk to dout | 5 ns | 2.817 ns | ss_cold | extracted column, kit gates | met |
| sense_margin: sigma of offset over split, 40 samples | 0.1667 | 0.00629 | snfp_cold | extracted column | met |
| read_snm: worst aged cell, mean - 3 sigma, 40 samples | 60 mV | 206.7 mV | fnsp_hot | schematic cell | met |
| write_margin: mean - 3 sigma, 40 samples | 150 mV | 472.8 mV | snfp_cold | schematic cell | met |
| qcrit_fresh: tau 33 ps, worse state, farthest cell of the column | 4 fC | 17.0 fC | fnsp_hot | extracted column | met |
| qcrit_aged_ratio: worst of 3 cases and 3 tau | 0.85 | 0.904 | ss_cold | schematic cell | met |
| supply_current: alternating write and read, 50 MHz | 250 uA | 166.7 uA | tt | extracted column, kit gates | met |
| standby_leakage (stretch): 125 C, ff, 1.98 V | 1 uA | 0.491 uA | ff_hot | extracted column, kit gates | met |
| model_access | 15% | | | | not built |
| bist_bench, bist_reset, bist_setup_slack, bist_hold_slack, bist_route | | | | | not built |

The specification asks for the cell benches (read SNM, write margin) and the aged critical
charge on the schematic cell, and for read access, the sense margin and the fresh critical
charge on the extracted column. The project's own rows all hold in the same run: one wordline
pulse in every active cycle with cs held high across the edges, no pulse on a row other than
the addressed one while the inputs move 1 ns after each edge, no pulse in the idle cycles after
the vdd ramp, a 15.9% pull-up current drop for the 60 mV aging shift at ss_cold, an access
device at least 3.2 times as strong as the pull-up at every corner, the cycle flop's start-up
clear within 0.78 to 1.58 ns with no pulse after it and no bit error after it, and the setup
and hold below.

The extracted column against the schematic with its estimated wire loads, each at its worst
corner. The schematic figures are from the CI run of commit b0f0e24, the extracted ones from
the CI run of commit eafe767.

| Figure | Schematic | Extracted column |
|---|---|---|
| read access, clk to dout | 2.67 ns (ss_cold) | 2.82 ns (ss_cold) |
| bitline split at sense_enable | 1.48 to 1.80 V | 1.34 to 1.67 V |
| sense offset sigma | 7.9 to 18.2 mV, 18.2 mV at ss_cold | 6.6 to 9.0 mV, 9.0 mV at ss_cold |
| fresh critical charge, tau 33 ps | 14.19 fC (fnsp_hot) | 17.0 fC (fnsp_hot) |
| supply current, tt | 139.9 uA | 166.7 uA |

The drawn bitlines carry 15.1 and 15.6 fF of wire against the 7.7 fF estimate, and a row of 16
columns 21 fF against 7.2 fF, so reads are slower, the split at sense_enable is smaller and
each cycle charges more wire. The schematic offset came from the earlier deck-based search,
whose ss_cold figure the present search does not reproduce on either netlist (design notes,
"Sense offset"). The drawn storage nodes carry wiring and diffusion capacitance that the
schematic cell lacks, which raises the critical charge.

The access times in CI are about 5% longer than the converged figure, because the macro
benches keep ngspice's default truncation error to fit CI's time: at tt, 1.71 ns against
1.62 ns with a tight truncation error (design notes, "Time step of the macro benches").

Printed at every corner by `make power-corners` (doc/power_corners.csv), the supply current
ranges from 142.8 to 200.0 uA (ff_hot) and the standby leakage from 0.014 to 0.49 uA, of which
the array is 0.14 uA at ff_hot. Note that the kit's gate netlists carry no junction areas, so
the periphery's junction leakage is missing from the standby figure.

The critical charge of the schematic cell against tau and pattern at tt is in doc/qcrit_tt.csv
(`make qcrit`). At tt the fresh cell needs 12.7, 17.4 and 26.7 fC at tau of 3, 33 and 90 ps, and the worst
aged ratio there is 0.923 (case 1a).

Each block's shortest bench was also run at the temperature and supply crossings beyond the
five corners (doc/crossings.rst). Every row holds there except the aging calibration, whose
10% drop the specification places at the slow corner and 1.62 V alone.

The open rows and parts are listed with their reasons in `signoff/pending`, which CI prints.
CI took 34 minutes on 8 cores in the run of commit eafe767 and 32 minutes, with the same
figures, in the run of efc6b84, which changed a comment, against the 30 it aims at; the CPU
table in the design notes shows where the time goes.

![Column layout](doc/column_layout.png)

## Use

| Command | What it does |
|---|---|
| `make macro` | the whole macro at the typical corner, 66 cycles, with its figures |
| `make check` | draws the column, then the unit tests and `signoff run` on every configuration in signoff/, side by side |
| `make layout` | draws the column with Magic into build/layout and fails on a DRC error |
| `make column-lvs` | extracts the column and runs its LVS through `signoff extract` |
| `make column-pex` | the column's capacitance extraction, build/extracted/column.spice |
| `make column-png` | the layout picture doc/column_layout.png |
| `make qcrit CORNER=tt` | the critical charge against tau, pattern and aged case, kept in doc/ |
| `make snm CORNER=tt` | read SNM and write margin, 40 mismatch samples |
| `make power-corners` | supply current and standby leakage at every corner, into doc/power_corners.csv |
| `make crossings` | each block's shortest bench at the temperature and supply crossings, into doc/crossings.rst |
| `make model-check CORNER=tt` | the model's parameters from the block decks, and its access against a whole-macro read |
| `make bist` | the March C- bench against the model, the reset test and the OpenROAD flow |
| `make datasheet RUN=build/signoff/habsram16` | doc/datasheet.md and its plots from a signoff run's folder |

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with
the packages of requirements.txt, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. While rows stay open the run ends SIGNOFF OPEN, and
`signoff/pending` lists every open row with its figure and reason.

## Layout of the tree

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block (habsram16.spice is written by make_habsram16.py) |
| layout/ | Magic Tcl for each drawn block and the column, and the layout plot script |
| benches/ | ngspice decks (the *_stimulus.sp files are written by habsram.stimulus) |
| habsram/ | Python measurement code: strike pulse, ngspice runs, Qcrit bisection, offset search, setup and hold search, aging, model check, command benches of the controller, datasheet generator |
| model/ | the real-number SystemVerilog model |
| rtl/ | the March C- self-test controller |
| tb/ | Icarus benches of the controller and the model |
| flow/ | the controller's OpenROAD flow script, configuration and constraints |
| signoff/ | the configuration, the locked limits copy, the pending list |
| doc/ | design review table, design notes, recorded sweeps |
| tests/ | pytest, with test inputs in tests/cases/ and planted faults in tests/faults/ |
