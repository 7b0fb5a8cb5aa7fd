* inv_4: Y = !A, each device folded into four fingers
.SUBCKT inv_4 A Y VDD VSS
MN1 Y A VSS VSS sg13_hv_nmos W=3.2u L=0.45u
MP1 Y A VDD VDD sg13_hv_pmos W=6.4u L=0.4u
.ENDS
