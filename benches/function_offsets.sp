* tatsensecal function bench with planted amplifier offsets

.include ../circuit/tatsensecal.spice
.include ../circuit/sram_core.spice
.include ../circuit/array.spice
.include function_offsets_stimulus.spice
.include array_save.spice
.include ../circuit/array.ic
.include latches.ic

* Skip the evaluation of devices whose terminals have not moved. Most cells and buffers are idle in
* any one cycle, so this cuts the run by about a quarter; the bench's figures are logic levels.
.option bypass=1

* supply
vsupply VDD 0 {vdd}

* macro
xmacro CLK RST_N CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 READY VDD VDD VDD VDD VDD VDD VDD 0 tatsensecal_domains

* outputs, each into a kit cell input and 5 fF of wire
vload VLOAD 0 {vdd}
xload_q0 Q0 0 0 VLOAD VLOAD q0_load sky130_fd_sc_hd__buf_1
xload_q1 Q1 0 0 VLOAD VLOAD q1_load sky130_fd_sc_hd__buf_1
xload_q2 Q2 0 0 VLOAD VLOAD q2_load sky130_fd_sc_hd__buf_1
xload_q3 Q3 0 0 VLOAD VLOAD q3_load sky130_fd_sc_hd__buf_1
xload_ready READY 0 0 VLOAD VLOAD ready_load sky130_fd_sc_hd__buf_1
cwire_q0 Q0 0 5f
cwire_q1 Q1 0 5f
cwire_q2 Q2 0 5f
cwire_q3 Q3 0 5f
cwire_ready READY 0 5f

* access signals
.save v(q0) v(q1) v(q2) v(q3) v(ready) v(xmacro.xcore.se) v(xmacro.xcore.rd_core)
.save v(xmacro.xcore.out0) v(xmacro.xcore.out1) v(xmacro.xcore.out2) v(xmacro.xcore.out3)
.save v(xmacro.xcore.sel0) v(xmacro.xcore.sel1) v(xmacro.xcore.sel2) v(xmacro.xcore.sel3)
.save v(xmacro.xcore.wl0) v(xmacro.xcore.wl1) v(xmacro.xcore.wl2) v(xmacro.xcore.wl3)
.save v(xmacro.xcore.wl4) v(xmacro.xcore.wl5) v(xmacro.xcore.wl6) v(xmacro.xcore.wl7)
.save v(xmacro.xcore.wl8) v(xmacro.xcore.wl9) v(xmacro.xcore.wl10) v(xmacro.xcore.wl11)
.save v(xmacro.xcore.wl12) v(xmacro.xcore.wl13) v(xmacro.xcore.wl14) v(xmacro.xcore.wl15)

* trim codes
.save v(xmacro.tp0_0) v(xmacro.tp0_1) v(xmacro.tp0_2) v(xmacro.tp0_3) v(xmacro.tp0_4)
.save v(xmacro.tp1_0) v(xmacro.tp1_1) v(xmacro.tp1_2) v(xmacro.tp1_3) v(xmacro.tp1_4)
.save v(xmacro.tp2_0) v(xmacro.tp2_1) v(xmacro.tp2_2) v(xmacro.tp2_3) v(xmacro.tp2_4)
.save v(xmacro.tp3_0) v(xmacro.tp3_1) v(xmacro.tp3_2) v(xmacro.tp3_3) v(xmacro.tp3_4)
.save v(xmacro.tn0_0) v(xmacro.tn0_1) v(xmacro.tn0_2) v(xmacro.tn0_3) v(xmacro.tn0_4)
.save v(xmacro.tn1_0) v(xmacro.tn1_1) v(xmacro.tn1_2) v(xmacro.tn1_3) v(xmacro.tn1_4)
.save v(xmacro.tn2_0) v(xmacro.tn2_1) v(xmacro.tn2_2) v(xmacro.tn2_3) v(xmacro.tn2_4)
.save v(xmacro.tn3_0) v(xmacro.tn3_1) v(xmacro.tn3_2) v(xmacro.tn3_3) v(xmacro.tn3_4)

* plant offsets of both signs and two sizes
* An extra capacitor on one integration node slows that side, so the amplifier favours the other
* side, as a threshold shift of its input device would. Net names survive extraction, so the same
* capacitors plant the same offsets in drawn amplifiers. A positive offset, on the INN side,
* favours a 1: +12, -6, -12 and +6 fF.
cplant0 xmacro.xcore.xsa0.integrate_n 0 12f
cplant1 xmacro.xcore.xsa1.integrate_p 0 6f
cplant2 xmacro.xcore.xsa2.integrate_p 0 12f
cplant3 xmacro.xcore.xsa3.integrate_n 0 6f

.control
* run to the rising edge after the last read (stop_ns in the stimulus)
tran 0.5n 324n

* write the access signals at every time point
write function_fast.raw v(q0) v(q1) v(q2) v(q3) v(ready) v(xmacro.xcore.se) v(xmacro.xcore.rd_core)
+ v(xmacro.xcore.out0) v(xmacro.xcore.out1) v(xmacro.xcore.out2) v(xmacro.xcore.out3)
+ v(xmacro.xcore.sel0) v(xmacro.xcore.sel1) v(xmacro.xcore.sel2) v(xmacro.xcore.sel3)
+ v(xmacro.xcore.wl0) v(xmacro.xcore.wl1) v(xmacro.xcore.wl2) v(xmacro.xcore.wl3)
+ v(xmacro.xcore.wl4) v(xmacro.xcore.wl5) v(xmacro.xcore.wl6) v(xmacro.xcore.wl7)
+ v(xmacro.xcore.wl8) v(xmacro.xcore.wl9) v(xmacro.xcore.wl10) v(xmacro.xcore.wl11)
+ v(xmacro.xcore.wl12) v(xmacro.xcore.wl13) v(xmacro.xcore.wl14) v(xmacro.xcore.wl15)

* write every saved node on the 0.5 ns grid
linearize
write function_slow.raw
.endc

.end
