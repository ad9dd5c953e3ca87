Design review
=============

The plan of tatsensecal was reviewed before design by reading it against the
specification and the kit's model files. A second reading of the plan added
the cases S1 to S4, and a reading of the design as first built added the D
cases, of which the table holds those that the sense amplifier covers. Each
finding is listed with its failing case, its severity, the fix taken and the
test or run that covers it. A run named here is a bench of
``signoff/tatsensecal.toml`` unless the table says otherwise, and "pending"
means the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Read of row 1 right after row 0: the wordline is timed from CLK while
       the address leaves the logic's flip-flops later, so the old row
       discharges the bitlines first.
     - serious
     - The row decoder delays CLK into an access clock that rises after the
       logic's outputs settle. The logic's outputs in ngspice are released by
       a kit flip-flop clocked with them, so they lag CLK by its
       clock-to-output at each corner.
     - row ``wordlines_high`` (function bench) at every corner, with
       ``selects_high_max`` printed beside it; decoder bench (``access_margin_ps``) at the five corners,
       outside CI
   * - R2
     - Write, then read of the other row in the same column: a write driver
       enabled by WE alone fights the precharge.
     - serious
     - The write pulse WP (write and access clock) enables the driver and
       the NMOS pass gates. Wordline and WP fall before PCB.
     - read bench (write then read of opposite data in one column), rows
       ``read_bit_errors`` and ``read_cell_errors`` at every corner; standby
       bench entered right after a write
   * - R3
     - Trim step with the input gates at VDD and a switch as tail: Id/gm of
       0.4 to 0.7 V makes one unit worth 11 to 17 mV.
     - serious
     - Current-limiting tail (a 0.42/0.3 device with its gate at VDD),
       input pair 4.0/0.5 at gm/Id of 8 to 13 /V over the corners (sense
       bench ``pair_gmid``), integration nodes of 24 to 27 fF, most of it
       the off units' own load, and a least significant bit of about half a
       unit.
     - offset bench ``step_mv`` over all 62 adjacent pairs at the five
       corners
   * - R4
     - An off trim unit floats and is pumped by its node.
     - serious
     - Every plate is tied in both states: an off unit's plate follows the
       node through its own PMOS, an on unit's plate sits at VSS. Codes
       change only while SE is low, a cycle before two firings; the offset
       bench runs every calibration trial that way.
     - The probe of the plates after calibration and idle cycles is not
       built (pending).
   * - R5
     - The series least significant bit leaves a node that touches only
       capacitors, so the operating point is singular.
     - serious
     - The switch, a transmission gate, sits between the two series units.
     - every bench fails on a singular matrix or a transient operating
       point (``benches/check_log.py``); offset bench at tt
   * - R6
     - Unwritten cells and output latches start at their trip points.
     - serious
     - ``circuit/array.ic`` sets every cell, ``benches/latches.ic`` every
       amplifier latch. Benches fail on a storage node between 10% and 90%
       of vdd at a window's start.
     - function, read and standby benches at tt
   * - R7
     - RST_N released within the reset tree's skew of a CLK edge.
     - serious
     - Two-flop reset synchroniser; calibration starts from the synchronised
       release.
     - ``tests/logic/reset_release_tb.sv`` in Icarus, 41 release times
       across one clock edge
   * - R8
     - Read SNM and writes ran at the wrong skewed corner.
     - serious
     - sf_hot is the skewed corner in CI. Writes at fs and SNM at sf cold are
       crossing runs.
     - snm bench, 50 samples at every corner with ``write_margin_mv``; fs at
       1.62 V and -40 C run once outside CI (worst of 50 samples: read SNM
       435 mV, write margin 492 mV, schematic). The function bench at the
       fs crossings is not run (pending).
   * - R9
     - Read energy leaves out the logic, and 42 free-running flip-flops cost
       about 2 pJ.
     - serious
     - Code and sequencer clocks are gated once READY rises.
     - The synthesised logic is not yet in the read and standby benches, so
       the logic's share of energy and leakage is pending.
   * - R10
     - Cell current of 60 to 150 uA swings the bitline past the window
       before SE.
     - serious
     - Access device 0.42/2.0 (12 to 26 uA), replica timer.
     - rows ``read_dv_dl_min`` at every corner and ``read_dv_dl_max`` at
       tt; the read bench also prints ``dv_bl_mv``
   * - R11
     - After a write the precharge cannot restore a full-swing bitline in the
       low phase at ss_cold.
     - minor
     - Precharge sized for a full-swing restore (1.3 ns at ss_cold).
     - function bench ``bitline_shortfall_mv``; column bench ``restore_mv``
   * - R12
     - Q toggles during calibration and shows write data.
     - minor
     - The output latch loads only when RD is high; a separate decision
       latch feeds the searches.
     - row ``read_q_hold`` (read bench ``q_changes_before_reads``) at every
       corner
   * - R13
     - Trim range compresses at full code and with low MIM.
     - minor
     - Range measured at every corner in a read, at full code on the side
       that each sample needs.
     - offset bench ``range_margin_mv``, 20 samples at every corner
   * - R14
     - Near-minimum latch devices give 55 mV of Vt sigma.
     - minor
     - Double-tail latch whose latch devices (0.84/0.15) are divided by the
       integration gain; input pair 4.0/0.5.
     - offset bench ``untrimmed_mv``, 20 samples at every corner
   * - R15
     - An offset beyond the trim range leaves a stale crossing.
     - minor
     - A missing crossing fails the run; the search spans the range plus
       20 mV.
     - ``tests/test_offset.py`` (a search that leaves the span or meets an
       inverted decision must fail)
   * - R16
     - Read access at ss_cold with the code at full scale.
     - minor
     - Access budgeted at full code.
     - The forced full-code read at ss_cold is not run (pending).
   * - R17
     - CI time.
     - minor
     - ``step_mv`` only in runs without samples.
     - one timed CI run, recorded in the README
   * - R18
     - A trim fault in the netlist reaches only LVS once the amplifier is
       drawn.
     - minor
     - The trim fault goes in the layout script and the model fault in the
       timer.
     - The planted faults are not built (pending).
   * - S1
     - With identical amplifiers, swapped TP/TN buses between amplifiers
       pass the whole-macro runs.
     - serious
     - The function sequence runs at ss_cold with planted offsets of +40,
       -20, -40 and +20 mV on the four amplifiers. Because the differential
       at SE (217 mV at ss_cold) is larger than these offsets, bit errors
       alone would not show a swap, so the bench also requires every code to
       cancel its offset in sign and in order of size.
     - rows ``function_offsets`` and ``function_offsets_codes``: 0 bit
       errors and codes 21, -11, -21 and 11 at ss_cold (schematic);
       ``tests/test_check_function.py`` shows that swapped or reversed buses
       give code errors
   * - S2
     - The access clock is timed against the flip-flop's clock-to-output
       only, not the routed clock tree and output wires.
     - serious
     - The flow script must compare the routed delay from CLK to every core
       input with the access clock's simulated delay at the same corner, and
       d_cosim must use that routed delay.
     - The flow is not built (pending).
   * - S3
     - Writability is never checked with mismatch.
     - serious
     - ``write_margin_mv`` from the same 50 samples as the read SNM.
     - row ``write_margin`` of ``signoff/tatsensecal.toml`` at every corner
   * - S4
     - The trim search cannot see the amplifier's decision if OUT loads only
       in reads.
     - serious
     - A decision latch (DEC) with balanced loading loads at every firing and
       holds until the next; it reaches the logic through a kit buffer.
     - sense bench (DEC after every firing, RD high and low)

The cases D4 to D8 below come from a review of the design as first built and
from the read bench's waveforms at tt, ss_cold and ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D4
     - Every checkerboard word is 0x0 or 0xF, so a swapped or reversed
       write-data, Q or column-select bus leaves every bench at zero errors.
     - serious
     - The read sequence writes 0x5, 0x1, 0x2 and 0x4 into the four columns
       of row 0 and 0x8 and 0xA into row 1, and reads them back. The bench
       counts bits read wrong and cells that differ from the words written.
     - rows ``read_bit_errors`` and ``read_cell_errors`` at every corner;
       ``tests/test_check_read.py`` (six swapped or reversed buses on an
       ideal macro); one read bench run at tt with write-data bits 1 and 2
       swapped in the core, outside CI (8 bit errors, 8 cell errors,
       schematic)
   * - D5
     - RST_N falls during an access while the reference flip-flop's output
       is low, so the wrapper's outputs freeze and the access repeats
       through the reset.
     - minor
     - The wrapper also passes the logic's outputs through while RST_N is
       low.
     - ``tests/logic/reset_release_tb.sv`` in Icarus, around the wrapper:
       RST_N low for three cycles from the middle of a read and of a write,
       with the flip-flop's output high and low
   * - D6
     - Sense-amplifier kickback drags the data lines and selected bitlines
       down after SE, and lifts the data lines above the supply when SE
       falls.
     - serious
     - Column read gates that close when SE fires, a smaller input pair and
       a data-line precharge held on while the integration nodes reset. Not
       built yet.
     - rows ``line_high`` and ``line_low`` (read bench, every bitline and
       data line from the first access on) at every corner, pending;
       energy breakdown by supply domain
   * - D7
     - The 12 half-selected columns of the accessed row swing over 1 V,
       because the wordline stays high until SE.
     - serious
     - A lighter data-line load and a timer set for the smaller
       differential. Not built yet.
     - read bench ``half_selected_swing_mv``, printed beside the energy
   * - D8
     - Wordline edges couple through the long access devices and push the
       bitlines above the supply and below ground. The energy of a read
       depends on its data, and only the last read was reported.
     - serious
     - A shorter access device with the cell ratio kept by the pull-down.
       Not built yet. ``energy_pj`` is the largest over six reads in which
       every Q bit rises and falls.
     - rows ``line_high`` and ``line_low`` at every corner, pending; row
       ``read_energy``
   * - D3
     - Trim step at high codes: only codes 0 to 3 and 15 to 16 were
       measured, and the carries at 23/24 and 27/28 could pass 8 mV unseen.
     - serious
     - Every adjacent pair of both sides is measured. Every unit of bits 1
       to 4 has its own switch and follower, so the load of an off unit
       scales with the bit and the carries stay binary.
     - offset bench ``step_mv`` over 62 pairs at the five corners, runs
       without samples
   * - D6
     - Sense-amplifier kickback drags the data lines and bitlines after SE
       and lifts them above VDD when SE falls.
     - serious
     - Input pair 4.0/0.5 in place of 8/0.3, and the tail is stopped at
       the decision, so the integration nodes fall about 1 V instead of to
       VSS. Turning the column gates off at SE and keeping the data-line
       precharge on while the nodes reset are changes of the column mux and
       decoder; the offset and sense benches already drive the amplifier
       that way.
     - sense bench ``dl_float_mv``, ``dl_split_mv`` and ``dl_lift_mv`` at
       the five corners with the data lines floating from SE; the read
       bench's extremes are not run here
