gadvin section: stage-4 delta of the drawn 40 ps section
* ------------------------------------------------------------------------------
* section.sp     stage-4 delta of the extracted line40_section
* ------------------------------------------------------------------------------

.include $ROOT/build/spice/line40_section.spice
.include $ROOT/build/cells/segment_start.spice
.include $ROOT/build/cells/segment_stop.spice
.include $ROOT/build/cells/arbiter.spice
.include $ROOT/build/cells/arbiter_dummy.spice
.include $ROOT/spice/vdl_line.spice

* supplies, on from the operating point
vmacro vdd  0 {vdd}
vdrv   vdrv 0 {vdd}

* launch, both lines together, 0.2 ns in
vlaunch src 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0)
xdrvs sin src vdrv 0 sg13g2_inv_2
xdrvp pin src vdrv 0 sg13g2_inv_2

* Lines armed from the operating point, RB high; RL has the switch and reset
* gates. Every node is held by the inputs, so the operating point is the idle
* line that a reset pulse leaves. Launched 2.5 ns after a reset pulse, the stage delta was the
* same to 1 fs (62.528 ps at cold), on the same 10 ps steps.
vrbsrc rbsrc 0 0
xdrvrb rb rbsrc vdrv 0 sg13g2_inv_4
xdrvrl rl rb vdrv 0 sg13g2_inv_16

* section, and its next stage on rails of its own
xsec sin pin sout pout ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8
+ tr1 tr2 tr3 tr4 tr5 tr6 tr7 tr8 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 rl vdd 0 line40_section
xrails nextvps rl vdd vdl_rail
xrailp nextvpp rl vdd vdl_rail
xnexts sout nexts tpn tsn trn nextvps rl vdd 0 vdl_start_a capw={mim_l0_later}
xnextp pout nextp tpn nextvpp rl vdd 0 vdl_stop
xdtpna tpn vdd 0 arbiter_dummy
xdtpnb tpn vdd 0 arbiter_dummy

* Stop taps loaded as in the core, where the arbiters of lines 1 and 2 sit;
* dummy inputs stand in for them here.
cctp1 tp1 0 {wire_section_tap}
xdtp1a tp1 vdd 0 arbiter_dummy
xdtp1b tp1 vdd 0 arbiter_dummy
cctp2 tp2 0 {wire_section_tap}
xdtp2a tp2 vdd 0 arbiter_dummy
xdtp2b tp2 vdd 0 arbiter_dummy
cctp3 tp3 0 {wire_section_tap}
xdtp3a tp3 vdd 0 arbiter_dummy
xdtp3b tp3 vdd 0 arbiter_dummy
cctp4 tp4 0 {wire_section_tap}
xdtp4a tp4 vdd 0 arbiter_dummy
xdtp4b tp4 vdd 0 arbiter_dummy
cctp5 tp5 0 {wire_section_tap}
xdtp5a tp5 vdd 0 arbiter_dummy
xdtp5b tp5 vdd 0 arbiter_dummy
cctp6 tp6 0 {wire_section_tap}
xdtp6a tp6 vdd 0 arbiter_dummy
xdtp6b tp6 vdd 0 arbiter_dummy
cctp7 tp7 0 {wire_section_tap}
xdtp7a tp7 vdd 0 arbiter_dummy
xdtp7b tp7 vdd 0 arbiter_dummy
cctp8 tp8 0 {wire_section_tap}
xdtp8a tp8 vdd 0 arbiter_dummy
xdtp8b tp8 vdd 0 arbiter_dummy

* parity-gate inputs on the arbiter outputs
xlts1 lts1 ts1 vdd 0 sg13g2_inv_1
xlts2 lts2 ts2 vdd 0 sg13g2_inv_1
xlts3 lts3 ts3 vdd 0 sg13g2_inv_1
xlts4 lts4 ts4 vdd 0 sg13g2_inv_1
xlts5 lts5 ts5 vdd 0 sg13g2_inv_1
xlts6 lts6 ts6 vdd 0 sg13g2_inv_1
xlts7 lts7 ts7 vdd 0 sg13g2_inv_1
xlts8 lts8 ts8 vdd 0 sg13g2_inv_1
xltr1 ltr1 tr1 vdd 0 sg13g2_inv_1
xltr2 ltr2 tr2 vdd 0 sg13g2_inv_1
xltr3 ltr3 tr3 vdd 0 sg13g2_inv_1
xltr4 ltr4 tr4 vdd 0 sg13g2_inv_1
xltr5 ltr5 tr5 vdd 0 sg13g2_inv_1
xltr6 ltr6 tr6 vdd 0 sg13g2_inv_1
xltr7 ltr7 tr7 vdd 0 sg13g2_inv_1
xltr8 ltr8 tr8 vdd 0 sg13g2_inv_1

* stage 4 delta
.meas tran start3 when v(xsec.s3)='vdd/2' rise=1 td=0.1n
.meas tran start4 when v(xsec.s4)='vdd/2' rise=1 td=0.1n
.meas tran stop3  when v(xsec.p3)='vdd/2' rise=1 td=0.1n
.meas tran stop4  when v(xsec.p4)='vdd/2' rise=1 td=0.1n
.meas tran stage4_delta_ps param='((start4-start3)-(stop4-stop3))*1e12'

* saved vectors
.save v(xsec.s3) v(xsec.s4) v(xsec.p3) v(xsec.p4)

* level at which an edge has passed
.csparam edge_level = {0.9 * vdd}

.control
set num_threads=1

* The run ends once both edges have left stage 4, the last ones measured.
* The guard time is a corner of the launch source, so it adds no breakpoint
* and every step up to the end is the one of the whole run. The measurements
* run on the stopped analysis. Batch mode would run them again at the end of
* the script and print the param measurements as failed, so quit ends it.
stop when time > 0.23n when v(xsec.s4) > $&edge_level when v(xsec.p4) > $&edge_level
tran 10p 7n
quit
.endc
.end
