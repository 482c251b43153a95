gadvin jitter: crossing noise of the 40 ps segments, estimated from .noise
* ------------------------------------------------------------------------------
* jitter.sp     segment jitter estimate from .noise and edge slopes
* ------------------------------------------------------------------------------

.include $ROOT/spice/vdl_line.spice

* ngspice has no periodic noise analysis, and its devices are silent in a
* transient. Each crossing's jitter is therefore estimated as the output
* noise of a segment held at that crossing by a DC input (.noise, 10 MHz to
* 100 GHz), over the slope of the same node in a transient of a line. The
* noise below 10 MHz moves a conversion by less than its period and is left
* to the offset.

* ==============================================================================
* Transient: three stages of line 0 for the slopes
* ==============================================================================

vmacro vdd  0 pwl(0 0 0.5n {vdd})
vdrv   vdrv 0 pwl(0 0 0.5n {vdd})
vlaunch src 0 pwl(0 0 0.5n {vdd} 2.5n {vdd} 2.53n 0)
vrbsrc rbsrc 0 pwl(0 0 0.5n {vdd} 1.5n {vdd} 1.53n 0)
xdrvrb rb rbsrc vdrv 0 sg13g2_inv_4
xdrvrl rl rb vdrv 0 sg13g2_inv_16
xdrvs sin src vdrv 0 sg13g2_inv_2
xdrvp pin src vdrv 0 sg13g2_inv_2

xrails vps rl vdd vdl_rail
xrailp vpp rl vdd vdl_rail
xa sin sa ypa tsa tra vps rl vdd 0 vdl_start_a capw={mim_l0_later}
xb sa sb ypb tsb trb vps rl vdd 0 vdl_start_a capw={mim_l0_later}
xc sb sc ypc tsc trc vps rl vdd 0 vdl_start_a capw={mim_l0_later}
xd sc sd vps rl vdd 0 vdl_end_start
xpa pin pa ypa vpp rl vdd 0 vdl_stop
xpb pa pb ypb vpp rl vdd 0 vdl_stop
xpc pb pc ypc vpp rl vdd 0 vdl_stop
xpd pc pd vpp rl vdd 0 vdl_end_stop
xdpa1 ypa vdd 0 arbiter_dummy
xdpa2 ypa vdd 0 arbiter_dummy
xdpb1 ypb vdd 0 arbiter_dummy
xdpb2 ypb vdd 0 arbiter_dummy
xdpc1 ypc vdd 0 arbiter_dummy
xdpc2 ypc vdd 0 arbiter_dummy

* ==============================================================================
* DC-held segments for .noise, each with its next resistor and its arbiter
* ==============================================================================

* a supply of their own, as the line's ramps from zero
vhold vddh 0 {vdd}

vhs hs_in 0 dc 0 ac 1
xhs hs_in hs_out hs_tap hs_x vddh 0 vddh 0 segment_start capw={mim_l0_later} capl={mim_l0_later}
xhsload hs_out hs_lout hs_ltap hs_lx vddh 0 vddh 0 segment_stop
xhsarb hs_tap vddh hs_ts hs_tr vddh 0 arbiter

vhp hp_in 0 dc 0 ac 1
xhp hp_in hp_out hp_tap hp_x vddh 0 vddh 0 segment_stop
xhpload hp_out hp_lout hp_ltap hp_lx vddh 0 vddh 0 segment_stop
xhparb vddh hp_tap hp_ts hp_tr vddh 0 arbiter


* ==============================================================================
* Run
* ==============================================================================

.control
set num_threads=1

* The configuration selects KLU, and ngspice stops a noise analysis under it.
* The default solver is restored before the first analysis, so that the
* slopes and the noise come from the same solver.
option sparse

* slopes at half supply, from the 40% and 60% crossings
tran 10p 5n 0 50p
meas tran level find v(vdd) at=2n
let low = 0.4 * level
let high = 0.6 * level
let half = level / 2
meas tran tap_s_high when v(xb.ys)=$&high fall=1 td=2.5n
meas tran tap_s_low when v(xb.ys)=$&low fall=1 td=2.5n
meas tran out_s_low when v(sb)=$&low rise=1 td=2.5n
meas tran out_s_high when v(sb)=$&high rise=1 td=2.5n
meas tran tap_p_high when v(ypb)=$&high fall=1 td=2.5n
meas tran tap_p_low when v(ypb)=$&low fall=1 td=2.5n
meas tran out_p_low when v(pb)=$&low rise=1 td=2.5n
meas tran out_p_high when v(pb)=$&high rise=1 td=2.5n
let rise_s = 0.2 * level / (tap_s_low - tap_s_high)
let slope_s = 0.2 * level / (out_s_high - out_s_low)
set fulllevel = $&level
set halflevel = $&half
set slope_tap_s = $&rise_s
set slope_out_s = $&slope_s
let rise_p = 0.2 * level / (tap_p_low - tap_p_high)
let slope_p = 0.2 * level / (out_p_high - out_p_low)
set slope_tap_p = $&rise_p
set slope_out_p = $&slope_p

* inputs that hold each TAP and each OUT at half supply
dc vhs 0 $fulllevel 0.5m
meas dc hold_tap_s when v(hs_tap)=$halflevel fall=1
meas dc hold_out_s when v(hs_out)=$halflevel rise=1
set hold_tap_s = $&hold_tap_s
set hold_out_s = $&hold_out_s
dc vhp 0 $fulllevel 0.5m
meas dc hold_tap_p when v(hp_tap)=$halflevel fall=1
meas dc hold_out_p when v(hp_out)=$halflevel rise=1
set hold_tap_p = $&hold_tap_p
set hold_out_p = $&hold_out_p

* output noise at each held crossing
alter vhs dc = $hold_tap_s
noise v(hs_tap) vhs dec 20 10meg 100g
set noise_tap_s = $&onoise_total
alter vhs dc = $hold_out_s
noise v(hs_out) vhs dec 20 10meg 100g
set noise_out_s = $&onoise_total
alter vhp dc = $hold_tap_p
noise v(hp_tap) vhp dec 20 10meg 100g
set noise_tap_p = $&onoise_total
alter vhp dc = $hold_out_p
noise v(hp_out) vhp dec 20 10meg 100g
set noise_out_p = $&onoise_total

* jitter of each crossing, and of threshold 31 after 15 full stages of line 0
let tap_s = $noise_tap_s / abs($slope_tap_s) * 1e15
let out_s = $noise_out_s / abs($slope_out_s) * 1e15
let tap_p = $noise_tap_p / abs($slope_tap_p) * 1e15
let out_p = $noise_out_p / abs($slope_out_p) * 1e15
let stage = sqrt(tap_s^2 + out_s^2 + tap_p^2 + out_p^2)
let threshold31 = sqrt(15 * (tap_s^2 + out_s^2 + tap_p^2 + out_p^2) + tap_s^2 + tap_p^2)
echo "jitter_tap_start_fs = $&tap_s"
echo "jitter_out_start_fs = $&out_s"
echo "jitter_tap_stop_fs = $&tap_p"
echo "jitter_out_stop_fs = $&out_p"
echo "jitter_stage_fs = $&stage"
echo "jitter_threshold31_fs = $&threshold31"
.endc
.end
