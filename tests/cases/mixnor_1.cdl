* mixnor_1: Y = A & !B, a narrow long-channel inverter on A into a NOR2 with a narrow B leg.
* The PMOS stack node x joins a 1.6 um and a 0.3 um device.
.SUBCKT mixnor_1 A B Y VDD VSS
MN1 an A VSS VSS sg13_hv_nmos W=0.3u L=1u
MP1 an A VDD VDD sg13_hv_pmos W=0.3u L=1u
MN2 Y an VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MN3 Y B VSS VSS sg13_hv_nmos W=0.3u L=0.45u
MP2 x an VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MP3 Y B x VDD sg13_hv_pmos W=0.3u L=0.4u
.ENDS
