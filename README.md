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

The amplifier is drawn in three bands under the two trim arrays. Each band is an
NMOS row and a PMOS row that face each other across a channel of met1 tracks, so
a net that stays in one band is wired in that band's channel only. Contacts reach
the tracks on met2 stubs and gates reach them on poly. A net that passes to the
next band leaves its track on a met3 link, which runs down at the net's own x,
across at a level of its own and down to the track in the other band.

| Band | Rows | Devices |
|---|---|---|
| Input, under the trim arrays | NMOS below the PMOS | input pair, tail and stop devices, limit device, reset devices |
| Latch, drawn upside down | NMOS above the PMOS | latch NMOS pairs and clear devices, detectors, latch PMOS pair, sense inverters, read NAND gates, SE inverter |
| Logic, at the bottom | NMOS below the PMOS | the NAND latches that drive DEC and OUT |

The input and latch bands share one substrate tap, and the latch and logic bands
share one well tap. That well tap reaches the input band's on met2 beyond the
right end of the bands, and the VSS spine runs down to the logic band's
substrate tap.

In the input band the input pair is one interdigitated strip on the axis
(A A B B A A B B with a dummy at each end). The tail switch and stop_p stand to
its left and stop_n and the limit device to its right, so that sense_pb and
sense_nb each reach their stop device on their own side, and stop_mid crosses
between them on a track. The integration nodes
take the two lowest tracks, next to the pair's drains, and the inputs lie above
them between two VSS shields. Each integration node rises on met3 from its reset
drain to its trim array and reaches its detector in the latch band by a link.

The latch band holds everything that touches a latch node, so latch_p and
latch_n never leave it. Its NMOS row has two strips that meet at the axis, each
with a clear device, one finger of each latch NMOS and a dummy, so the latch pair
is interdigitated across the axis. Above them the PMOS row holds detect_p, the
latch PMOS pair between dummies, and detect_n. Each side's sense inverter and
read NAND gate stand next to this core, and the SE inverter stands on the INP
side only. The latch nodes take the lowest tracks, between VSS shields, and se_b
lies above them with a VSS shield on either side. The logic band holds only the
two NAND latches, on the axis, and sense_pb, sense_nb, set_b and clear_b reach it
by links.

Each trim array holds 2 rows of 8 MIM units of 1.0 um at the least capm spacing
on one met3 plate, which is the integration node. A ring of dummy units
surrounds it on a met3 plate of its own, and that plate and the top plate of
every dummy are tied to VSS, so no dummy floats or loads the node. The ring keeps
1.34 um (capm.11) from the node plate on every side. Each unit's top plate leaves
on a met4 lane across the ring to its switch and follower in a row above the
array. The node plate has one via2, in the column nearest the amplifier's riser.
From there one met2 tap runs under the ring to the followers, whose shared
sources are joined by a met2 rail below the PMOS contacts. The two series units
of bit 0 sit on their own plate beside the switch row. The two arrays are mirror
images about the axis.

Every size and count is in the tables at the top of the script: `AMPLIFIER` and
`TRIM` (kind, width, length, fingers and nets of each device), `UNIT_SIDE`,
`UNIT_PITCH`, `RING_SIDE` and `RING_GAP`, `ARRAY` with `UNIT_COUNT` (the bit of
each trim unit), `INPUTS`, `LATCH` and `LOGIC` (the strips, links, shields and
track order of each band), and `TWINS`. The script stops with a message when the
fingers or units that it draws differ from the device tables, when a strip does
not chain, when no track order exists, or when the links between two bands
cannot be drawn without crossing.

| Check or figure | Result |
|---|---|
| DRC, kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | 152 devices and 18 ports match |
| Area, `sense_amp.area_um2` | 1668.6 um2 (43.5 x 38.4 um) |
| Wiring capacitance, `sense_amp.wiring_fF` | 205.7 fF |
| Planted fault, a trim unit without its top-plate via | caught by LVS |

The wiring of the main nodes, in fF, from the extracted netlist
(`build/extracted/sense_amp.spice`):

| Node | Total | To VSS | To VDD | To trim top plates | To other nets |
|---|---|---|---|---|---|
| integrate_p | 18.4 | 6.5 | 1.8 | 6.3 | 3.7 |
| integrate_n | 19.0 | 6.5 | 2.3 | 6.3 | 3.9 |
| latch_p | 8.1 | 4.6 | 0.2 | 0 | 3.3 |
| latch_n | 8.2 | 4.7 | 0.2 | 0 | 3.2 |

About 13 fF of each integration node lies in the trim array. This was found by
extracting the trim region alone with Magic in a scratch run. The rest is the
node's tracks, its riser and its link to the detector. Each latch node carries
1.4 fF to the other.

The sense bench was run on the schematic (`signoff sim signoff/tatsensecal.toml
sense --corner C`) and on the extracted amplifier, with a scratch copy of that
configuration whose `sense_amp` cell takes `layout = "build/layout/sense_amp.gds"`
(`--out build/signoff/ext_C`). On the extracted netlist the bench prints its
figures and then stops, because its probe of the input pair names the
schematic's device.

| Corner | Netlist | SE to OUT | SE to DEC | Energy a firing | Sense errors |
|---|---|---|---|---|---|
| tt | schematic | 961 ps | 944 ps | 183 fJ | 0 |
| tt | extracted | 1768 ps | 1746 ps | 353 fJ | 0 |
| ss_hot | schematic | 1623 ps | 1593 ps | 147 fJ | 0 |
| ss_hot | extracted | no decision in the window | | 272 fJ | 12 |

The schematic figures come from `build/signoff/sch_C` and the extracted ones from
`build/signoff/ext_C`. At ss_hot the extracted amplifier leaves OUT unchanged in
the window, and DEC moves only 2.95 ns after SE rises, once SE has fallen.

The offset bench (`signoff sim signoff/sense_amp.toml offset --corner C --out
build/signoff/off_C`) always simulates the extracted amplifier, with the column
around it drawn from kit devices. It was run without samples:

| Corner | Untrimmed offset | Residual offset | Largest trim step | Range beyond the offset |
|---|---|---|---|---|
| tt | 0.47 mV | 0.47 mV | 4.15 mV | 41.5 mV |
| ff_hot | 0.84 mV | 1.41 mV | 4.25 mV | 24.8 mV |
| ss_hot | bench stops | | | |

At ss_hot the offset bench stops with the decision latch at 1.28 V, between
logic levels, because the extracted amplifier does not decide within the firing
window there. At tt and ff_hot the largest trim step stays below 6 mV and the
range beyond the offset above 10 mV.

The layout does not meet its speed targets yet. At tt the extracted amplifier
takes 84% longer than the schematic from SE to OUT, against a limit of 25%, and
1.9 times its energy, and at ss_hot it does not decide within the window. The
latch nodes carry about 8 fF of wiring each, against 15 fF in the earlier draw
with one shared channel, and the integration nodes about 19 fF. Scratch runs of
the sense bench at tt on the draw of commit c7f437b (1832 ps from SE to OUT)
show where the delay lies. With the latch nodes' wiring capacitors removed from
its extracted netlist the bench gave 1471 ps, and with the integration nodes'
removed it gave 1557 ps. Each latch node still reaches its PMOS gates (latch_pn
or latch_pp, the sense inverter and the read gate) on poly across the latch
band's channel of nine tracks, three of them VSS shields and one se_b. The
wiring of the integration nodes is mostly in the trim arrays.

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
