* nand2_1_scrambled: Y = !(A & B), stack listed bottom first with drain and source swapped
.SUBCKT nand2_1_scrambled A B Y VDD VSS
MN2 VSS B n1 VSS sg13_hv_nmos W=0.8u L=0.45u
MN1 n1 A Y VSS sg13_hv_nmos W=0.8u L=0.45u
MP2 Y B VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MP1 VDD A Y VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
