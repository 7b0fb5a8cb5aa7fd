* fold: MN1 (W=1.6u) is folded into two fingers, MN2 and MP1 stay whole
.SUBCKT fold A B Y VDD VSS
MN1 Y A VSS VSS sg13_hv_nmos W=1.6u L=0.45u
MN2 Y B VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP1 Y A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
