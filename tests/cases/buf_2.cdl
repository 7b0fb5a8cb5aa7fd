* buf_2: Y = A, an inverter driving a two-finger inverter
.SUBCKT buf_2 A Y VDD VSS
MN1 an A VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP1 an A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MN2 Y an VSS VSS sg13_hv_nmos W=1.6u L=0.45u
MP2 Y an VDD VDD sg13_hv_pmos W=3.2u L=0.4u
.ENDS
