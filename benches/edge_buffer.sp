edge_buffer testbench
* ------------------------------------------------------------------------------
* edge_buffer.sp     arm delay, skew and reset of the edge buffers
* ------------------------------------------------------------------------------

.include $ROOT/spice/vdl_line.spice

* ==============================================================================
* Supply and stimulus
* ==============================================================================

VDD vdd 0 pwl(0 0 1n {vdd})
VSS vss 0 0

* Inverted sources: the kit inverters restore the polarity and give real edges.
* Both inputs fire together, first 0.3 ns, then 4 ns wide.
VSTART start_n 0 pwl(0 {vdd} 3n {vdd} 3.03n 0 3.3n 0 3.33n {vdd}
+                    10n {vdd} 10.03n 0 14n 0 14.03n {vdd})
VSTOP  stop_n  0 pwl(0 {vdd} 3n {vdd} 3.03n 0 3.3n 0 3.33n {vdd}
+                    10n {vdd} 10.03n 0 14n 0 14.03n {vdd})

* RB low at power-up, at 6 ns with the inputs low, at 13 ns with them high
VRB rb_n 0 pwl(0 {vdd} 2n {vdd} 2.03n 0 6n 0 6.03n {vdd} 8n {vdd} 8.03n 0
+              13n 0 13.03n {vdd} 15n {vdd} 15.03n 0)

xstart_drv start start_n vdd vss sg13g2_inv_2
xstop_drv  stop  stop_n  vdd vss sg13g2_inv_2
xrb_drv    rb    rb_n    vdd vss sg13g2_inv_2
xrl_drv    rl    rb      vdd vss sg13g2_inv_16

* ==============================================================================
* Edge buffers and their lines
* ==============================================================================

xbuf_start start rb out_start0 out_start1 out_start2 out_start3 out_start4 vdd vss edge_buffer
xbuf_stop  stop  rb out_stop0 out_stop1 out_stop2 out_stop3 out_stop4 vdd vss edge_buffer

* first stages of the five lines, with the line reset and driver rails
xrails vps rl vdd vdl_rail
xrailp vpp rl vdd vdl_rail

xline_start1 out_start0 line_start1 tap_start1 x_start1 vps rl vdd vss segment_start capw=3.1u capl=3.1u
xline_start2 out_start1 line_start2 tap_start2 x_start2 vps rl vdd vss segment_start capw=4.4u capl=4.4u
xline_start3 out_start2 line_start3 tap_start3 x_start3 vps rl vdd vss segment_start capw=6.2u capl=6.2u
xline_start4 out_start3 line_start4 tap_start4 x_start4 vps rl vdd vss segment_start capw=8.8u capl=8.8u
xline_start5 out_start4 line_start5 tap_start5 x_start5 vps rl vdd vss segment_start capw=12.4u capl=12.4u

xline_stop1 out_stop0 line_stop1 tap_stop1 x_stop1 vpp rl vdd vss segment_stop
xline_stop2 out_stop1 line_stop2 tap_stop2 x_stop2 vpp rl vdd vss segment_stop
xline_stop3 out_stop2 line_stop3 tap_stop3 x_stop3 vpp rl vdd vss segment_stop
xline_stop4 out_stop3 line_stop4 tap_stop4 x_stop4 vpp rl vdd vss segment_stop
xline_stop5 out_stop4 line_stop5 tap_stop5 x_stop5 vpp rl vdd vss segment_stop

* ==============================================================================
* Measurements
* ==============================================================================

.tran 5p 17n

* arm delay and skew, 0.3 ns pulse
.meas tran delay_start trig v(start) val='vdd/2' td=2.5n rise=1 targ v(out_start0) val='vdd/2' td=2.5n rise=1
.meas tran delay_stop  trig v(stop)  val='vdd/2' td=2.5n rise=1 targ v(out_stop0)  val='vdd/2' td=2.5n rise=1
.meas tran rise_delay_ps param='delay_start*1e12'
.meas tran skew_ps       param='(delay_stop-delay_start)*1e12'

* same with the 4 ns pulse
.meas tran long_start trig v(start) val='vdd/2' td=9.5n rise=1 targ v(out_start0) val='vdd/2' td=9.5n rise=1
.meas tran long_stop  trig v(stop)  val='vdd/2' td=9.5n rise=1 targ v(out_stop0)  val='vdd/2' td=9.5n rise=1
* rounded to 1 fs, below which the difference is numerical noise
.meas tran width_shift_ps param='floor(max(abs(long_start-delay_start),abs(long_stop-delay_stop))*1e15+0.5)/1000'
.meas tran long_skew_ps   param='(long_stop-long_start)*1e12'

* edges at OUT, 10 to 90 percent
.meas tran rise_start trig v(out_start0) val='0.1*vdd' td=2.5n rise=1 targ v(out_start0) val='0.9*vdd' td=2.5n rise=1
.meas tran rise_stop  trig v(out_stop0)  val='0.1*vdd' td=2.5n rise=1 targ v(out_stop0)  val='0.9*vdd' td=2.5n rise=1
.meas tran fall_start trig v(out_start0) val='0.9*vdd' td=2.5n fall=1 targ v(out_start0) val='0.1*vdd' td=2.5n fall=1
.meas tran fall_stop  trig v(out_stop0)  val='0.9*vdd' td=2.5n fall=1 targ v(out_stop0)  val='0.1*vdd' td=2.5n fall=1
.meas tran rise_time_ps param='max(rise_start,rise_stop)*1e12'
.meas tran fall_time_ps param='max(fall_start,fall_stop)*1e12'

* RB falling to OUT falling
.meas tran clear_start trig v(rb) val='vdd/2' td=2.5n fall=1 targ v(out_start0) val='vdd/2' td=2.5n fall=1
.meas tran clear_stop  trig v(rb) val='vdd/2' td=2.5n fall=1 targ v(out_stop0)  val='vdd/2' td=2.5n fall=1
.meas tran clear_delay_ps param='max(clear_start,clear_stop)*1e12'

* OUT held high from the arm edge until RB falls, for both pulse widths
.meas tran short_start min v(out_start0) from=3.8n  to=5.95n
.meas tran short_stop  min v(out_stop0)  from=3.8n  to=5.95n
.meas tran long_low_start min v(out_start0) from=10.8n to=12.95n
.meas tran long_low_stop  min v(out_stop0)  from=10.8n to=12.95n
.meas tran held param='min(min(short_start,short_stop),min(long_low_start,long_low_stop)) > 0.9*vdd'

* OUT low while RB is low and after it rises, with IN low (6 ns) and high (13 ns)
.meas tran clear1_start max v(out_start0) from=6.6n  to=9.95n
.meas tran clear1_stop  max v(out_stop0)  from=6.6n  to=9.95n
.meas tran clear2_start max v(out_start0) from=13.6n to=17n
.meas tran clear2_stop  max v(out_stop0)  from=13.6n to=17n
.meas tran cleared param='max(max(clear1_start,clear1_stop),max(clear2_start,clear2_stop)) < 0.1*vdd'

.end
