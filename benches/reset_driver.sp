reset_driver testbench
* ------------------------------------------------------------------------------
* reset_driver.sp     capture clock, reset pulse and RST hold
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and stimulus
* ==============================================================================

* The driver has its own supply so that its power can be measured alone.
VDD  vdd     0 pwl(0 0 1n {vdd})
VDRV vdd_drv 0 pwl(0 0 1n {vdd})
VSS  vss     0 0

* CLK rises at 2, 12, 22 ns and falls at 7, 17, 27 ns (sources are inverted)
VCLK clk_n 0 pulse({vdd} 0 2n 30p 30p 4.97n 10n)

* RST high from power-up to 13 ns, then again from 33.5 to 34.5 ns,
* inside the CLK high phase where RB is normally high. RB stays low after
* each release until the reset pulse of the next falling CLK edge ends.
VRST rst_n 0 pwl(0 0 13n 0 13.03n {vdd} 33.5n {vdd} 33.53n 0 34.5n 0 34.53n {vdd})

xclk_drv clk clk_n vdd vss sg13g2_inv_2
xrst_drv rst rst_n vdd vss sg13g2_inv_2

* ==============================================================================
* Reset driver and its loads
* ==============================================================================

xdut clk rst clkb rb rstb rl vdd_drv vss reset_driver

* RL gates: the X resets of 72 segments and 12 rail switches
xrlloadn vss rl vss vss sg13_lv_nmos w=2u l=0.13u m=72
xrlloadp vdd_drv rl vdd_drv vdd_drv sg13_lv_pmos w=40u l=0.13u m=12

* output flops
xflop1 q1 qn1 clkb vdd rstb vdd vss sg13g2_dfrbp_1
xflop2 q2 qn2 clkb vdd rstb vdd vss sg13g2_dfrbp_1
xflop3 q3 qn3 clkb vdd rstb vdd vss sg13g2_dfrbp_1
xflop4 q4 qn4 clkb vdd rstb vdd vss sg13g2_dfrbp_1
xflop5 q5 qn5 clkb vdd rstb vdd vss sg13g2_dfrbp_1
xflop6 q6 qn6 clkb vdd rstb vdd vss sg13g2_dfrbp_1

* START and STOP edge buffers, inputs idle
xbuf_start vss rb out_start0 out_start1 out_start2 out_start3 out_start4 vdd vss edge_buffer
xbuf_stop  vss rb out_stop0 out_stop1 out_stop2 out_stop3 out_stop4 vdd vss edge_buffer

* ==============================================================================
* Measurements
* ==============================================================================

* step limit for the idle stretches: the delays moved by up to 1.5 ps at cold
.tran 10p 45n 0 100p

* period from the CLK rising edge at 22 ns
.meas tran clk_rise   when v(clk)='vdd/2' td=21n rise=1
.meas tran clkb_delay trig v(clk)  val='vdd/2' td=25n fall=1 targ v(clkb) val='vdd/2' td=25n rise=1
.meas tran rb_delay   trig v(clkb) val='vdd/2' td=25n rise=1 targ v(rb)   val='vdd/2' td=25n fall=1
.meas tran rb_fall    when v(rb)='vdd/2' td=25n fall=1
.meas tran rb_rise    when v(rb)='vdd/2' td=25n rise=1
.meas tran clkb_delay_ps param='clkb_delay*1e12'
.meas tran rb_delay_ps   param='rb_delay*1e12'
.meas tran rl_delay trig v(clkb) val='vdd/2' td=25n rise=1 targ v(rl) val='vdd/2' td=25n rise=1
.meas tran rl_delay_ps   param='rl_delay*1e12'
.meas tran rb_width_ns   param='(rb_rise-rb_fall)*1e9'
.meas tran rb_fall_ns    param='(rb_fall-clk_rise)*1e9'
.meas tran rb_rise_ns    param='(rb_rise-clk_rise)*1e9'

* edges of RB at the edge buffers, 10 to 90 percent
.meas tran rb_fall_time trig v(rb) val='0.9*vdd' td=25n fall=1 targ v(rb) val='0.1*vdd' td=25n fall=1
.meas tran rb_rise_time trig v(rb) val='0.1*vdd' td=25n rise=1 targ v(rb) val='0.9*vdd' td=25n rise=1
.meas tran rb_fall_time_ps param='rb_fall_time*1e12'
.meas tran rb_rise_time_ps param='rb_rise_time*1e12'

* RB low through power-up and the second RST pulse, high again once the
* reset pulse after it has ended
.meas tran rb_power_up max v(rb) from=1n to=13n
.meas tran rb_in_rst   max v(rb) from=34.1n to=34.5n
.meas tran rb_after    find v(rb) at=41.8n
.meas tran rb_rst_ok   param='(rb_power_up < 0.1*vdd) && (rb_in_rst < 0.1*vdd) && (rb_after > 0.9*vdd)'

* RB still low from the release of RST to the reset pulse, so that inputs
* still high at the release launch nothing
.meas tran rb_released max v(rb) from=34.6n to=37.5n
.meas tran rb_hold_ok  param='rb_released < 0.1*vdd'

* no RB glitch where CLK rises and the delay stages recover
.meas tran rb_high_min min v(rb) from=31n to=33.4n
.meas tran rb_glitch_free param='rb_high_min > 0.9*vdd'

* RSTB
.meas tran rstb_in_rst find v(rstb) at=34.4n
.meas tran rstb_after  find v(rstb) at=36n
.meas tran rstb_ok     param='(rstb_in_rst < 0.1*vdd) && (rstb_after > 0.9*vdd)'

* driver power over one period
.meas tran supply_avg avg i(VDRV) from=22n to=32n
.meas tran power_uw   param='-supply_avg*vdd*1e6'

.end
