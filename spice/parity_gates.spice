* ------------------------------------------------------------------------------
* parity_gates.spice     thermometer parity to Gray bits
* ------------------------------------------------------------------------------

.subckt parity_gates
+ L0S1 L0R2 L0S3 L0R4 L0S5 L0R6 L0S7 L0R8 L0S9 L0R10 L0S11 L0R12 L0S13 L0R14 L0S15 L0R16
+ L1S1 L1R2 L1S3 L1R4 L1S5 L1R6 L1S7 L1R8
+ L2S1 L2R2 L2S3 L2R4
+ L3S1 L3R2
+ L4S1
+ G0 G1 G2 G3 G4 VDD VSS

* ==============================================================================
* Line 0: eight products
* ==============================================================================

xpart0_1  part0_1  L0S1  L0R2  L0S3  L0R4  VDD VSS sg13g2_a22oi_1
xpart0_2  part0_2  L0S5  L0R6  L0S7  L0R8  VDD VSS sg13g2_a22oi_1
xpart0_3  part0_3  L0S9  L0R10 L0S11 L0R12 VDD VSS sg13g2_a22oi_1
xpart0_4  part0_4  L0S13 L0R14 L0S15 L0R16 VDD VSS sg13g2_a22oi_1
xgray0    G0 part0_1 part0_2 part0_3 part0_4 VDD VSS sg13g2_nand4_1

* ==============================================================================
* Line 1: four products
* ==============================================================================

xpart1_1  part1_1  L1S1  L1R2  L1S3  L1R4  VDD VSS sg13g2_a22oi_1
xpart1_2  part1_2  L1S5  L1R6  L1S7  L1R8  VDD VSS sg13g2_a22oi_1
xgray1    G1 part1_1 part1_2 VDD VSS sg13g2_nand2_1

* ==============================================================================
* Line 2: two products
* ==============================================================================

xpart2_1  part2_1  L2S1  L2R2  L2S3  L2R4  VDD VSS sg13g2_a22oi_1
xgray2    G2 part2_1 VDD VSS sg13g2_inv_1

* ==============================================================================
* Lines 3 and 4
* ==============================================================================

xpart3_1  part3_1  L3S1  L3R2  VDD VSS sg13g2_nand2_1
xgray3    G3 part3_1 VDD VSS sg13g2_inv_1

* two inverters inside, so every bit sees two gate delays
xgray4    G4 L4S1 VDD VSS sg13g2_buf_1

.ends parity_gates
