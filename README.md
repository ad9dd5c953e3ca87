# tatsensecal

tatsensecal is a 256-bit 6T SRAM macro for SKY130 (sky130A), 16 rows by 16
columns, organised as 64 words of 4 bits behind a 4:1 column mux. It works
from 1.62 to 1.98 V and from -40 to 125 C. Each of its four sense amplifiers
carries a binary-weighted MIM trim array on its integration nodes. At start-up
the logic runs a successive-approximation search on every amplifier with the
data lines equalized, so the residual offset falls to a few millivolts and a
read needs only a small bitline differential. The wordline ends when the
amplifiers fire, so the bitline swing stays small.

```
 CLK RST_N CS WE A[5:0] D[3:0]                    Q[3:0] READY
        |                                            ^       ^
 +------v--------------------------------------------+-------+---+
 | logic (SystemVerilog): reset synchroniser, input registers,    |
 | calibration sequencer, four trim searches, code decode,        |
 | clocks of code and sequencer gated once READY is high          |
 +--+-----+-----+---------+----------+-------------------+--------+
    |EN   |WE   |CAL      |RA[3:0]   |CA[1:0], D[3:0]    |TP/TN x4    ^ DEC x4
    v     v     v         v          v                   v            |
 +----------------------+   +---------------------------------------+ |
 | row_decoder          |   | array 16 x 16 bitcell                 | |
 |  access clock delay  |   |  precharge + equalizer per column     | |
 |  predecode 2+2, NAND |==>|                                       | |
 |  wordline drivers    | WL+-------------------+-------------------+ |
 |  se_timer (replica)  |                       | BL/BLB x16          |
 |  write pulse         |                       v                     |
 +----------+-----------+      +---------------------------------------+
            | SE, WP, PCB      | column_mux x4 (4:1) + write driver    |
            +----------------->+-------------------+-------------------+
                                                   | DL/DLB x4
                               +-------------------v-------------------+
                               | sense_amp x4 (double-tail latch),     |--> Q[3:0]
                               | trim_array x2 in each, OUT and DEC    |--> DEC[3:0]
                               +---------------------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock. The low phase precharges, a rising edge starts an access |
| RST_N | in | Reset, active low, synchronised inside. Its release starts calibration |
| CS, WE | in | Access enable and write enable, registered at the rising edge |
| A[5:0] | in | Word address: A[5:2] row, A[1:0] column |
| D[3:0] | in | Write data |
| Q[3:0] | out | Read data, changed only by a read and held until the next read |
| READY | out | High once calibration has set all four codes, 20 cycles after the synchronised release of RST_N |
| VDD, VSS | supply | 1.62 to 1.98 V |

A read or write before READY is ignored and Q stays unchanged.

## Results

Every figure below comes from the schematic, with junction areas and
estimated wire loads. No block is drawn yet, so no figure comes from an
extracted layout, and the read-path model is not built. The logic runs in
ngspice as one Icarus co-simulation, which draws no current, so the read
energy and standby leakage leave out the logic's own flip-flops and gates;
they include the kit cells at the logic boundary (pin buffers, the reference
flip-flop and the core's input buffers).

The sense amplifier and its trim arrays were redesigned after the function,
read, snm and standby runs below, so those rows still describe the amplifier
as first built; the offset and sense rows come from the redesigned one.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Bit errors of 272 | 0 at tt, ss_cold, ss_hot, ff_hot and sf_hot | 0 | function bench at each corner |
| Wordlines and column selects high at once, most | 1 and 1 at every corner | | function bench at each corner |
| Read access, wordline to Q | 2.08 ns (ss_cold), 2.25 ns (ss_hot), 1.44 ns (tt) | 5 ns at the slow corners, 3 ns stretch | read bench |
| Read energy | 4.15 pJ at tt, logic left out (not met) | 3 pJ | read bench at tt |
| Bitline and data-line differential at SE | 195 and 141 mV (tt), 293 and 217 mV (ss_cold), 120 and 88 mV (ss_hot) | | read bench |
| Read SNM, worst of 50 samples | 311 mV (sf_hot) to 414 mV (tt) | 80 mV | snm bench, 50 samples a corner |
| Write margin, worst of 50 samples | 484 mV (ss_hot) to 593 mV (tt) | 200 mV (own row) | snm bench, 50 samples a corner |
| Trim step, largest of all 62 adjacent pairs | 2.4 mV (ff_hot) to 4.3 mV (ss_cold, codes -1 and 0) | 8 mV | offset bench, runs without samples |
| Residual offset after trim, worst of 20 samples | 2.2 mV (sf_hot) to 4.2 mV (ff_hot, sample 14) | 8 mV | offset bench, 20 samples at every corner |
| Trim range left beyond the offset, worst of 20 samples | 23.3 mV (ff_hot, sample 20) to 61.4 mV (ss_cold) | 0 | offset bench, 20 samples at every corner |
| Untrimmed offset, worst of 20 samples | 11.5 mV (ss_cold) to 22.2 mV (ff_hot) | | offset bench, 20 samples at every corner |
| Sense amplifier energy per firing, 100 mV split, own supply | 0.143 pJ repeating the data, 0.184 pJ raising OUT and DEC (not met) | 0.13 pJ budget | sense bench at tt |
| SE to OUT and to DEC, 40 mV split | 1.43 and 1.41 ns (ss_cold), 1.63 and 1.60 ns (ss_hot) (not met) | 1.2 ns budget | sense bench |
| SE input capacitance per amplifier | 3.3 to 4.0 fF | 6 fF budget | sense bench at every corner |
| Data-line excursion while floating after SE | 246 to 341 mV, split changed by 49 to 82 mV, no lift above VDD after SE falls | | sense bench at every corner |
| Standby leakage, logic left out | 62 nA at 27 C, 4.6 uA at 125 C | 200 nA, 5 uA stretch | standby bench at tt |

`signoff/pending` lists every row that is not met yet with its best figure,
and every part that is not built.

## Getting started

The project needs these tools on the PATH: GNU make, Python 3 with NumPy and
pytest, ngspice 45 with XSPICE and the Icarus co-simulation library
(ivlng.so), Icarus Verilog (iverilog, vvp), the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command that judges every figure against the
specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.

Build everything and run the macro at the typical corner:

    make

This compiles the logic for co-simulation, rewrites the generated netlists and
stimulus, and runs the function and read benches at tt, printing their
figures. Run the whole test:

    make test

This runs the unit tests of the Python measurements, the logic's reset test
in Icarus, then `signoff run` on every configuration in `signoff/`, and prints
the pending list. `.ci/run` installs what it uses and calls `make test`.

Run one bench at one corner while you work:

    signoff sim signoff/tatsensecal.toml read --corner ss_cold

## Cost

One function run at tt takes 28 CPU-minutes (one ngspice thread, KLU solver).
With the sparse solver the runs at the other corners took 44 to 55 CPU-minutes,
and KLU cuts about a third of that. Every run is above the budget of 20
minutes a corner, and the sequence is kept whole. The whole CI run (`.ci/run` in a fresh clone) took 55 minutes of wall time and
240 CPU-minutes on 8 cores.

The offset bench takes 23 to 28 CPU-seconds a sampled run and 3.0 to 3.8
CPU-minutes a run without samples, which walks all 63 codes. Its five corners
with 20 samples each took 60 CPU-minutes together, the whole of its budget.

## Notes

ngspice's Icarus shim keeps each port in one 32-bit word, so the logic's
co-simulation wrapper has two output ports, which the netlist reads as one
vector (see `doc/failures.rst`). The design review and its coverage are in
`doc/design_review.rst`, and the conventions of the repository in
`DEVELOPERS.md`.
