* nand3_1: Y = !(A & B & C)
.SUBCKT nand3_1 A B C Y VDD VSS
MN1 Y A n1 VSS sg13_hv_nmos W=0.8u L=0.45u
MN2 n1 B n2 VSS sg13_hv_nmos W=0.8u L=0.45u
MN3 n2 C VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP1 Y A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MP2 Y B VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MP3 Y C VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
