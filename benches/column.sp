Column write and read

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Control stimulus
* Each 10 ns cycle precharges in its low half. Cycle 1 writes 0, cycle 2
* reads it, cycle 3 writes 1 and cycle 4 reads it. The read wordline lasts
* 0.9 ns, as SE would end it.
vpcb pcb_source 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0)
vsel sel_source 0 pwl(0 0 5.3n 0 5.4n {vdd} 9.6n {vdd} 9.7n 0 15.3n 0 15.4n {vdd} 19.6n {vdd} 19.7n 0
+ 25.3n 0 25.4n {vdd} 29.6n {vdd} 29.7n 0 35.3n 0 35.4n {vdd} 39.6n {vdd} 39.7n 0)
vwl wl_source 0 pwl(0 0 5.3n 0 5.4n {vdd} 9.5n {vdd} 9.6n 0 15.3n 0 15.4n {vdd} 16.3n {vdd} 16.4n 0
+ 25.3n 0 25.4n {vdd} 29.5n {vdd} 29.6n 0 35.3n 0 35.4n {vdd} 36.3n {vdd} 36.4n 0)
vwp wp_source 0 pwl(0 0 5.3n 0 5.4n {vdd} 9.5n {vdd} 9.6n 0 25.3n 0 25.4n {vdd} 29.5n {vdd} 29.6n 0)
vdata d_source 0 pwl(0 0 22n 0 22.1n {vdd})

* Kit buffers at every driven input
rpcb pcb_source pcb_in 100
xbuf_pcb pcb_in vss vss vdd vdd pcb sky130_fd_sc_hd__buf_2
rdpcb pcb_source dpcb_in 100
xbuf_dpcb dpcb_in vss vss vdd vdd dpcb sky130_fd_sc_hd__buf_2
rsel sel_source sel_in 100
xbuf_sel sel_in vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
rwl wl_source wl_in 100
xbuf_wl wl_in vss vss vdd vdd wl0 sky130_fd_sc_hd__buf_2
rwp wp_source wp_in 100
xbuf_wp wp_in vss vss vdd vdd wp sky130_fd_sc_hd__buf_2
rdata d_source d_in 100
xbuf_data d_in vss vss vdd vdd d sky130_fd_sc_hd__buf_2

* Column 0 with 16 cells, row 0 accessed
xc0 bl0 blb0 wl0 vdd vss bitcell
xc1 bl0 blb0 vss vdd vss bitcell
xc2 bl0 blb0 vss vdd vss bitcell
xc3 bl0 blb0 vss vdd vss bitcell
xc4 bl0 blb0 vss vdd vss bitcell
xc5 bl0 blb0 vss vdd vss bitcell
xc6 bl0 blb0 vss vdd vss bitcell
xc7 bl0 blb0 vss vdd vss bitcell
xc8 bl0 blb0 vss vdd vss bitcell
xc9 bl0 blb0 vss vdd vss bitcell
xc10 bl0 blb0 vss vdd vss bitcell
xc11 bl0 blb0 vss vdd vss bitcell
xc12 bl0 blb0 vss vdd vss bitcell
xc13 bl0 blb0 vss vdd vss bitcell
xc14 bl0 blb0 vss vdd vss bitcell
xc15 bl0 blb0 vss vdd vss bitcell
xpre0 bl0 blb0 pcb vdd precharge

* Wire loads, 16 cells along the wordline and along each bitline
cwl0 wl0 vss 4.0f
cbl0 bl0 vss 4.8f
cblb0 blb0 vss 4.8f

* Unselected columns of the mux, precharged and idle
xpre1 bl1 blb1 pcb vdd precharge
xpre2 bl2 blb2 pcb vdd precharge
xpre3 bl3 blb3 pcb vdd precharge
cbl1 bl1 vss 4.8f
cblb1 blb1 vss 4.8f
cbl2 bl2 vss 4.8f
cblb2 blb2 vss 4.8f
cbl3 bl3 vss 4.8f
cblb3 blb3 vss 4.8f

* Column mux with its data lines
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 vss vss vss wp d dl dlb dpcb vdd vss column_mux
cdl dl vss 1.5f
cdlb dlb vss 1.5f

* Sense amplifier as the data-line load, idle with SE low and code zero
xsense dl dlb vss vss vss vss vss vss vss vss vss vss vss vss sense_out sense_dec vdd vss sense_amp
.ic v(sense_out)=0 v(xsense.out_b)={vdd} v(sense_dec)=0 v(xsense.dec_b)={vdd}

* Read current probe, a cell storing 0 with WL and BL at vdd
vprobe probe_bl 0 {vdd}
xprobe probe_bl vdd vdd vdd vss bitcell

* Stored data, row 0 holding 1 and the other rows alternating
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xprobe.q)=0 v(xprobe.qb)={vdd}
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}

.control
tran 5p 45n

* Set thresholds
meas tran supply find v(vdd) at=1n
let half = supply/2
let precharge_end = 0.02*supply
let follow_level = supply - 0.1

* Preset every search, so that a missed crossing leaves a value that fails
let wp_rise0 = -1
let wp_rise1 = -1
let flip0 = -1
let flip1 = -1
let end0 = -1
let end1 = -1
let bl_fall0 = -1
let dl_fall0 = -1
let bl_fall1 = -1
let dl_fall1 = -1
let wl_read0 = -1
let wl_read1 = -1
let split0 = -1
let split1 = -1

* Measure write time, WP rise to the cell's flip
meas tran wp_rise0 when v(wp)=$&half rise=1
meas tran flip0 when v(xc0.q)=v(xc0.qb) td=5n cross=1
meas tran wp_rise1 when v(wp)=$&half rise=2
meas tran flip1 when v(xc0.q)=v(xc0.qb) td=25n cross=1
let write0_ps = 1e12*(flip0 - wp_rise0)
let write1_ps = 1e12*(flip1 - wp_rise1)

* Measure the shortfall from vdd as each precharge after a write ends
* The end is taken where the PCB buffer's input starts to rise, because by
* the time the buffer's output crosses 10% its edge has kicked the lines
* above vdd.
meas tran end0 when v(pcb_in)=$&precharge_end rise=2
meas tran end1 when v(pcb_in)=$&precharge_end rise=4
meas tran bl_end0 find v(bl0) at=$&end0
meas tran dl_end0 find v(dl) at=$&end0
meas tran blb_end1 find v(blb0) at=$&end1
meas tran dlb_end1 find v(dlb) at=$&end1
let restore0_mv = 1000*(supply - bl_end0)
if dl_end0 < bl_end0
  let restore0_mv = 1000*(supply - dl_end0)
end
let restore1_mv = 1000*(supply - blb_end1)
if dlb_end1 < blb_end1
  let restore1_mv = 1000*(supply - dlb_end1)
end

* Measure how far the data line lags the falling bitline in each read
meas tran bl_fall0 when v(bl0)=$&follow_level fall=1 td=15n
meas tran dl_fall0 when v(dl)=$&follow_level fall=1 td=15n
meas tran bl_fall1 when v(blb0)=$&follow_level fall=1 td=35n
meas tran dl_fall1 when v(dlb)=$&follow_level fall=1 td=35n
let follow0_ps = 1e12*(dl_fall0 - bl_fall0)
let follow1_ps = 1e12*(dl_fall1 - bl_fall1)

* Sample the read differentials 200 ps after the wordline crosses vdd/2
meas tran wl_read0 when v(wl0)=$&half rise=2
meas tran wl_read1 when v(wl0)=$&half rise=4
let sample0 = wl_read0 + 200p
let sample1 = wl_read1 + 200p
let bl_split = v(blb0) - v(bl0)
let dl_split = v(dlb) - v(dl)
meas tran dv_bl0 find bl_split at=$&sample0
meas tran dv_dl0 find dl_split at=$&sample0
meas tran dv_bl1 find bl_split at=$&sample1
meas tran dv_dl1 find dl_split at=$&sample1
let dv_bl1 = -dv_bl1
let dv_dl1 = -dv_dl1

* Measure the wordline rise to a 30 mV data-line differential
meas tran split0 when dl_split=0.03 rise=1 td=15n
meas tran split1 when dl_split=-0.03 fall=1 td=35n
let dl_split0_ps = 1e12*(split0 - wl_read0)
let dl_split1_ps = 1e12*(split1 - wl_read1)

* Measure the read current of the probe cell
meas tran probe_current find i(vprobe) at=4n
let icell_ua = -1e6*probe_current

* Keep the worse of each pair
let write_ps = write0_ps
if write1_ps > write0_ps
  let write_ps = write1_ps
end
let restore_mv = restore0_mv
if restore1_mv > restore0_mv
  let restore_mv = restore1_mv
end
let dl_follow_ps = follow0_ps
if follow1_ps > follow0_ps
  let dl_follow_ps = follow1_ps
end
let dv_bl_mv = 1000*dv_bl0
if dv_bl1 < dv_bl0
  let dv_bl_mv = 1000*dv_bl1
end
let dv_dl_mv = 1000*dv_dl0
if dv_dl1 < dv_dl0
  let dv_dl_mv = 1000*dv_dl1
end
let found = (wp_rise0 gt 0)*(wp_rise1 gt 0)*(flip0 gt 0)*(flip1 gt 0)*(end0 gt 0)*(end1 gt 0)
let found = found*(bl_fall0 gt 0)*(dl_fall0 gt 0)*(bl_fall1 gt 0)*(dl_fall1 gt 0)
let found = found*(wl_read0 gt 0)*(wl_read1 gt 0)*(split0 gt 0)*(split1 gt 0)
let dl_30mv_ps = dl_split0_ps
if dl_split1_ps > dl_split0_ps
  let dl_30mv_ps = dl_split1_ps
end
set dl_30mv_ps = "$&dl_30mv_ps"
set found = "$&found"
set write_ps = "$&write_ps"
set restore_mv = "$&restore_mv"
set dl_follow_ps = "$&dl_follow_ps"
set dv_bl_mv = "$&dv_bl_mv"
set dv_dl_mv = "$&dv_dl_mv"
set icell_ua = "$&icell_ua"

* Check the storage nodes at every window start and at the end
* Row 0 must hold 1, 0, 0, 1 at the four access starts and 1 at the end,
* and no cell may sit between 10% and 90% of vdd at any of those times.
linearize v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q) v(xc4.q) v(xc5.q) v(xc6.q) v(xc7.q)
+ v(xc8.q) v(xc9.q) v(xc10.q) v(xc11.q) v(xc12.q) v(xc13.q) v(xc14.q) v(xc15.q)
let low = 0.1*tran1.supply
let high = 0.9*tran1.supply
let between = 0*v(xc0.q)
let between = between + (v(xc0.q) gt low)*(v(xc0.q) lt high)
let between = between + (v(xc1.q) gt low)*(v(xc1.q) lt high)
let between = between + (v(xc2.q) gt low)*(v(xc2.q) lt high)
let between = between + (v(xc3.q) gt low)*(v(xc3.q) lt high)
let between = between + (v(xc4.q) gt low)*(v(xc4.q) lt high)
let between = between + (v(xc5.q) gt low)*(v(xc5.q) lt high)
let between = between + (v(xc6.q) gt low)*(v(xc6.q) lt high)
let between = between + (v(xc7.q) gt low)*(v(xc7.q) lt high)
let between = between + (v(xc8.q) gt low)*(v(xc8.q) lt high)
let between = between + (v(xc9.q) gt low)*(v(xc9.q) lt high)
let between = between + (v(xc10.q) gt low)*(v(xc10.q) lt high)
let between = between + (v(xc11.q) gt low)*(v(xc11.q) lt high)
let between = between + (v(xc12.q) gt low)*(v(xc12.q) lt high)
let between = between + (v(xc13.q) gt low)*(v(xc13.q) lt high)
let between = between + (v(xc14.q) gt low)*(v(xc14.q) lt high)
let between = between + (v(xc15.q) gt low)*(v(xc15.q) lt high)
let row0 = (v(xc0.q) gt high)
let wrong = between[1000] + between[3000] + between[5000] + between[7000] + between[9000]
let wrong = wrong + 5 - row0[1000] - (1 - row0[3000]) - (1 - row0[5000]) - row0[7000] - row0[9000]
let settled = (wrong eq 0)
set settled = "$&settled"
setplot tran1

* Print only complete and settled figures
if $settled = 0
  echo "column: a storage node sat between 10% and 90% of vdd, or row 0 held the wrong data"
else
  if $found = 0
    echo "column: a write, a read or a precharge edge was not found"
  else
    echo "icell_ua = $icell_ua"
    echo "write_ps = $write_ps"
    echo "restore_mv = $restore_mv"
    echo "dl_follow_ps = $dl_follow_ps"
    echo "dv_bl_mv = $dv_bl_mv"
    echo "dv_dl_mv = $dv_dl_mv"
    echo "dl_30mv_ps = $dl_30mv_ps"
  end
end
.endc

.end
