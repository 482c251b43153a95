encoder: parity gates, output flops and Gray to binary on kit cells
* ------------------------------------------------------------------------------
* encoder.sp     encoder path from arbiter outputs to CODE
* ------------------------------------------------------------------------------

.include $ROOT/spice/parity_gates.spice
.include $ROOT/spice/output_flops.spice
.include $ROOT/spice/gray_to_binary.spice

* ==============================================================================
* Arbiter outputs
* ==============================================================================

* One arbiter output, idle low. While WINDOW is high it shows TS (stop=0) or
* TR (stop=1) of threshold n, with thresholds 1 to COUNT passed. With SWAP =
* COUNT = s, threshold s is missed and s + 1 passed instead.
* The parameters stand bare in the expression, because ngspice misreads some
* braced values that follow an operator.
.subckt threshold_source OUT COUNT SWAP WINDOW VDD VSS n=1 stop=0
bdrive drive VSS v = v(VDD, VSS) * (1 - v(WINDOW, VSS) * (stop + (1 - 2 * stop) * (
+     (v(COUNT, VSS) > n - 0.5)
+   - (abs(v(SWAP, VSS) - n) < 0.25)
+   + (abs(v(SWAP, VSS) - n + 1) < 0.25) * (v(SWAP, VSS) > 0.5))))
xdrive OUT drive VDD VSS sg13g2_inv_1
cwire  OUT VSS 2f
.ends threshold_source

xl0s1   l0s1   count swap window vdd 0 threshold_source n=1  stop=0
xl0r2   l0r2   count swap window vdd 0 threshold_source n=3  stop=1
xl0s3   l0s3   count swap window vdd 0 threshold_source n=5  stop=0
xl0r4   l0r4   count swap window vdd 0 threshold_source n=7  stop=1
xl0s5   l0s5   count swap window vdd 0 threshold_source n=9  stop=0
xl0r6   l0r6   count swap window vdd 0 threshold_source n=11 stop=1
xl0s7   l0s7   count swap window vdd 0 threshold_source n=13 stop=0
xl0r8   l0r8   count swap window vdd 0 threshold_source n=15 stop=1
xl0s9   l0s9   count swap window vdd 0 threshold_source n=17 stop=0
xl0r10  l0r10  count swap window vdd 0 threshold_source n=19 stop=1
xl0s11  l0s11  count swap window vdd 0 threshold_source n=21 stop=0
xl0r12  l0r12  count swap window vdd 0 threshold_source n=23 stop=1
xl0s13  l0s13  count swap window vdd 0 threshold_source n=25 stop=0
xl0r14  l0r14  count swap window vdd 0 threshold_source n=27 stop=1
xl0s15  l0s15  count swap window vdd 0 threshold_source n=29 stop=0
xl0r16  l0r16  count swap window vdd 0 threshold_source n=31 stop=1
xl1s1   l1s1   count swap window vdd 0 threshold_source n=2  stop=0
xl1r2   l1r2   count swap window vdd 0 threshold_source n=6  stop=1
xl1s3   l1s3   count swap window vdd 0 threshold_source n=10 stop=0
xl1r4   l1r4   count swap window vdd 0 threshold_source n=14 stop=1
xl1s5   l1s5   count swap window vdd 0 threshold_source n=18 stop=0
xl1r6   l1r6   count swap window vdd 0 threshold_source n=22 stop=1
xl1s7   l1s7   count swap window vdd 0 threshold_source n=26 stop=0
xl1r8   l1r8   count swap window vdd 0 threshold_source n=30 stop=1
xl2s1   l2s1   count swap window vdd 0 threshold_source n=4  stop=0
xl2r2   l2r2   count swap window vdd 0 threshold_source n=12 stop=1
xl2s3   l2s3   count swap window vdd 0 threshold_source n=20 stop=0
xl2r4   l2r4   count swap window vdd 0 threshold_source n=28 stop=1
xl3s1   l3s1   count swap window vdd 0 threshold_source n=8  stop=0
xl3r2   l3r2   count swap window vdd 0 threshold_source n=24 stop=1
xl4s1   l4s1   count swap window vdd 0 threshold_source n=16 stop=0

* ==============================================================================
* Encoder
* ==============================================================================

xgates  l0s1 l0r2 l0s3 l0r4 l0s5 l0r6 l0s7 l0r8 l0s9 l0r10 l0s11 l0r12 l0s13 l0r14 l0s15 l0r16
+       l1s1 l1r2 l1s3 l1r4 l1s5 l1r6 l1s7 l1r8
+       l2s1 l2r2 l2s3 l2r4
+       l3s1 l3r2
+       l4s1
+       g0 g1 g2 g3 g4 vdd 0 parity_gates

xflops  g0 g1 g2 g3 g4 done clkb rstb gq0 gq1 gq2 gq3 gq4 valid vdd 0 output_flops

xbinary gq0 gq1 gq2 gq3 gq4 code0 code1 code2 code3 code4 vdd 0 gray_to_binary

* CODE leaves the macro into a kit inverter and 10 fF
xload0  load0 code0 vdd 0 sg13g2_inv_1
xload1  load1 code1 vdd 0 sg13g2_inv_1
xload2  load2 code2 vdd 0 sg13g2_inv_1
xload3  load3 code3 vdd 0 sg13g2_inv_1
xload4  load4 code4 vdd 0 sg13g2_inv_1
cload0  code0 0 10f
cload1  code1 0 10f
cload2  code2 0 10f
cload3  code3 0 10f
cload4  code4 0 10f

* ==============================================================================
* Supply, reset, clock and DONE
* ==============================================================================

vsupply vdd 0 pwl 0 0 1n {vdd}

* RST is high through the supply ramp and drops at 4 ns
vreset  reset 0 pwl 0 1 4n 1 4.05n 0
brst    rst 0 v = v(vdd) * v(reset)
xrstb   rstb rst vdd 0 sg13g2_inv_1

* CLK rises at 10 ns + 10 ns * c, so CLKB captures at 15 ns + 10 ns * c
vclock  clock 0 pulse(0 1 10n 50p 50p 4.95n 10n)
bclock  clk 0 v = v(vdd) * v(clock)
xclkb   clkb clk vdd 0 sg13g2_inv_2

bdone   done_drive 0 v = v(vdd) * (1 - v(window))
xdone   done done_drive vdd 0 sg13g2_inv_1

* ==============================================================================
* States
* ==============================================================================

* The arbiters decide at 14.5 ns + 10 ns * c, 0.5 ns before the capture, and
* go idle 1 ns after it. Cycle 6 has no conversion, so DONE and every arbiter
* output stay low.
*
* cycle   count  swap  code  valid
*   0       0     -      0     1
*   1      31     -     31     1
*   2      21     -     21     1
*   3      10     -     10     1
*   4      16     -     16     1
*   5      15     -     15     1
*   6       -     -      0     0
*   7       1     -      1     1
*   8      15    15     17     1
*   9      30     -     30     1
*
* Cycle 8 misses threshold 15 and passes 16, which the equations read as 17.
vwindow window 0 pwl
+ 0       0
+ 14.5n   0   14.55n   1   16n    1   16.05n   0
+ 24.5n   0   24.55n   1   26n    1   26.05n   0
+ 34.5n   0   34.55n   1   36n    1   36.05n   0
+ 44.5n   0   44.55n   1   46n    1   46.05n   0
+ 54.5n   0   54.55n   1   56n    1   56.05n   0
+ 64.5n   0   64.55n   1   66n    1   66.05n   0
+ 84.5n   0   84.55n   1   86n    1   86.05n   0
+ 94.5n   0   94.55n   1   96n    1   96.05n   0
+ 104.5n  0   104.55n  1   106n   1   106.05n  0

vcount  count 0 pwl
+ 0    0
+ 18n  0    18.01n 31
+ 28n  31   28.01n 21
+ 38n  21   38.01n 10
+ 48n  10   48.01n 16
+ 58n  16   58.01n 15
+ 68n  15   68.01n 0
+ 78n  0    78.01n 1
+ 88n  1    88.01n 15
+ 98n  15   98.01n 30

vswap   swap 0 pwl 0 0 88n 0 88.01n 15 98n 15 98.01n 0

* ==============================================================================
* Checks
* ==============================================================================

* word = CODE + 32 VALID, plus 64 for every output caught between 20% and 80%
bword   word 0 v =
+   (v(code0) > v(vdd) / 2) + 2 * (v(code1) > v(vdd) / 2) + 4 * (v(code2) > v(vdd) / 2)
+ + 8 * (v(code3) > v(vdd) / 2) + 16 * (v(code4) > v(vdd) / 2) + 32 * (v(valid) > v(vdd) / 2)
+ + 64 * ((abs(v(code0) / v(vdd) - 0.5) < 0.3) + (abs(v(code1) / v(vdd) - 0.5) < 0.3)
+       + (abs(v(code2) / v(vdd) - 0.5) < 0.3) + (abs(v(code3) / v(vdd) - 0.5) < 0.3)
+       + (abs(v(code4) / v(vdd) - 0.5) < 0.3) + (abs(v(valid) / v(vdd) - 0.5) < 0.3))

* expected word from each capture on
vexpect expect 0 pwl
+ 0    0
+ 15n  0    15.01n 32
+ 25n  32   25.01n 63
+ 35n  63   35.01n 53
+ 45n  53   45.01n 42
+ 55n  42   55.01n 48
+ 65n  48   65.01n 47
+ 75n  47   75.01n 0
+ 85n  0    85.01n 33
+ 95n  33   95.01n 49
+ 105n 49   105.01n 62

bwrong  wrong 0 v = abs(v(word) - v(expect)) > 0.5

* step limit for the idle stretches: the delays moved by up to 0.5 ps at cold
.tran 20p 115n 0 200p

* every code 2 ns after its capture and again 0.2 ns before the next one
.meas tran wrong0_early find v(wrong) at=17n
.meas tran wrong0_late  find v(wrong) at=24.8n
.meas tran wrong1_early find v(wrong) at=27n
.meas tran wrong1_late  find v(wrong) at=34.8n
.meas tran wrong2_early find v(wrong) at=37n
.meas tran wrong2_late  find v(wrong) at=44.8n
.meas tran wrong3_early find v(wrong) at=47n
.meas tran wrong3_late  find v(wrong) at=54.8n
.meas tran wrong4_early find v(wrong) at=57n
.meas tran wrong4_late  find v(wrong) at=64.8n
.meas tran wrong5_early find v(wrong) at=67n
.meas tran wrong5_late  find v(wrong) at=74.8n
.meas tran wrong6_early find v(wrong) at=77n
.meas tran wrong6_late  find v(wrong) at=84.8n
.meas tran wrong7_early find v(wrong) at=87n
.meas tran wrong7_late  find v(wrong) at=94.8n
.meas tran wrong8_early find v(wrong) at=97n
.meas tran wrong8_late  find v(wrong) at=104.8n
.meas tran wrong9_early find v(wrong) at=107n
.meas tran wrong9_late  find v(wrong) at=114.8n

.meas tran encoder_errors param='wrong0_early + wrong0_late + wrong1_early + wrong1_late
+ + wrong2_early + wrong2_late + wrong3_early + wrong3_late + wrong4_early + wrong4_late
+ + wrong5_early + wrong5_late + wrong6_early + wrong6_late + wrong7_early + wrong7_late
+ + wrong8_early + wrong8_late + wrong9_early + wrong9_late'

* ==============================================================================
* Delays
* ==============================================================================

* Cycle 2 (count 21) raises every Gray bit from idle
.meas tran decision2 when v(l4s1)='vdd/2' rise=1 td=34n
.meas tran gray2_0   when v(g0)='vdd/2' cross=last from=34n to=36n
.meas tran gray2_1   when v(g1)='vdd/2' cross=last from=34n to=36n
.meas tran gray2_2   when v(g2)='vdd/2' cross=last from=34n to=36n
.meas tran gray2_3   when v(g3)='vdd/2' cross=last from=34n to=36n
.meas tran gray2_4   when v(g4)='vdd/2' cross=last from=34n to=36n
.meas tran parity_delay_ps param='1e12 * (max(max(max(gray2_0, gray2_1), max(gray2_2, gray2_3)), gray2_4) - decision2)'

* Cycle 3 (21 to 10) turns every CODE bit
.meas tran capture3  when v(clkb)='vdd/2' rise=1 td=44n
.meas tran code3_0   when v(code0)='vdd/2' cross=last from=44.5n to=49n
.meas tran code3_1   when v(code1)='vdd/2' cross=last from=44.5n to=49n
.meas tran code3_2   when v(code2)='vdd/2' cross=last from=44.5n to=49n
.meas tran code3_3   when v(code3)='vdd/2' cross=last from=44.5n to=49n
.meas tran code3_4   when v(code4)='vdd/2' cross=last from=44.5n to=49n
.meas tran code_delay_ps param='1e12 * (max(max(max(code3_0, code3_1), max(code3_2, code3_3)), code3_4) - capture3)'

.end
