* nmos_longer: an inverter whose NMOS row is the longer
.SUBCKT nmos_longer A Y VDD VSS
MN1 Y A VSS VSS sg13_hv_nmos W=0.8u L=3u
MP1 Y A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
