* Sense amplifier function and timing

.param period=6n fire=2n width=2.5n edge=50p dv=30m

* Supply the circuit, with the amplifiers on their own source
vdd vdd 0 {vdd}
vdd_sense vdd_sense 0 {vdd}
vss vss 0 0

* Drive sense enable through a kit buffer to four amplifiers
vse_src se_src 0 pwl(0 0 {fire} 0 {fire+edge} {vdd} {fire+width} {vdd} {fire+width+edge} 0 {period} 0) r=0
rse se_src se_in 100
xbuf_se se_in vss vss vdd vdd se sky130_fd_sc_hd__buf_4
cw_se se vss 4f

* Mark firings 0 and 2 as reads
vrd_src rd_src 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd} {period+0.5n} {vdd} {period+0.5n+edge} 0
+ {2*period+0.5n} 0 {2*period+0.5n+edge} {vdd} {3*period+0.5n} {vdd} {3*period+0.5n+edge} 0)
rrd rd_src rd_in 100
xbuf_rd rd_in vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
cw_rd rd vss 4f

* Hold the trim code at zero
vcode_src code_src 0 0
rcode code_src code_in 100
xbuf_code code_in vss vss vdd vdd code sky130_fd_sc_hd__buf_1

* Apply +dv, -dv, -dv and +dv to the data lines
vinp_src inp_src 0 pwl(0 {vdd} {period+0.3n} {vdd} {period+0.3n+edge} {vdd-dv} {3*period+0.3n} {vdd-dv} {3*period+0.3n+edge} {vdd})
vinn_src inn_src 0 pwl(0 {vdd-dv} {period+0.3n} {vdd-dv} {period+0.3n+edge} {vdd} {3*period+0.3n} {vdd} {3*period+0.3n+edge} {vdd-dv})
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp vss 20f
cinn inn vss 20f

* Load each amplifier with its output buffers
xsa0 inp inn se rd code code code code code code code code code code out0 dec0 vdd_sense vss sense_amp
xsa1 inp inn se rd code code code code code code code code code code out1 dec1 vdd_sense vss sense_amp
xsa2 inp inn se rd code code code code code code code code code code out2 dec2 vdd_sense vss sense_amp
xsa3 inp inn se rd code code code code code code code code code code out3 dec3 vdd_sense vss sense_amp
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
save i(vdd_sense) v(se) v(out0) v(dec0) v(xsa0.integrate_p) v(xsa0.integrate_n) @m.xsa0.xinput_p.msky130_fd_pr__nfet_01v8[id] @m.xsa0.xinput_p.msky130_fd_pr__nfet_01v8[gm]
tran 5p 24n
let vmax = maximum(v(se))
let half = vmax / 2
let low = 0.1 * vmax
let high = 0.9 * vmax

* Check the latches before and after each firing
let expected_out = vector(8)
let expected_dec = vector(8)
let expected_out[0] = 0
let expected_dec[0] = 0
let expected_out[1] = 1
let expected_dec[1] = 1
let expected_out[2] = 1
let expected_dec[2] = 1
let expected_out[3] = 1
let expected_dec[3] = 0
let expected_out[4] = 1
let expected_dec[4] = 0
let expected_out[5] = 0
let expected_dec[5] = 0
let expected_out[6] = 0
let expected_dec[6] = 0
let expected_out[7] = 0
let expected_dec[7] = 1
let errors = 0
let k = 0
while k < 4
  let t_before = k * 6n + 1.8n
  let t_after = k * 6n + 4.3n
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
  if (out_before gt half) ne expected_out[i]
    let errors = errors + 1
  end
  if (dec_before gt half) ne expected_dec[i]
    let errors = errors + 1
  end
  if (out_after gt half) ne expected_out[j]
    let errors = errors + 1
  end
  if (dec_after gt half) ne expected_dec[j]
    let errors = errors + 1
  end
  let k = k + 1
end

* Measure the delays from sense enable
meas tran se_rise0 when v(se)=$&half rise=1
meas tran se_rise2 when v(se)=$&half rise=3
meas tran out_rise when v(out0)=$&half rise=1
meas tran out_fall when v(out0)=$&half fall=1
meas tran dec_rise when v(dec0)=$&half rise=1
meas tran dec_fall when v(dec0)=$&half fall=1
let out_delay_rise = out_rise - se_rise0
let out_delay_fall = out_fall - se_rise2
let se_to_out_ps = 1e12 * ((out_delay_rise gt out_delay_fall) ? out_delay_rise : out_delay_fall)
meas tran se_rise1 when v(se)=$&half rise=2
meas tran se_rise3 when v(se)=$&half rise=4
let dec_delay_rise = dec_rise - se_rise0
let dec_delay_fall = dec_fall - se_rise1
let se_to_dec_ps = 1e12 * ((dec_delay_rise gt dec_delay_fall) ? dec_delay_rise : dec_delay_fall)

* Measure the input pair and node capacitance once the node has fallen 0.2 V
let node_level = vmax - 0.2
meas tran t_integrate when v(xsa0.integrate_p)=$&node_level fall=1
let gm_over_id = @m.xsa0.xinput_p.msky130_fd_pr__nfet_01v8[gm] / @m.xsa0.xinput_p.msky130_fd_pr__nfet_01v8[id]
let node_slope = deriv(v(xsa0.integrate_p))
meas tran pair_gmid find gm_over_id at=$&t_integrate
meas tran pair_id find @m.xsa0.xinput_p.msky130_fd_pr__nfet_01v8[id] at=$&t_integrate
meas tran slope find node_slope at=$&t_integrate
let node_cap_ff = -1e15 * pair_id / slope

* Measure the amplifier's own energy per firing over the last three firings
meas tran sense_charge integ i(vdd_sense) from=6n to=24n
let energy_fj = -1e15 * sense_charge * vmax / 12

echo "sense_errors = $&errors"
echo "se_to_out_ps = $&se_to_out_ps"
echo "se_to_dec_ps = $&se_to_dec_ps"
echo "pair_gmid = $&pair_gmid"
let pair_id_ua = 1e6 * pair_id
echo "pair_id_ua = $&pair_id_ua"
echo "node_cap_ff = $&node_cap_ff"
echo "energy_fj = $&energy_fj"
.endc
.end
