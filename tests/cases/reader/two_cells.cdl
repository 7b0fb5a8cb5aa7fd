.SUBCKT inv_1 A Y VDD VSS
MN1 Y A VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP1 Y A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
.SUBCKT buf_1 A Y VDD VSS
MN1 n1 A VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP1 n1 A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MN2 Y n1 VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP2 Y n1 VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
