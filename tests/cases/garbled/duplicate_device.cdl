.SUBCKT nand2_1 A B Y VDD VSS
MN1 Y A n1 VSS sg13_hv_nmos W=0.8u L=0.45u
MN2 n1 B VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP1 Y A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MP1 Y B VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
