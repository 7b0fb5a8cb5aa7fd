* dly2_1: Y = A, a narrow long-channel inverter driving a full-width inverter
.SUBCKT dly2_1 A Y VDD VSS
MN1 an A VSS VSS sg13_hv_nmos W=0.3u L=1u
MP1 an A VDD VDD sg13_hv_pmos W=0.3u L=1u
MN2 Y an VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP2 Y an VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
