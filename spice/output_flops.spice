* ------------------------------------------------------------------------------
* output_flops.spice     Gray and VALID capture on CLKB
* ------------------------------------------------------------------------------

.subckt output_flops G0 G1 G2 G3 G4 DONE CLKB RSTB GQ0 GQ1 GQ2 GQ3 GQ4 VALID VDD VSS

* CLKB comes inverted from the reset driver, so these capture on the falling
* CLK edge with no clock inverter of their own.
xflop0  GQ0   GQ0_N   CLKB G0   RSTB VDD VSS sg13g2_dfrbp_1
xflop1  GQ1   GQ1_N   CLKB G1   RSTB VDD VSS sg13g2_dfrbp_1
xflop2  GQ2   GQ2_N   CLKB G2   RSTB VDD VSS sg13g2_dfrbp_1
xflop3  GQ3   GQ3_N   CLKB G3   RSTB VDD VSS sg13g2_dfrbp_1
xflop4  GQ4   GQ4_N   CLKB G4   RSTB VDD VSS sg13g2_dfrbp_1
xvalid  VALID VALID_N CLKB DONE RSTB VDD VSS sg13g2_dfrbp_1

.ends output_flops
