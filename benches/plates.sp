* Trim plates after calibration and idle cycles

.param period=8n fire=2n width=3n edge=50p firings=12 idle=64

* Supply the circuit
vdd vdd 0 {vdd}
vss vss 0 0

* Fire twelve times, as calibration does, then stay idle for 64 cycles
vse_src se_src 0 pulse(0 {vdd} {fire} {edge} {edge} {width} {period} {firings})
rse se_src se_in 100
xbuf_se se_in vss vss vdd vdd se sky130_fd_sc_hd__buf_4
cw_se se vss 18f

* Hold the inputs at vdd through the data-line precharge, as calibration does
xpre_p inp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpre_n inn vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cinp inp vss 5f
cinn inn vss 5f

* Code +21 on the INP side: bits 0, 2 and 4 on, bits 1 and 3 off; the INN side off
vhigh high_src 0 {vdd}
rhigh high_src high_in 100
xbuf_high high_in vss vss vdd vdd high sky130_fd_sc_hd__buf_1
vlow low_src 0 0
rlow low_src low_in 100
xbuf_low low_in vss vss vdd vdd low sky130_fd_sc_hd__buf_1

* Amplifier under test, reads not marked
xsa inp inn se low high low high low high low low low low low out dec vdd vss sense_amp
xbuf_q out vss vss vdd vdd q sky130_fd_sc_hd__buf_2
xbuf_dec dec vss vss vdd vdd decq sky130_fd_sc_hd__buf_2

.ic v(out)=0 v(xsa.out_b)={vdd} v(dec)=0 v(xsa.dec_b)={vdd}

.control
save v(se) v(xsa.integrate_p) v(xsa.integrate_n) v(xsa.xtrim_p.top0) v(xsa.xtrim_p.bottom0)
save v(xsa.xtrim_p.plate1_0) v(xsa.xtrim_p.plate2_0) v(xsa.xtrim_p.plate3_0) v(xsa.xtrim_p.plate4_0)
save v(xsa.xtrim_n.top0) v(xsa.xtrim_n.bottom0) v(xsa.xtrim_n.plate1_0) v(xsa.xtrim_n.plate4_0)
let stop = (12 + 64) * 8n
tran 20p $&stop

* Sample after calibration
let moment = 12 * 8n - 0.5n
meas tran on2 find v(xsa.xtrim_p.plate2_0) at=$&moment
meas tran on4 find v(xsa.xtrim_p.plate4_0) at=$&moment
meas tran off1 find v(xsa.xtrim_p.plate1_0) at=$&moment
meas tran off3 find v(xsa.xtrim_p.plate3_0) at=$&moment
meas tran off_n1 find v(xsa.xtrim_n.plate1_0) at=$&moment
meas tran off_n4 find v(xsa.xtrim_n.plate4_0) at=$&moment
meas tran off_n_top0 find v(xsa.xtrim_n.top0) at=$&moment
meas tran off_n_bottom0 find v(xsa.xtrim_n.bottom0) at=$&moment
meas tran on_bottom0 find v(xsa.xtrim_p.bottom0) at=$&moment
let off_least = min(min(min(off1, off3), min(off_n1, off_n4)), min(off_n_top0, off_n_bottom0))
let on_most = max(on2, on4)
let plate_off_least_mv = 1000 * off_least
let plate_on_most_mv = 1000 * on_most
let lsb_middle_mv = 1000 * on_bottom0
echo "after_calibration_plate_off_least_mv = $&plate_off_least_mv"
echo "after_calibration_plate_on_most_mv = $&plate_on_most_mv"
echo "after_calibration_lsb_middle_mv = $&lsb_middle_mv"

* Sample after idle
let moment = stop - 0.5n
meas tran on2 find v(xsa.xtrim_p.plate2_0) at=$&moment
meas tran on4 find v(xsa.xtrim_p.plate4_0) at=$&moment
meas tran off1 find v(xsa.xtrim_p.plate1_0) at=$&moment
meas tran off3 find v(xsa.xtrim_p.plate3_0) at=$&moment
meas tran off_n1 find v(xsa.xtrim_n.plate1_0) at=$&moment
meas tran off_n4 find v(xsa.xtrim_n.plate4_0) at=$&moment
meas tran off_n_top0 find v(xsa.xtrim_n.top0) at=$&moment
meas tran off_n_bottom0 find v(xsa.xtrim_n.bottom0) at=$&moment
meas tran on_bottom0 find v(xsa.xtrim_p.bottom0) at=$&moment
let off_least = min(min(min(off1, off3), min(off_n1, off_n4)), min(off_n_top0, off_n_bottom0))
let on_most = max(on2, on4)
let plate_off_least_mv = 1000 * off_least
let plate_on_most_mv = 1000 * on_most
let lsb_middle_mv = 1000 * on_bottom0
echo "after_idle_plate_off_least_mv = $&plate_off_least_mv"
echo "after_idle_plate_on_most_mv = $&plate_on_most_mv"
echo "after_idle_lsb_middle_mv = $&lsb_middle_mv"

.endc
.end
