Bitcell read noise margin and write margin

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Wordline high, bitlines ramped one at a time for the write
vwl wl_source 0 {vdd}
rwl wl_source wl 100
vbl bl_source 0 pwl(0 {vdd} 5n {vdd} 5005n 0 5010n {vdd})
vblb blb_source 0 pwl(0 {vdd} 5020n {vdd} 10020n 0 10025n {vdd})
rbl bl_source bl 100
rblb blb_source blb 100

* Cell under test
xcell bl blb wl vdd vss bitcell

* Loop breaker
* One storage node at a time is forced through 1 milliohm so that the sweep
* runs along the diagonal q - qb = s*vdd, and the other half reads back the
* cell's own response. Both resistors sit at 1 Tohm while the loop is closed.
.subckt loop_break q qb s vdd
eq q_force 0 vol='v(s)*v(vdd) + v(qb)'
rq q_force q 1e12
eqb qb_force 0 vol='v(q) - v(s)*v(vdd)'
rqb qb_force qb 1e12
.ends loop_break
vs s 0 0
xbreak xcell.q xcell.qb s vdd loop_break

* Stored 1 before the first write
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
* Trace the half with q forced
alter r.xbreak.rq = 1e-3
dc vs -1 1 0.002
let qb_right = v(xcell.qb)

* Trace the half with qb forced
alter r.xbreak.rq = 1e12
alter r.xbreak.rqb = 1e-3
dc vs -1 1 0.002

* Find the three crossings of the two curves
* On each diagonal the difference of the two curves' q values is the side of
* the square that fits there. Each lobe lies between two crossings, so a cell
* with fewer than three has no margin to report.
let side = v(s)*v(vdd) + dc1.qb_right - v(xcell.q)
let cross_first = 2
let cross_middle = 2
let cross_last = 2
meas dc cross_first when side=0 cross=1
meas dc cross_middle when side=0 cross=2
meas dc cross_last when side=0 cross=3
let bistable = (cross_last lt 2)

* Take the smaller lobe
let lobe_first = vecmax(abs(side)*(v(s) gt cross_first)*(v(s) lt cross_middle))
let lobe_second = vecmax(abs(side)*(v(s) gt cross_middle)*(v(s) lt cross_last))
let read_snm_mv = 1000*lobe_first
if lobe_second < lobe_first
  let read_snm_mv = 1000*lobe_second
end
if read_snm_mv <= 0
  let bistable = 0
end
set bistable = "$&bistable"
set read_snm = "$&read_snm_mv"

* Release the loop for the write
alter r.xbreak.rqb = 1e12

* Ramp BL, then BLB, down slowly
* The write margin is the bitline voltage at which the cell flips (q = qb),
* with WL and the other bitline at vdd. Each ramp takes 5 us because the cell
* slows down near its flip. A 500 ns ramp reads 15 mV low at fs and -40 C,
* this one about 3 mV low.
tran 2n 10030n
let flip_bl = -1
let flip_blb = -1
meas tran supply find v(vdd) at=5n
meas tran q_before_write0 find v(xcell.q) at=5n
meas tran q_before_write1 find v(xcell.q) at=5020n
meas tran flip_bl find v(bl) when v(xcell.q)=v(xcell.qb) cross=1
meas tran flip_blb find v(blb) when v(xcell.q)=v(xcell.qb) td=5020n cross=1

* Take the worse side
let write_margin_mv = 1000*flip_bl
if flip_blb < flip_bl
  let write_margin_mv = 1000*flip_blb
end
let written = (flip_bl gt 0)*(flip_blb gt 0)

* Check that the cell holds a full level at the start of each write
let settled = (q_before_write0 gt 0.9*supply)*(q_before_write1 lt 0.1*supply)

* Print only what was found
if settled = 0
  echo "snm: a storage node sat between 10% and 90% of vdd at a write start"
else
  if $bistable = 1
    echo "read_snm_mv = $read_snm"
  else
    echo "snm: the butterfly has no second lobe, so no read margin is printed"
  end
  if written = 1
    echo "write_margin_mv = $&write_margin_mv"
  else
    echo "snm: the cell did not flip on both sides, so no write margin is printed"
  end
end
.endc

.end
