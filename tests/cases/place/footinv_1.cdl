* footinv_1: Y = !A while EN is high, with MN1 folded to three fingers and MP1 to two
.SUBCKT footinv_1 A EN Y VDD VSS
MN1 Y A n1 VSS sg13_hv_nmos W=2.4u L=0.45u
MN2 n1 EN VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP1 Y A VDD VDD sg13_hv_pmos W=3.2u L=0.4u
.ENDS
