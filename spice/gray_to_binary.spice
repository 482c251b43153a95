* ------------------------------------------------------------------------------
* gray_to_binary.spice     flopped Gray bits to the binary code
* ------------------------------------------------------------------------------

.subckt gray_to_binary GQ0 GQ1 GQ2 GQ3 GQ4 CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS

* ==============================================================================
* Gray complements
* ==============================================================================

xgray0_n  gray0_n GQ0 VDD VSS sg13g2_inv_1
xgray1_n  gray1_n GQ1 VDD VSS sg13g2_inv_1
xgray2_n  gray2_n GQ2 VDD VSS sg13g2_inv_1
xgray3_n  gray3_n GQ3 VDD VSS sg13g2_inv_1
xgray4_n  gray4_n GQ4 VDD VSS sg13g2_inv_1

* ==============================================================================
* Xor tree
* ==============================================================================

* The xors form a tree rather than the chain B(k) = B(k + 1) ^ G(k), because
* B1 and B0 take the pairs G1 ^ G2 and G0 ^ G1 and so are at most three xors
* deep. An xor that feeds another is made in both polarities at once, so no
* inverter sits between the stages.
xbit3     bit3    GQ3 GQ4      gray3_n gray4_n  VDD VSS sg13g2_a22oi_1
xbit3_n   bit3_n  GQ3 gray4_n  gray3_n GQ4      VDD VSS sg13g2_a22oi_1

xpair12   pair12   GQ1 GQ2     gray1_n gray2_n  VDD VSS sg13g2_a22oi_1
xpair12_n pair12_n GQ1 gray2_n gray1_n GQ2      VDD VSS sg13g2_a22oi_1

xpair01   pair01   GQ0 GQ1     gray0_n gray1_n  VDD VSS sg13g2_a22oi_1
xpair01_n pair01_n GQ0 gray1_n gray0_n GQ1      VDD VSS sg13g2_a22oi_1

xbit2     bit2    GQ2 bit3     gray2_n bit3_n   VDD VSS sg13g2_a22oi_1
xbit2_n   bit2_n  GQ2 bit3_n   gray2_n bit3     VDD VSS sg13g2_a22oi_1

xbit1     bit1    pair12 bit3  pair12_n bit3_n  VDD VSS sg13g2_a22oi_1

xbit0     bit0    pair01 bit2  pair01_n bit2_n  VDD VSS sg13g2_a22oi_1

* ==============================================================================
* Output buffers
* ==============================================================================

xcode0  CODE0 bit0 VDD VSS sg13g2_buf_2
xcode1  CODE1 bit1 VDD VSS sg13g2_buf_2
xcode2  CODE2 bit2 VDD VSS sg13g2_buf_2
xcode3  CODE3 bit3 VDD VSS sg13g2_buf_2
xcode4  CODE4 GQ4  VDD VSS sg13g2_buf_2

.ends gray_to_binary
