* ------------------------------------------------------------------------------
* gadvin_core.spice     transistor-level gadvin macro
* ------------------------------------------------------------------------------
*
* Arbiter outputs are named l<line>s<stage> (START won) and l<line>r<stage>
* (STOP won). The parity gates read TS of odd stages and TR of even ones.
*
* scripts/split_supplies.py writes gadvin_core_supplies from this subcircuit,
* with a supply port for each block, for the power budget. A new instance
* needs its supply in that script's table.

.subckt gadvin_core START STOP RST CLK CODE0 CODE1 CODE2 CODE3 CODE4 VALID VDD VSS

* ==============================================================================
* Clock and reset
* ==============================================================================

xreset CLK RST clkb rb rstb rl VDD VSS reset_driver

* ==============================================================================
* Edge buffers
* ==============================================================================

* The stop buffer keeps the start buffer's five outputs, so that both are
* loaded alike at every internal node: two drive the stop lines and three
* drive spare stop segments.
xstartbuf START rb start_line0 start_line1 start_line2 start_line3 start_line4 VDD VSS edge_buffer
xstopbuf  STOP  rb stop_linea stop_spare1 stop_spare2 stop_lineb stop_spare4 VDD VSS edge_buffer
xspare1 stop_spare1 rl VDD VSS vdl_spare
xspare2 stop_spare2 rl VDD VSS vdl_spare
xspare4 stop_spare4 rl VDD VSS vdl_spare

* ==============================================================================
* Vernier lines
* ==============================================================================

xgroupa start_line0 start_line1 start_line2 stop_linea
+ l0s1 l0s2 l0s3 l0s4 l0s5 l0s6 l0s7 l0s8 l0s9 l0s10 l0s11 l0s12 l0s13 l0s14 l0s15 l0s16
+ l0r1 l0r2 l0r3 l0r4 l0r5 l0r6 l0r7 l0r8 l0r9 l0r10 l0r11 l0r12 l0r13 l0r14 l0r15 l0r16
+ l1s1 l1s2 l1s3 l1s4 l1s5 l1s6 l1s7 l1s8
+ l1r1 l1r2 l1r3 l1r4 l1r5 l1r6 l1r7 l1r8
+ l2s1 l2s2 l2s3 l2s4
+ l2r1 l2r2 l2r3 l2r4
+ done rl VDD VSS vdl_group_a

xgroupb start_line3 start_line4 stop_lineb l3s1 l3s2 l4s1 l3r1 l3r2 l4r1 rl VDD VSS vdl_group_b

* ==============================================================================
* Encoding and readout
* ==============================================================================

xparity
+ l0s1 l0r2 l0s3 l0r4 l0s5 l0r6 l0s7 l0r8
+ l0s9 l0r10 l0s11 l0r12 l0s13 l0r14 l0s15 l0r16
+ l1s1 l1r2 l1s3 l1r4 l1s5 l1r6 l1s7 l1r8
+ l2s1 l2r2 l2s3 l2r4 l3s1 l3r2 l4s1
+ g0 g1 g2 g3 g4 VDD VSS parity_gates

xflops g0 g1 g2 g3 g4 done clkb rstb gq0 gq1 gq2 gq3 gq4 VALID VDD VSS output_flops

xbinary gq0 gq1 gq2 gq3 gq4 CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS gray_to_binary

.ends gadvin_core
