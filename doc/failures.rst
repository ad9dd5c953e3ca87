Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run
that showed them, and all come from the schematic.

Logic outputs wider than 32 bits hang ngspice
---------------------------------------------

The first co-simulation wrapper had one 55-bit output vector. The whole-macro
run stopped advancing at the first change of a trim bit, with ngspice spinning
in the Icarus shim (seen in a stack trace of the stalled process). The shim of
ngspice 45 keeps each port in one 32-bit word, so an output bit above bit 31
is never cleared from its change mask. The wrapper now has two output ports,
``out_high`` (23 bits) and ``out_low`` (32 bits), which the netlist reads as
one vector, most significant bit first. The input vector (19 bits) is one
port.

Logic output delay from a measured clock time
---------------------------------------------

The wrapper first measured the time from CLK to the reference flip-flop's
output in Verilog and delayed its outputs by that time with a ``#`` delay.
The measurement read the crossings that ngspice reports at accepted time
points, so it came out as 9.9 ns in one cycle, and the future events it
scheduled caused time-reversal errors in the shim. The outputs are now
released when the reference flip-flop (a kit ``dfrtp_1`` clocked by the same
pin buffer) toggles, so they follow CLK by the kit's clock-to-output at each
corner without any delay inside the logic.

Core buffers shorted by net names
---------------------------------

The core's kit buffers drove nets named as their input ports in lower case
(``RD`` into ``rd``). SPICE names ignore case, so every buffer's input and
output were one node. The first read run was void. Buffered nets now carry a
``_core`` suffix, and the amplifiers' decisions are ``decision0`` to
``decision3`` inside the core.

StrongARM latch too slow behind a current-limited tail
------------------------------------------------------

With the tail limited so that the input pair stays at gm/Id of 12 /V or more,
the StrongARM latch regenerated on the same small current and was still
unresolved 2.5 ns after SE at tt (sense bench). The amplifier is now a
double-tail latch: the input stage keeps the limited tail and the 25 fF
integration nodes, and a separate latch stage with its own PMOS tail
regenerates once the integration nodes have fallen. SE to OUT is 1.1 ns at
tt and 1.8 ns at ss_hot (sense bench).

Sense-enable timer too long
---------------------------

A timer of three stacked delay elements behind the replica wordline put SE
570 ps after the wordline at tt, for a data-line differential of 270 mV at tt
and 400 mV at ss_cold (decoder bench), above the 250 mV budget. The cell
current slows only 1.4 times from ff_hot to ss_cold while gate delays slow
2.2 times, so a long chain overshoots at the slow corner. The timer is now
the replica's sense inverter and three minimum inverters, giving 78 to 214 mV
over the five corners.

Trim step above its budget
--------------------------

The largest step between adjacent codes is 6.0 mV at tt, 5.9 mV at ss_hot,
6.6 mV at sf_hot and 7.9 mV at ff_hot (offset bench, runs without samples),
against a budget of 5 mV and a limit of 8 mV. The step is largest between
codes 15 and 16, because the least significant bit is weak (the junctions of
its upper switch load the node when it is off) and the shift grows faster
than linearly with added capacitance at ff_hot. It is still open.

Planted offsets replaced the kit's threshold shift
--------------------------------------------------

The first planted-offset run set ``delvto`` of one input device of each
amplifier to 40 or 20 mV. The kit's device already carries a ``delvto`` of
18.4 mV at ss_cold, which ``alter`` replaced, so the planted offsets were
about 22 and 2 mV and the codes came out as 11, -1, -11 and 1. The bench now
reads the kit's value and adds the shift to it.

Logic outputs frozen by a reset during an access
------------------------------------------------

The wrapper released the logic's outputs only when the reference flip-flop
toggled. RST_N clears that flip-flop, so when its output was already low at
the fall of RST_N it stayed still until the release, and EN, RD, WE and the
codes held the access under way through the whole reset. The reset test in
Icarus, with RST_N falling in the middle of a read and of a write, failed 32
checks in the two cases with the flip-flop's output low. The wrapper now
also passes the logic's outputs through whenever they change while RST_N is
low, and the test passes in all four cases.

Read energy above its limit
---------------------------

The read that takes the most energy at tt, the first of the read bench's six
(Q rising on bits 0 and 2), draws 4.27 pJ from the supply (read bench,
schematic, logic left out), against the 3 pJ limit. By supply domain it
splits as follows.

.. list-table::
   :header-rows: 1

   * - Domain
     - Energy (pJ)
   * - Sense amplifiers with trim arrays
     - 1.55
   * - Decoder, wordline drivers, selects, precharge and write-pulse drivers
     - 1.03
   * - Timer and SE driver
     - 0.83
   * - Array with precharge
     - 0.44
   * - Logic boundary cells
     - 0.27
   * - Output buffers
     - 0.08
   * - Column mux, write driver and data-line precharge
     - 0.08

The row wordline and the replica wordline, each loaded by sixteen 0.42/2.0
access gate pairs, and the eight 25 fF integration nodes, which discharge
fully in every firing, lead. The 12 half-selected columns swing 1.23 V,
because the wordline stays high until SE. It is still open.
