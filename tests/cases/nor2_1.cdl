* nor2_1: Y = !(A | B)
.SUBCKT nor2_1 A B Y VDD VSS
MN1 Y A VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MN2 Y B VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP1 n1 A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MP2 Y B n1 VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
