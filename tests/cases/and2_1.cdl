* and2_1: Y = A & B, a nand2 driving an inverter
.SUBCKT and2_1 A B Y VDD VSS
MN1 yn A n1 VSS sg13_hv_nmos W=0.8u L=0.45u
MN2 n1 B VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP1 yn A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MP2 yn B VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MN3 Y yn VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP3 Y yn VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
