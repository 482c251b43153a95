gadvin model arbiters: offsets of separate arbiter instances
* ------------------------------------------------------------------------------
* arbiters.sp     arbiter offsets by bisection of the input skew
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Each arbiter's S and R fall from a kit inverter loaded like a segment TAP
* of stop line A, with two dummy arbiter inputs beside the arbiter's own.
* S falls skew_k after R. A run keeps its mismatch across alterparam and
* reset, so the bisection finds each instance's own balance: the skew at
* which START stops winning. Two more runs time each side alone, S to the
* fall of Q with R 1.1 ns later, and R to the fall of QB with S never
* falling; the offset is the lead of START's Q over STOP's QB at the balance,
* and the input offset its lead over RD where START has won, as the model's
* latch delays take them. Moving the edge with alter instead of alterparam
* left the breakpoints behind and moved the decisions by up to 1.5 ps. The
* supplies are on from the operating point, where S and R high hold both
* latch nodes high, so the edges come 0.2 ns in and each run reads its
* decision 0.85 ns after them.

* ==============================================================================
* Arbiters
* ==============================================================================

.param skew1=0 skew2=0 skew3=0 skew4=0 skew5=0 rdelay=0

vmacro vdd  0 {vdd}
vdrv   vdrv 0 {vdd}
vrsrc  rsrc 0 pwl(0 0 {0.2n + rdelay} 0 {0.23n + rdelay} {vdd})

vssrc1 ssrc1 0 pwl(0 0 {0.2n + skew1} 0 {0.23n + skew1} {vdd})
xdrvs1 s1 ssrc1 vdrv 0 sg13g2_inv_1
xdrvr1 r1 rsrc    vdrv 0 sg13g2_inv_1
xcs1 s1 0 cparasitic C=12f
xcr1 r1 0 cparasitic C=12f
xds1a s1 vdd 0 arbiter_dummy
xds1b s1 vdd 0 arbiter_dummy
xdr1a r1 vdd 0 arbiter_dummy
xdr1b r1 vdd 0 arbiter_dummy
xa1 s1 r1 ts1 tr1 vdd 0 arbiter
xcts1 ts1 0 cparasitic C=3f
xctr1 tr1 0 cparasitic C=3f

vssrc2 ssrc2 0 pwl(0 0 {0.2n + skew2} 0 {0.23n + skew2} {vdd})
xdrvs2 s2 ssrc2 vdrv 0 sg13g2_inv_1
xdrvr2 r2 rsrc    vdrv 0 sg13g2_inv_1
xcs2 s2 0 cparasitic C=12f
xcr2 r2 0 cparasitic C=12f
xds2a s2 vdd 0 arbiter_dummy
xds2b s2 vdd 0 arbiter_dummy
xdr2a r2 vdd 0 arbiter_dummy
xdr2b r2 vdd 0 arbiter_dummy
xa2 s2 r2 ts2 tr2 vdd 0 arbiter
xcts2 ts2 0 cparasitic C=3f
xctr2 tr2 0 cparasitic C=3f

vssrc3 ssrc3 0 pwl(0 0 {0.2n + skew3} 0 {0.23n + skew3} {vdd})
xdrvs3 s3 ssrc3 vdrv 0 sg13g2_inv_1
xdrvr3 r3 rsrc    vdrv 0 sg13g2_inv_1
xcs3 s3 0 cparasitic C=12f
xcr3 r3 0 cparasitic C=12f
xds3a s3 vdd 0 arbiter_dummy
xds3b s3 vdd 0 arbiter_dummy
xdr3a r3 vdd 0 arbiter_dummy
xdr3b r3 vdd 0 arbiter_dummy
xa3 s3 r3 ts3 tr3 vdd 0 arbiter
xcts3 ts3 0 cparasitic C=3f
xctr3 tr3 0 cparasitic C=3f

vssrc4 ssrc4 0 pwl(0 0 {0.2n + skew4} 0 {0.23n + skew4} {vdd})
xdrvs4 s4 ssrc4 vdrv 0 sg13g2_inv_1
xdrvr4 r4 rsrc    vdrv 0 sg13g2_inv_1
xcs4 s4 0 cparasitic C=12f
xcr4 r4 0 cparasitic C=12f
xds4a s4 vdd 0 arbiter_dummy
xds4b s4 vdd 0 arbiter_dummy
xdr4a r4 vdd 0 arbiter_dummy
xdr4b r4 vdd 0 arbiter_dummy
xa4 s4 r4 ts4 tr4 vdd 0 arbiter
xcts4 ts4 0 cparasitic C=3f
xctr4 tr4 0 cparasitic C=3f

vssrc5 ssrc5 0 pwl(0 0 {0.2n + skew5} 0 {0.23n + skew5} {vdd})
xdrvs5 s5 ssrc5 vdrv 0 sg13g2_inv_1
xdrvr5 r5 rsrc    vdrv 0 sg13g2_inv_1
xcs5 s5 0 cparasitic C=12f
xcr5 r5 0 cparasitic C=12f
xds5a s5 vdd 0 arbiter_dummy
xds5b s5 vdd 0 arbiter_dummy
xdr5a r5 vdd 0 arbiter_dummy
xdr5b r5 vdd 0 arbiter_dummy
xa5 s5 r5 ts5 tr5 vdd 0 arbiter
xcts5 ts5 0 cparasitic C=3f
xctr5 tr5 0 cparasitic C=3f

* ==============================================================================
* Bisection
* ==============================================================================

.control
set num_threads=1
let low1 = -40e-12
let high1 = 40e-12
let low2 = -40e-12
let high2 = 40e-12
let low3 = -40e-12
let high3 = 40e-12
let low4 = -40e-12
let high4 = 40e-12
let low5 = -40e-12
let high5 = 40e-12

* 11 halvings of 80 ps leave 40 fs
repeat 11
  let skew1 = (low1 + high1) / 2
  alterparam skew1 = $&skew1
  let skew2 = (low2 + high2) / 2
  alterparam skew2 = $&skew2
  let skew3 = (low3 + high3) / 2
  alterparam skew3 = $&skew3
  let skew4 = (low4 + high4) / 2
  alterparam skew4 = $&skew4
  let skew5 = (low5 + high5) / 2
  alterparam skew5 = $&skew5
  reset
  tran 10p 1.1n
  meas tran supply find v(vdd) at=1.05n
  let half = supply / 2
  meas tran won1 find v(ts1) at=1.05n
  if won1 > half
    let low1 = skew1
  else
    let high1 = skew1
  end
  meas tran won2 find v(ts2) at=1.05n
  if won2 > half
    let low2 = skew2
  else
    let high2 = skew2
  end
  meas tran won3 find v(ts3) at=1.05n
  if won3 > half
    let low3 = skew3
  else
    let high3 = skew3
  end
  meas tran won4 find v(ts4) at=1.05n
  if won4 > half
    let low4 = skew4
  else
    let high4 = skew4
  end
  meas tran won5 find v(ts5) at=1.05n
  if won5 > half
    let low5 = skew5
  else
    let high5 = skew5
  end
end

* an offset at either end of the range is not found
let found = 1
if low1 < -39.9e-12 | high1 > 39.9e-12
  let found = 0
end
if low2 < -39.9e-12 | high2 > 39.9e-12
  let found = 0
end
if low3 < -39.9e-12 | high3 > 39.9e-12
  let found = 0
end
if low4 < -39.9e-12 | high4 > 39.9e-12
  let found = 0
end
if low5 < -39.9e-12 | high5 > 39.9e-12
  let found = 0
end
echo "offsets_found = $&found"

* the balance of each instance, kept as a variable across the runs below
let balance = (low1 + high1) / 2
set balance1 = $&balance
let balance = (low2 + high2) / 2
set balance2 = $&balance
let balance = (low3 + high3) / 2
set balance3 = $&balance
let balance = (low4 + high4) / 2
set balance4 = $&balance
let balance = (low5 + high5) / 2
set balance5 = $&balance

* START alone: S at 0.2 ns to the fall of Q, and R 1.1 ns later to RD
alterparam skew1 = 0
alterparam skew2 = 0
alterparam skew3 = 0
alterparam skew4 = 0
alterparam skew5 = 0
alterparam rdelay = 1.1n
reset
tran 10p 2.2n
meas tran supply find v(vdd) at=2.1n
let half = supply / 2
meas tran fall_q1 when v(xa1.q)=$&half fall=1 td=0.1n
meas tran rise_rd1 when v(xa1.rd)=$&half rise=1 td=0.1n
let delay = fall_q1 - 0.2n
set start1 = $&delay
let delay = rise_rd1 - 1.3n
set input1 = $&delay
meas tran fall_q2 when v(xa2.q)=$&half fall=1 td=0.1n
meas tran rise_rd2 when v(xa2.rd)=$&half rise=1 td=0.1n
let delay = fall_q2 - 0.2n
set start2 = $&delay
let delay = rise_rd2 - 1.3n
set input2 = $&delay
meas tran fall_q3 when v(xa3.q)=$&half fall=1 td=0.1n
meas tran rise_rd3 when v(xa3.rd)=$&half rise=1 td=0.1n
let delay = fall_q3 - 0.2n
set start3 = $&delay
let delay = rise_rd3 - 1.3n
set input3 = $&delay
meas tran fall_q4 when v(xa4.q)=$&half fall=1 td=0.1n
meas tran rise_rd4 when v(xa4.rd)=$&half rise=1 td=0.1n
let delay = fall_q4 - 0.2n
set start4 = $&delay
let delay = rise_rd4 - 1.3n
set input4 = $&delay
meas tran fall_q5 when v(xa5.q)=$&half fall=1 td=0.1n
meas tran rise_rd5 when v(xa5.rd)=$&half rise=1 td=0.1n
let delay = fall_q5 - 0.2n
set start5 = $&delay
let delay = rise_rd5 - 1.3n
set input5 = $&delay

* STOP alone: R at 0.2 ns to the fall of QB, S beyond the run
alterparam skew1 = 10n
alterparam skew2 = 10n
alterparam skew3 = 10n
alterparam skew4 = 10n
alterparam skew5 = 10n
alterparam rdelay = 0
reset
tran 10p 1.1n
meas tran supply find v(vdd) at=1.05n
let half = supply / 2
meas tran fall_qb1 when v(xa1.qb)=$&half fall=1 td=0.1n
let offset1 = ($balance1 + $start1 - (fall_qb1 - 0.2n)) * 1e12
let input_offset1 = ($balance1 + $start1 - $input1) * 1e12
echo "offset1_ps = $&offset1"
echo "input_offset1_ps = $&input_offset1"
meas tran fall_qb2 when v(xa2.qb)=$&half fall=1 td=0.1n
let offset2 = ($balance2 + $start2 - (fall_qb2 - 0.2n)) * 1e12
let input_offset2 = ($balance2 + $start2 - $input2) * 1e12
echo "offset2_ps = $&offset2"
echo "input_offset2_ps = $&input_offset2"
meas tran fall_qb3 when v(xa3.qb)=$&half fall=1 td=0.1n
let offset3 = ($balance3 + $start3 - (fall_qb3 - 0.2n)) * 1e12
let input_offset3 = ($balance3 + $start3 - $input3) * 1e12
echo "offset3_ps = $&offset3"
echo "input_offset3_ps = $&input_offset3"
meas tran fall_qb4 when v(xa4.qb)=$&half fall=1 td=0.1n
let offset4 = ($balance4 + $start4 - (fall_qb4 - 0.2n)) * 1e12
let input_offset4 = ($balance4 + $start4 - $input4) * 1e12
echo "offset4_ps = $&offset4"
echo "input_offset4_ps = $&input_offset4"
meas tran fall_qb5 when v(xa5.qb)=$&half fall=1 td=0.1n
let offset5 = ($balance5 + $start5 - (fall_qb5 - 0.2n)) * 1e12
let input_offset5 = ($balance5 + $start5 - $input5) * 1e12
echo "offset5_ps = $&offset5"
echo "input_offset5_ps = $&input_offset5"
.endc
.end
