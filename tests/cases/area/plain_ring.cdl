* plain_ring: MN1 and MN2 close a ring through the internal nets a and b, so only one of
* those two nets can be a plain shared diffusion in a row
.SUBCKT plain_ring A B C Y VDD VSS
MN1 a A b VSS sg13_hv_nmos W=0.8u L=0.45u
MN2 b B a VSS sg13_hv_nmos W=0.8u L=0.45u
MN3 Y C VSS VSS sg13_hv_nmos W=0.8u L=0.45u
.ENDS
