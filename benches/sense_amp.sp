* Sense amplifier function, timing, energy and kickback

.param period=6n release=0.5n connect=0.6n disconnect=1.8n fire=2n width=2.5n edge=50p
.param small=40m large=100m

* Supply the measured amplifier from its own source
vdd vdd 0 {vdd}
vdd_sa0 vdd_sa0 0 {vdd}
vss vss 0 0

* Drive sense enable through one kit buffer to the four amplifiers
vse_src se_src 0 pulse(0 {vdd} {fire} {edge} {edge} {width} {period})
rse se_src se_in 100
xbuf_se se_in vss vss vdd vdd se sky130_fd_sc_hd__buf_4
cw_se se vss 4f

* Measure the charge that amplifier 0 takes from SE
vse_probe se se_sa0 0

* Precharge bitlines and data lines until release, and again from SE's fall
vpcb_src pcb_src 0 pwl(0 0 {release} 0 {release+edge} {vdd} {fire+width} {vdd} {fire+width+edge} 0 {period} 0) r=0
rpcb pcb_src pcb_in 100
xbuf_pcb pcb_in vss vss vdd vdd pcb sky130_fd_sc_hd__buf_2
cw_pcb pcb vss 4f

* Select column 0 from connect until SE rises, so the data lines float from then on
vsel_src sel_src 0 pulse(0 {vdd} {connect} {edge} {edge} {fire-connect-edge} {period})
rsel sel_src sel_in 100
xbuf_sel sel_in vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
vlow_src low_src 0 0
rlow low_src low_in 100
xbuf_low low_in vss vss vdd vdd low sky130_fd_sc_hd__buf_1

* Mark firings 0, 2 and 4 to 7 as reads
vrd_src rd_src 0 pwl(0 0 {release} 0 {release+edge} {vdd} {period+release} {vdd} {period+release+edge} 0
+ {2*period+release} 0 {2*period+release+edge} {vdd} {3*period+release} {vdd} {3*period+release+edge} 0
+ {4*period+release} 0 {4*period+release+edge} {vdd})
rrd rd_src rd_in 100
xbuf_rd rd_in vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
cw_rd rd vss 4f

* Hold the trim code at zero
vcode_src code_src 0 0
rcode code_src code_in 100
xbuf_code code_in vss vss vdd vdd code sky130_fd_sc_hd__buf_1

* Bitline levels of firings 0 to 7: +small, -small, -small, +small, +large, -large, -large, +large
* A positive split reads INP above INN. Each level is set while the column is selected and
* left before SE rises.
vtarget_bl target_bl 0 pwl(0 {vdd} {period} {vdd} {period+edge} {vdd-small} {3*period} {vdd-small}
+ {3*period+edge} {vdd} {5*period} {vdd} {5*period+edge} {vdd-large} {7*period} {vdd-large} {7*period+edge} {vdd})
vtarget_blb target_blb 0 pwl(0 {vdd-small} {period} {vdd-small} {period+edge} {vdd} {3*period} {vdd}
+ {3*period+edge} {vdd-small} {4*period} {vdd-small} {4*period+edge} {vdd-large} {5*period} {vdd-large}
+ {5*period+edge} {vdd} {7*period} {vdd} {7*period+edge} {vdd-large})
vcell_src cell 0 pulse(0 1 {connect+0.1n} {edge} {edge} {disconnect-connect-0.1n-edge} {period})
scell_bl bl target_bl cell 0 cellswitch
scell_blb blb target_blb cell 0 cellswitch
.model cellswitch sw vt=0.5 vh=0.1 ron=2k roff=1e12

* Bitline pair of amplifier 0, 16 cells of 0.30 fF wire and 0.30 fF junction each
xprecharge bl blb pcb vdd precharge
cbl bl vss 9.6f
cblb blb vss 9.6f

* Column mux of amplifier 0, other columns idle at vdd
xmux bl vdd vdd vdd blb vdd vdd vdd sel low low low low low dl dlb pcb vdd vss column_mux
cw_dl dl vss 1f
cw_dlb dlb vss 1f

* Amplifiers 1 to 3 load SE, with a fixed split on inputs of their own
vother_p other_p_src 0 {vdd}
vother_n other_n_src 0 {vdd-small}
rother_p other_p_src other_p 2k
rother_n other_n_src other_n 2k
cother_p other_p vss 10f
cother_n other_n vss 10f

* Load each amplifier with its output buffers
xsa0 dl dlb se_sa0 rd code code code code code code code code code code out0 dec0 vdd_sa0 vss sense_amp
xsa1 other_p other_n se rd code code code code code code code code code code out1 dec1 vdd vss sense_amp
xsa2 other_p other_n se rd code code code code code code code code code code out2 dec2 vdd vss sense_amp
xsa3 other_p other_n se rd code code code code code code code code code code out3 dec3 vdd vss sense_amp
xbuf_q0 out0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_4
xbuf_q1 out1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_4
xbuf_q2 out2 vss vss vdd vdd q2 sky130_fd_sc_hd__buf_4
xbuf_q3 out3 vss vss vdd vdd q3 sky130_fd_sc_hd__buf_4
xbuf_dec0 dec0 vss vss vdd vdd decq0 sky130_fd_sc_hd__buf_2
xbuf_dec1 dec1 vss vss vdd vdd decq1 sky130_fd_sc_hd__buf_2
xbuf_dec2 dec2 vss vss vdd vdd decq2 sky130_fd_sc_hd__buf_2
xbuf_dec3 dec3 vss vss vdd vdd decq3 sky130_fd_sc_hd__buf_2
cw_out0 out0 vss 2f
cw_out1 out1 vss 2f
cw_out2 out2 vss 2f
cw_out3 out3 vss 2f
cw_dec0 dec0 vss 2f
cw_dec1 dec1 vss 2f
cw_dec2 dec2 vss 2f
cw_dec3 dec3 vss 2f

* Start the output latches at zero
.ic v(out0)=0 v(xsa0.out_b)={vdd} v(dec0)=0 v(xsa0.dec_b)={vdd}
.ic v(out1)=0 v(xsa1.out_b)={vdd} v(dec1)=0 v(xsa1.dec_b)={vdd}
.ic v(out2)=0 v(xsa2.out_b)={vdd} v(dec2)=0 v(xsa2.dec_b)={vdd}
.ic v(out3)=0 v(xsa3.out_b)={vdd} v(dec3)=0 v(xsa3.dec_b)={vdd}

.control
save v(se) v(out0) v(dec0) v(dl) v(dlb) v(xsa0.integrate_p) v(xsa0.integrate_n) i(vdd_sa0) i(vse_probe)
tran 5p 48n
let vmax = maximum(v(se))
let half = vmax / 2
let low = 0.1 * vmax
let high = 0.9 * vmax
let cycle = 6n
let fire = 2n
let width = 2.5n

* Check the latches before and after each firing
let expected_out = vector(16)
let expected_dec = vector(16)
compose out_levels values 0 1 1 1 1 0 0 0 0 1 1 0 0 0 0 1
compose dec_levels values 0 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1
let errors = 0
let k = 0
while k < 8
  let t_before = k * cycle + fire - 0.2n
  let t_after = k * cycle + fire + width - 0.2n
  meas tran out_before find v(out0) at=$&t_before
  meas tran dec_before find v(dec0) at=$&t_before
  meas tran out_after find v(out0) at=$&t_after
  meas tran dec_after find v(dec0) at=$&t_after
  let i = 2 * k
  let j = 2 * k + 1
  if (out_before gt low) & (out_before lt high)
    let errors = errors + 1
  end
  if (dec_before gt low) & (dec_before lt high)
    let errors = errors + 1
  end
  if (out_after gt low) & (out_after lt high)
    let errors = errors + 1
  end
  if (dec_after gt low) & (dec_after lt high)
    let errors = errors + 1
  end
  if (out_before gt half) ne out_levels[i]
    let errors = errors + 1
  end
  if (dec_before gt half) ne dec_levels[i]
    let errors = errors + 1
  end
  if (out_after gt half) ne out_levels[j]
    let errors = errors + 1
  end
  if (dec_after gt half) ne dec_levels[j]
    let errors = errors + 1
  end
  let k = k + 1
end

* Measure the delays from SE with the small split, OUT in firings 0 and 2, DEC in 0 and 1
meas tran se_rise0 when v(se)=$&half rise=1
meas tran se_rise1 when v(se)=$&half rise=2
meas tran se_rise2 when v(se)=$&half rise=3
meas tran out_rise when v(out0)=$&half rise=1
meas tran out_fall when v(out0)=$&half fall=1
meas tran dec_rise when v(dec0)=$&half rise=1
meas tran dec_fall when v(dec0)=$&half fall=1
let out_delay_rise = out_rise - se_rise0
let out_delay_fall = out_fall - se_rise2
let se_to_out_ps = 1e12 * ((out_delay_rise gt out_delay_fall) ? out_delay_rise : out_delay_fall)
let dec_delay_rise = dec_rise - se_rise0
let dec_delay_fall = dec_fall - se_rise1
let se_to_dec_ps = 1e12 * ((dec_delay_rise gt dec_delay_fall) ? dec_delay_rise : dec_delay_fall)

* Measure the energy of amplifier 0 in each firing with the large split, from the start of its cycle
let energy_fj = vector(4)
let k = 4
while k < 8
  let t_start = k * cycle
  let t_stop = (k + 1) * cycle
  meas tran charge integ i(vdd_sa0) from=$&t_start to=$&t_stop
  let energy_fj[k - 4] = -1e15 * charge * vmax
  let k = k + 1
end
let energy_pj = 1e-3 * maximum(energy_fj)
let energy_repeat_pj = 1e-3 * energy_fj[2]

* Measure the charge that amplifier 0 takes from SE while it rises, as a capacitance
let t_start = 4 * cycle + fire - 0.1n
let t_stop = 4 * cycle + fire + 0.5n
meas tran se_charge integ i(vse_probe) from=$&t_start to=$&t_stop
let se_cap_ff = 1e15 * se_charge / vmax

* Measure the data lines' disturbance while they float and after SE falls, in every firing
let float_mv = 0
let lift_mv = 0
let split_mv = 0
let k = 0
while k < 8
  let edge_number = k + 1
  meas tran t_rise when v(se)=$&half rise=$&edge_number
  let t_fall = k * cycle + fire + width
  let t_settled = k * cycle + fire + width + 1n
  meas tran dl_start find v(dl) at=$&t_rise
  meas tran dlb_start find v(dlb) at=$&t_rise
  meas tran dl_high max v(dl) from=$&t_rise to=$&t_fall
  meas tran dl_low min v(dl) from=$&t_rise to=$&t_fall
  meas tran dlb_high max v(dlb) from=$&t_rise to=$&t_fall
  meas tran dlb_low min v(dlb) from=$&t_rise to=$&t_fall
  let excursions = vector(4)
  let excursions[0] = abs(dl_high - dl_start)
  let excursions[1] = abs(dl_low - dl_start)
  let excursions[2] = abs(dlb_high - dlb_start)
  let excursions[3] = abs(dlb_low - dlb_start)
  let moved = 1e3 * maximum(excursions)
  let float_mv = (moved gt float_mv) ? moved : float_mv
  let split = v(dl) - v(dlb)
  meas tran split_start find split at=$&t_rise
  meas tran split_high max split from=$&t_rise to=$&t_fall
  meas tran split_low min split from=$&t_rise to=$&t_fall
  let changed = 1e3 * ((abs(split_high - split_start) gt abs(split_low - split_start)) ? abs(split_high - split_start) : abs(split_low - split_start))
  let split_mv = (changed gt split_mv) ? changed : split_mv
  meas tran dl_top max v(dl) from=$&t_fall to=$&t_settled
  meas tran dlb_top max v(dlb) from=$&t_fall to=$&t_settled
  let lifted = 1e3 * (((dl_top gt dlb_top) ? dl_top : dlb_top) - vmax)
  let lift_mv = (lifted gt lift_mv) ? lifted : lift_mv
  let k = k + 1
end

* Measure the integration node's slope once it has fallen 0.2 V
* Only named nets are probed, so the bench runs on the schematic and on the extracted netlist alike.
let node_level = vmax - 0.2
meas tran t_integrate when v(xsa0.integrate_p)=$&node_level fall=1
let node_slope = deriv(v(xsa0.integrate_p))
meas tran slope find node_slope at=$&t_integrate
let node_slope_v_ns = -1e-9 * slope

* Measure how far the integration nodes fall in a firing with the large split
let t_start = 4 * cycle + fire
let t_stop = 4 * cycle + fire + width
meas tran node_p_low min v(xsa0.integrate_p) from=$&t_start to=$&t_stop
meas tran node_n_low min v(xsa0.integrate_n) from=$&t_start to=$&t_stop
let node_swing_v = vmax - ((node_p_low lt node_n_low) ? node_p_low : node_n_low)

echo "sense_errors = $&errors"
echo "se_to_out_ps = $&se_to_out_ps"
echo "se_to_dec_ps = $&se_to_dec_ps"
echo "energy_pj = $&energy_pj"
echo "energy_repeat_pj = $&energy_repeat_pj"
echo "se_cap_ff = $&se_cap_ff"
echo "dl_float_mv = $&float_mv"
echo "dl_split_mv = $&split_mv"
echo "dl_lift_mv = $&lift_mv"
echo "node_swing_v = $&node_swing_v"
echo "node_slope_v_ns = $&node_slope_v_ns"
.endc
.end
