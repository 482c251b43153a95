gadvin receiver lag: receiver switching after its trip point, by line
* ------------------------------------------------------------------------------
* receiver_lag.sp     receiver lag of each line's stage
* ------------------------------------------------------------------------------

.include $ROOT/spice/vdl_line.spice

* Outside CI. Tests one cause of the long stages' tracking error: a receiver
* on a fast ramp switches later after its static trip point than one on a
* slow ramp. Each line has a chain of two stages and a dummy with its own
* MIMs and rails, driven by a kit inverter of its own; stage C is measured,
* after two stages that give it a line's edge. The lag of a segment runs from X
* crossing the receiver's static trip point to TAP's half swing; the lag
* difference (start less stop) is the part of stage C's delta that the
* receiver adds.

* ==============================================================================
* Receivers on their own, for the static trip points
* ==============================================================================

vin inr 0 0
xrs inr outrs taprs xrs vdd 0 vdd 0 segment_start capw=1.14u capl=1.14u recw=1.5u recl=0.2u
xrl inr outrl taprl xrl vdd 0 vdd 0 segment_start capw=1.14u capl=1.14u recw=1.5u recl={rec_long}

* ==============================================================================
* Chains
* ==============================================================================

* supplies, on from the operating point
vmacro vdd  0 {vdd}
vdrv   vdrv 0 {vdd}

* lines armed from the operating point, RB high; START at 0.2 ns and STOP at
* 1.5 ns, after START has left stage C of line 4 at cold
vrbsrc rbsrc 0 0
xdrvrb rb rbsrc vdrv 0 sg13g2_inv_4
xdrvrl rl rb vdrv 0 sg13g2_inv_16
vstartsrc startsrc 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0)
vstopsrc  stopsrc  0 pwl(0 {vdd} 1.5n {vdd} 1.53n 0)

* a stage of a line with a stop segment of its own, and its line end
.subckt lag_stage SIN PIN SOUT POUT TS TR VPS VPP RL VDD VSS capw=4.4u recw=1.5u recl=0.2u
xs SIN SOUT yp TS TR VPS RL VDD VSS vdl_start_a capw={capw} recw={recw} recl={recl}
xp PIN POUT yp VPP RL VDD VSS vdl_stop recw={recw} recl={recl}
.ends lag_stage

.subckt lag_end SIN PIN SOUT POUT VPS VPP RL VDD VSS recw=1.5u recl=0.2u
xs SIN SOUT VPS RL VDD VSS vdl_end_start recw={recw} recl={recl}
xp PIN POUT VPP RL VDD VSS vdl_end_stop recw={recw} recl={recl}
.ends lag_end

* line 0, 40 ps stage
xr0s l0vps rl vdd vdl_rail
xr0p l0vpp rl vdd vdl_rail
xdrvs0 l0s0 startsrc vdrv 0 sg13g2_inv_4
xdrvp0 l0p0 stopsrc  vdrv 0 sg13g2_inv_4
xl0a l0s0 l0p0 l0s1 l0p1 l0ts1 l0tr1 l0vps l0vpp rl vdd 0 lag_stage capw={mim_l0_later}
xl0b l0s1 l0p1 l0s2 l0p2 l0ts2 l0tr2 l0vps l0vpp rl vdd 0 lag_stage capw={mim_l0_later}
xl0c l0s2 l0p2 l0s3 l0p3 l0ts3 l0tr3 l0vps l0vpp rl vdd 0 lag_stage capw={mim_l0_later}
xl0d l0s3 l0p3 l0sd l0pd l0vps l0vpp rl vdd 0 lag_end

* line 1, 80 ps stage
xr1s l1vps rl vdd vdl_rail
xr1p l1vpp rl vdd vdl_rail
xdrvs1 l1s0 startsrc vdrv 0 sg13g2_inv_4
xdrvp1 l1p0 stopsrc  vdrv 0 sg13g2_inv_4
xl1a l1s0 l1p0 l1s1 l1p1 l1ts1 l1tr1 l1vps l1vpp rl vdd 0 lag_stage capw={mim_l1_later}
xl1b l1s1 l1p1 l1s2 l1p2 l1ts2 l1tr2 l1vps l1vpp rl vdd 0 lag_stage capw={mim_l1_later}
xl1c l1s2 l1p2 l1s3 l1p3 l1ts3 l1tr3 l1vps l1vpp rl vdd 0 lag_stage capw={mim_l1_later}
xl1d l1s3 l1p3 l1sd l1pd l1vps l1vpp rl vdd 0 lag_end

* line 2, 160 ps stage
xr2s l2vps rl vdd vdl_rail
xr2p l2vpp rl vdd vdl_rail
xdrvs2 l2s0 startsrc vdrv 0 sg13g2_inv_4
xdrvp2 l2p0 stopsrc  vdrv 0 sg13g2_inv_4
xl2a l2s0 l2p0 l2s1 l2p1 l2ts1 l2tr1 l2vps l2vpp rl vdd 0 lag_stage capw={mim_l2_later}
xl2b l2s1 l2p1 l2s2 l2p2 l2ts2 l2tr2 l2vps l2vpp rl vdd 0 lag_stage capw={mim_l2_later}
xl2c l2s2 l2p2 l2s3 l2p3 l2ts3 l2tr3 l2vps l2vpp rl vdd 0 lag_stage capw={mim_l2_later}
xl2d l2s3 l2p3 l2sd l2pd l2vps l2vpp rl vdd 0 lag_end

* line 3, its second stage: 320 ps, long receivers
xr3s l3vps rl vdd vdl_rail
xr3p l3vpp rl vdd vdl_rail
xdrvs3 l3s0 startsrc vdrv 0 sg13g2_inv_4
xdrvp3 l3p0 stopsrc  vdrv 0 sg13g2_inv_4
xl3a l3s0 l3p0 l3s1 l3p1 l3ts1 l3tr1 l3vps l3vpp rl vdd 0 lag_stage capw={mim_l3_first} recw=1.5u recl={rec_long}
xl3b l3s1 l3p1 l3s2 l3p2 l3ts2 l3tr2 l3vps l3vpp rl vdd 0 lag_stage capw={mim_l3_second} recw=1.5u recl={rec_long}
xl3c l3s2 l3p2 l3s3 l3p3 l3ts3 l3tr3 l3vps l3vpp rl vdd 0 lag_stage capw={mim_l3_second} recw=1.5u recl={rec_long}
xl3d l3s3 l3p3 l3sd l3pd l3vps l3vpp rl vdd 0 lag_end recw=1.5u recl={rec_long}

* line 4, its one 320 ps stage, long receivers
xr4s l4vps rl vdd vdl_rail
xr4p l4vpp rl vdd vdl_rail
xdrvs4 l4s0 startsrc vdrv 0 sg13g2_inv_4
xdrvp4 l4p0 stopsrc  vdrv 0 sg13g2_inv_4
xl4a l4s0 l4p0 l4s1 l4p1 l4ts1 l4tr1 l4vps l4vpp rl vdd 0 lag_stage capw={mim_l3_second} recw=1.5u recl={rec_long}
xl4b l4s1 l4p1 l4s2 l4p2 l4ts2 l4tr2 l4vps l4vpp rl vdd 0 lag_stage capw={mim_l4_first} recw=1.5u recl={rec_long}
xl4c l4s2 l4p2 l4s3 l4p3 l4ts3 l4tr3 l4vps l4vpp rl vdd 0 lag_stage capw={mim_l4_first} recw=1.5u recl={rec_long}
xl4d l4s3 l4p3 l4sd l4pd l4vps l4vpp rl vdd 0 lag_end recw=1.5u recl={rec_long}

* ==============================================================================
* Run
* ==============================================================================

.save v(vdd) v(inr) v(taprs) v(taprl) v(xrs) v(xrl)
+ v(xl0b.xs.ys) v(xl0b.yp) v(xl0c.xs.xs) v(xl0c.xs.ys) v(xl0c.xp.xp) v(xl0c.yp)
+ v(xl1b.xs.ys) v(xl1b.yp) v(xl1c.xs.xs) v(xl1c.xs.ys) v(xl1c.xp.xp) v(xl1c.yp)
+ v(xl2b.xs.ys) v(xl2b.yp) v(xl2c.xs.xs) v(xl2c.xs.ys) v(xl2c.xp.xp) v(xl2c.yp)
+ v(xl3b.xs.ys) v(xl3b.yp) v(xl3c.xs.xs) v(xl3c.xs.ys) v(xl3c.xp.xp) v(xl3c.yp)
+ v(xl4b.xs.ys) v(xl4b.yp) v(xl4c.xs.xs) v(xl4c.xs.ys) v(xl4c.xp.xp) v(xl4c.yp)

.control
set num_threads=1

* static trip points: TAP equal to X, with the X switch off
dc vin 0 1 0.5m
meas dc vtrip_short when v(taprs)=v(xrs)
meas dc vtrip_long  when v(taprl)=v(xrl)
let trip_short_mv = vtrip_short * 1e3
let trip_long_mv  = vtrip_long * 1e3
echo "trip_short_mv = $&trip_short_mv"
echo "trip_long_mv = $&trip_long_mv"
set trip_short = "$&vtrip_short"
set trip_long = "$&vtrip_long"

* edges: X rises and TAP falls in every segment
tran 10p 4n
meas tran supply find v(vdd) at=0.1n
let half = supply / 2

* line 0
meas tran xs0  when v(xl0c.xs.xs)=$trip_short rise=1
meas tran ys0  when v(xl0c.xs.ys)=$&half fall=1
meas tran xp0  when v(xl0c.xp.xp)=$trip_short rise=1
meas tran yp0  when v(xl0c.yp)=$&half fall=1
meas tran ysa0 when v(xl0b.xs.ys)=$&half fall=1
meas tran ypa0 when v(xl0b.yp)=$&half fall=1
let lag_start = (ys0 - xs0) * 1e12
let lag_stop  = (yp0 - xp0) * 1e12
let lag_diff  = lag_start - lag_stop
let delta     = ((ys0 - ysa0) - (yp0 - ypa0)) * 1e12
echo "lag_start_l0_ps = $&lag_start"
echo "lag_stop_l0_ps = $&lag_stop"
echo "lag_diff_l0_ps = $&lag_diff"
echo "delta_l0_ps = $&delta"

* line 1
meas tran xs1  when v(xl1c.xs.xs)=$trip_short rise=1
meas tran ys1  when v(xl1c.xs.ys)=$&half fall=1
meas tran xp1  when v(xl1c.xp.xp)=$trip_short rise=1
meas tran yp1  when v(xl1c.yp)=$&half fall=1
meas tran ysa1 when v(xl1b.xs.ys)=$&half fall=1
meas tran ypa1 when v(xl1b.yp)=$&half fall=1
let lag_start = (ys1 - xs1) * 1e12
let lag_stop  = (yp1 - xp1) * 1e12
let lag_diff  = lag_start - lag_stop
let delta     = ((ys1 - ysa1) - (yp1 - ypa1)) * 1e12
echo "lag_start_l1_ps = $&lag_start"
echo "lag_stop_l1_ps = $&lag_stop"
echo "lag_diff_l1_ps = $&lag_diff"
echo "delta_l1_ps = $&delta"

* line 2
meas tran xs2  when v(xl2c.xs.xs)=$trip_short rise=1
meas tran ys2  when v(xl2c.xs.ys)=$&half fall=1
meas tran xp2  when v(xl2c.xp.xp)=$trip_short rise=1
meas tran yp2  when v(xl2c.yp)=$&half fall=1
meas tran ysa2 when v(xl2b.xs.ys)=$&half fall=1
meas tran ypa2 when v(xl2b.yp)=$&half fall=1
let lag_start = (ys2 - xs2) * 1e12
let lag_stop  = (yp2 - xp2) * 1e12
let lag_diff  = lag_start - lag_stop
let delta     = ((ys2 - ysa2) - (yp2 - ypa2)) * 1e12
echo "lag_start_l2_ps = $&lag_start"
echo "lag_stop_l2_ps = $&lag_stop"
echo "lag_diff_l2_ps = $&lag_diff"
echo "delta_l2_ps = $&delta"

* line 3
meas tran xs3  when v(xl3c.xs.xs)=$trip_long rise=1
meas tran ys3  when v(xl3c.xs.ys)=$&half fall=1
meas tran xp3  when v(xl3c.xp.xp)=$trip_long rise=1
meas tran yp3  when v(xl3c.yp)=$&half fall=1
meas tran ysa3 when v(xl3b.xs.ys)=$&half fall=1
meas tran ypa3 when v(xl3b.yp)=$&half fall=1
let lag_start = (ys3 - xs3) * 1e12
let lag_stop  = (yp3 - xp3) * 1e12
let lag_diff  = lag_start - lag_stop
let delta     = ((ys3 - ysa3) - (yp3 - ypa3)) * 1e12
echo "lag_start_l3_ps = $&lag_start"
echo "lag_stop_l3_ps = $&lag_stop"
echo "lag_diff_l3_ps = $&lag_diff"
echo "delta_l3_ps = $&delta"

* line 4
meas tran xs4  when v(xl4c.xs.xs)=$trip_long rise=1
meas tran ys4  when v(xl4c.xs.ys)=$&half fall=1
meas tran xp4  when v(xl4c.xp.xp)=$trip_long rise=1
meas tran yp4  when v(xl4c.yp)=$&half fall=1
meas tran ysa4 when v(xl4b.xs.ys)=$&half fall=1
meas tran ypa4 when v(xl4b.yp)=$&half fall=1
let lag_start = (ys4 - xs4) * 1e12
let lag_stop  = (yp4 - xp4) * 1e12
let lag_diff  = lag_start - lag_stop
let delta     = ((ys4 - ysa4) - (yp4 - ypa4)) * 1e12
echo "lag_start_l4_ps = $&lag_start"
echo "lag_stop_l4_ps = $&lag_stop"
echo "lag_diff_l4_ps = $&lag_diff"
echo "delta_l4_ps = $&delta"
.endc
.end
