* nor3_1_scrambled: Y = !(A | B | C), devices listed out of chain order
.SUBCKT nor3_1_scrambled A B C Y VDD VSS
MP2 n1 B n2 VDD sg13_hv_pmos W=1.6u L=0.4u
MP3 Y C n2 VDD sg13_hv_pmos W=1.6u L=0.4u
MP1 VDD A n1 VDD sg13_hv_pmos W=1.6u L=0.4u
MN3 VSS C Y VSS sg13_hv_nmos W=0.8u L=0.45u
MN1 Y A VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MN2 VSS B Y VSS sg13_hv_nmos W=0.8u L=0.45u
.ENDS
