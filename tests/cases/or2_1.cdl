* or2_1: Y = A | B, a nor2 and its output inverter in rings of their own
.SUBCKT or2_1 A B Y VDD VSS
MN1 yn A VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MN2 yn B VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP1 n1 A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MP2 yn B n1 VDD sg13_hv_pmos W=1.6u L=0.4u
MN3 Y yn VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP3 Y yn VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
