* oai21_1: Y = !((A | B) & C)
.SUBCKT oai21_1 A B C Y VDD VSS
MN1 n1 A VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MN2 n1 B VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MN3 Y C n1 VSS sg13_hv_nmos W=0.8u L=0.45u
MP1 n2 A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MP2 Y B n2 VDD sg13_hv_pmos W=1.6u L=0.4u
MP3 Y C VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
