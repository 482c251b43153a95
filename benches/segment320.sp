gadvin segment320: delta of the 320 ps stage of line 3
* ------------------------------------------------------------------------------
* segment320.sp     320 ps stage delta of line 3
* ------------------------------------------------------------------------------

.include $ROOT/spice/vdl_line.spice

* supplies, on from the operating point
vmacro vdd  0 {vdd}
vdrv   vdrv 0 {vdd}

* launch, both lines together, 0.2 ns in
vlaunch src 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0)
xdrvs sin src vdrv 0 sg13g2_inv_2
xdrvp pin src vdrv 0 sg13g2_inv_2

* Lines armed from the operating point, RB high. Every node is
* held by the inputs, so the operating point is the idle line that a reset
* pulse leaves. Launched 2.5 ns after a reset pulse, the stage delta was the
* same to 1 fs (62.528 ps at cold), on the same 10 ps steps.
vrbsrc rbsrc 0 0
xdrvrb rb rbsrc vdrv 0 sg13g2_inv_4
xdrvrl rl rb vdrv 0 sg13g2_inv_16

* group B with the parity-gate inputs as load; line 4 starts with line 3
* from a driver of its own
xdrvs4 sin4 src vdrv 0 sg13g2_inv_2
xgroupb sin sin4 pin ts1 ts2 ts41 tr1 tr2 tr41 rl vdd 0 vdl_group_b
xlts1  lts1  ts1  vdd 0 sg13g2_inv_1
xlts2  lts2  ts2  vdd 0 sg13g2_inv_1
xlts41 lts41 ts41 vdd 0 sg13g2_inv_1
xltr1  ltr1  tr1  vdd 0 sg13g2_inv_1
xltr2  ltr2  tr2  vdd 0 sg13g2_inv_1
xltr41 ltr41 tr41 vdd 0 sg13g2_inv_1

* stage 2 delta
.meas tran start1 when v(xgroupb.s3_1)='vdd/2' rise=1 td=0.1n
.meas tran start2 when v(xgroupb.s3_2)='vdd/2' rise=1 td=0.1n
.meas tran stop1  when v(xgroupb.pb1)='vdd/2' rise=1 td=0.1n
.meas tran stop2  when v(xgroupb.pb2)='vdd/2' rise=1 td=0.1n
.meas tran resolution_ps param='((start2-start1)-(stop2-stop1))*1e12'

* saved vectors
.save v(xgroupb.s3_1) v(xgroupb.s3_2) v(xgroupb.pb1) v(xgroupb.pb2)

* level at which an edge has passed
.csparam edge_level = {0.9 * vdd}

.control
set num_threads=1

* The run ends once both edges have left stage 2, the last ones measured.
* The guard time is a corner of the launch source, so it adds no breakpoint
* and every step up to the end is the one of the whole run. The measurements
* run on the stopped analysis. Batch mode would run them again at the end of
* the script and print the param measurements as failed, so quit ends it.
stop when time > 0.23n when v(xgroupb.s3_2) > $&edge_level when v(xgroupb.pb2) > $&edge_level
tran 10p 7n
quit
.endc
.end
