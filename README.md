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
| CLK | in | Clock, rated cycle 8 ns (125 MHz) with a 50% duty cycle at every corner. The low phase precharges, a rising edge starts an access |
| RST_N | in | Reset, active low, synchronised inside. Its release starts calibration |
| CS, WE | in | Access enable and write enable, registered at the rising edge |
| A[5:0] | in | Word address: A[5:2] row, A[1:0] column |
| D[3:0] | in | Write data |
| Q[3:0] | out | Read data, changed only by a read and held until the next read |
| READY | out | High once calibration has set all four codes, 20 cycles after the synchronised release of RST_N |
| VDD, VSS | supply | 1.62 to 1.98 V |

A read or write before READY is ignored and Q stays unchanged.

## Results

RESULTS_TABLE

`signoff/pending` lists every row that is not met yet with its best figure,
and every part that is not built. The crossings of the specification's ranges
are in `doc/crossings.rst`, and the design review with the run that covers
each of its cases in `doc/design_review.rst`.

## Sense amplifier layout

The four sense amplifiers use one drawn cell, `sense_amp`, which
`layout/sense_amp.py` draws with gdstk from the schematic (`circuit/sense_amp.spice`
with its two instances of `circuit/trim_array.spice`). The rest of the macro stays
schematic. You build the GDS and its figure, check the cell and extract it with:

    make layout                                  # build/layout/sense_amp.gds
    make figures                                 # doc/sense_amp_layout.png
    signoff run signoff/sense_amp.toml --only lvs,drc,pex
    signoff extract signoff/sense_amp.toml sense_amp

The amplifier is one NMOS row under a PMOS row that faces it, wired in a single
channel of met1 tracks between the two. Contacts reach the tracks on met2 stubs
and gates reach them on poly. The input pair is one interdigitated strip on the
axis (A A B B A A B B with a dummy at each end), under the detect and latch PMOS
strips. Each half holds one finger of each NMOS latch device in the same order,
so that pair is interdigitated across the axis. The INN half is the mirror image of the
INP half, except that both NAND latches that drive DEC and OUT stand on the INP
half, which keeps their nets off the far half. Tracks are packed from the NMOS
row up, and at each level the nets reached from the NMOS row alone go first and
those reached from the PMOS row alone go last.

Three groups of tracks lie between VSS shields: the inputs, which float while
the amplifier fires, the two latch nodes, and se_b on its own, which falls as SE
rises. A net that runs beside one node of a pair and not the other shifts the
offset. Before the latch nodes and se_b were shielded, the offset bench on the
extracted amplifier gave 12.1 mV of untrimmed offset at tt and 18.5 mV at ff_hot.

Each trim array holds 2 rows of 8 MIM units of 1.0 um at the least capm spacing
on one met3 plate, which is the integration node. A ring of dummy units
surrounds it on a met3 plate of its own, and that plate and the top plate of
every dummy are tied to VSS, so no dummy floats or loads the node. The ring keeps
1.34 um (capm.11) from the node plate on every side. Each unit's top plate leaves
on a met4 lane across the ring to its switch and follower in a row above the
array. The node reaches the followers on met2 under the ring from a via beside
each column, and it reaches the amplifier's reset drain on met2 under the ring
and on met3 from there. The two series units of bit 0 sit on their own plate
beside the switch row. The two arrays are mirror images about the axis.

Every size and count is in the tables at the top of the script: `AMPLIFIER` and
`TRIM` (kind, width, length, fingers and nets of each device), `UNIT_SIDE`,
`UNIT_PITCH`, `RING_SIDE` and `RING_GAP`, `ARRAY` with `UNIT_COUNT` (the bit of
each trim unit), and `CENTRE`, `HALF` and `TWINS` (the strips of each slot). The
script stops with a message when the fingers or units that it draws differ from
the device tables, when a strip does not chain, or when no track order exists.

| Check or figure | Result |
|---|---|
| DRC, kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | 152 devices and 18 ports match |
| Area, `sense_amp.area_um2` | 1360.6 um2 (43.5 x 31.3 um) |
| Wiring capacitance, `sense_amp.wiring_fF` | 226.2 fF |
| Planted fault, a trim unit without its top-plate via | caught by LVS |

The wiring of the main nodes, in fF, from the extracted netlist
(`build/extracted/sense_amp.spice`):

| Node | Total | To VSS | To VDD | To trim top plates | To other nets |
|---|---|---|---|---|---|
| integrate_p | 19.6 | 8.2 | 1.5 | 5.8 | 4.1 |
| integrate_n | 19.6 | 7.5 | 1.8 | 5.8 | 4.6 |
| latch_p | 15.1 | 7.5 | 0.3 | 0 | 7.4 |
| latch_n | 15.4 | 7.7 | 0.2 | 0 | 7.5 |

The sense bench was run on the schematic (`signoff sim signoff/tatsensecal.toml
sense --corner C`) and on the extracted amplifier, with a copy of that
configuration whose `sense_amp` cell takes `layout = "build/layout/sense_amp.gds"`.
On the extracted netlist the bench prints its figures and then stops, because its
probe of the input pair names the schematic's device.

| Corner | Netlist | SE to OUT | SE to DEC | Energy a firing | Sense errors |
|---|---|---|---|---|---|
| tt | schematic | 961 ps | 944 ps | 183 fJ | 0 |
| tt | extracted | 2085 ps | 2094 ps | 435 fJ | 4 |
| ss_hot | schematic | 1623 ps | 1593 ps | 147 fJ | 0 |
| ss_hot | extracted | no decision in the window | | 324 fJ | 14 |

The offset bench (`signoff sim signoff/sense_amp.toml offset --corner C`) always
simulates the extracted amplifier, with the column around it drawn from kit
devices. It was run without samples:

| Corner | Untrimmed offset | Residual offset | Largest trim step | Range beyond the offset |
|---|---|---|---|---|
| tt | 1.03 mV | 0.66 mV | 3.80 mV | 38.5 mV |
| ff_hot | 2.72 mV | 0.28 mV | 3.85 mV | 20.1 mV |
| ss_hot | bench stops | | | |

At ss_hot the offset bench stops with the decision latch at 0.18 V, between
logic levels, because the extracted amplifier does not decide within the firing
window there.

The layout does not meet its targets yet. The wiring is 19.6 fF on each
integration node against 6 fF, and about 15 fF on each latch node against 5 fF.
The extracted amplifier is more than twice as slow as the schematic and takes
2.4 times its energy at tt, against a limit of 25%, and it fails at ss_hot. The
same bench at tt on the extracted netlist with its wiring capacitors removed
gives 961 ps from SE to OUT, and with only the wiring of the integration and
latch nodes kept it gives 1658 ps, so those four nodes cost about three fifths
of the added delay and the nets of the decision gates the rest. Each latch node
carries about 44 um of poly gate stubs through the channel and a track 22 um
long.
Most of the integration node's wiring lies in the trim array: the node plate
itself, the eight met2 taps under the ring and the top-plate lanes that cross
the plate. The targets need a floorplan in which the latch and decision gates
are wired locally rather than through one channel shared by every net.

The macro's configuration, `signoff/tatsensecal.toml`, still simulates the
schematic of `sense_amp`. Its cell takes `layout = "build/layout/sense_amp.gds"`
to simulate the extracted netlist.

## Getting started

The project needs these tools on the PATH: GNU make, Python 3 with NumPy,
pytest and gdstk, KLayout, Magic and netgen, ngspice 45 with XSPICE and the
Icarus co-simulation library (ivlng.so), Icarus Verilog (iverilog, vvp), the
SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges
every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed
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
vector (see `doc/failures.rst`). The wrapper passes the logic's outputs on
when the reference flip-flop toggles, and at once while RST_N is low, so a
reset in the middle of an access ends it. The design review and its coverage are in
`doc/design_review.rst`, and the conventions of the repository in
`DEVELOPERS.md`.
