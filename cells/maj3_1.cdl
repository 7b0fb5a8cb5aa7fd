* maj3_1: Y = A&B | B&C | A&C, a mirror majority gate and an output inverter
.SUBCKT maj3_1 A B C Y VDD VSS
MN1 yn A n1 VSS sg13_hv_nmos W=0.8u L=0.45u
MN2 n1 B VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MN3 yn C n2 VSS sg13_hv_nmos W=0.8u L=0.45u
MN4 n2 A VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MN5 n2 B VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP1 yn A p1 VDD sg13_hv_pmos W=1.6u L=0.4u
MP2 p1 B VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MP3 yn C p2 VDD sg13_hv_pmos W=1.6u L=0.4u
MP4 p2 A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MP5 p2 B VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MN6 Y yn VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP6 Y yn VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
