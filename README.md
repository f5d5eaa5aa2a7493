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

The registered address (row_addr) feeds the decoder, so the pins may move right after the
edge. The macro has no feedback amplifier and no self-biased block, so there is no loop
stability or start-up of a bias to show. The one state that must start itself is the cycle
flop, which a power-up pulse clears through the replica path (macro_function ramps vdd from
0 and idles two cycles before its test).

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | rising edge starts a cycle, 50 MHz |
| cs | input | chip select, active high, sampled at the rising edge |
| we | input | write enable, active high, sampled |
| addr3..addr0 | input | word address, sampled |
| din15..din0 | input | write data, sampled |
| dout15..dout0 | output | read data, valid at most 5 ns after the rising edge of a read, held until the next read |
| vdd, vss | supply | 1.62 to 1.98 V |

Inputs must be held for 1 ns after the rising edge at the pins. That is the hold time every
function run uses. Setup and hold have not been searched yet (see the pending list).

## Results

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make macro` | the whole macro at the typical corner, 66 cycles, with its figures |
| `make check` | the unit tests, then `signoff run` on every configuration in signoff/ |
| `make qcrit CORNER=tt` | the critical charge against tau, pattern and aged case, kept in doc/ |
| `make snm CORNER=tt` | read SNM and write margin, 40 mismatch samples |

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Python 3 with pytest and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. While rows stay open the run ends SIGNOFF OPEN, and
`signoff/pending` lists every open row with its figure and reason.

## Layout of the tree

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block (habsram16.spice is written by make_habsram16.py) |
| benches/ | ngspice decks (the *_stimulus.sp files are written by habsram.stimulus) |
| habsram/ | Python measurement code: strike pulse, ngspice runs, Qcrit bisection, aging, checks |
| signoff/ | the configuration, the locked limits copy, the pending list |
| doc/ | design review table, design notes, recorded sweeps |
| tests/ | pytest, with test circuits in tests/cases/ |
