* latch_1: transmission-gate D latch, transparent while CLK is high, with a
* clocked feedback loop and a buffered output
.SUBCKT latch_1 D CLK Q VDD VSS
MN1 clkn CLK VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP1 clkn CLK VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MN2 m CLK D VSS sg13_hv_nmos W=0.8u L=0.45u
MP2 m clkn D VDD sg13_hv_pmos W=1.6u L=0.4u
MN3 mn m VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP3 mn m VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MN4 f mn VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP4 f mn VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MN5 m clkn f VSS sg13_hv_nmos W=0.8u L=0.45u
MP5 m CLK f VDD sg13_hv_pmos W=1.6u L=0.4u
MN6 Q mn VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MP6 Q mn VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
