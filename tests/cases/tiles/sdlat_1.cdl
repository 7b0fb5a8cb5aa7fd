* sdlat_1: scan latch, transparent while CLK is high. Q takes D (SI while SE is 1) while CLK is
* high and holds it while CLK is low. A tiled case of three tiles joined on Metal3.
.SUBCKT sdlat_1 CLK D SI SE Q VDD VSS

* SCAN MULTIPLEXER, mx = !(SE ? SI : D)
MNS1 seb SE VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPS1 seb SE VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MNM1 mnd D VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MNM2 mx seb mnd VSS sg13_hv_nmos W=0.8u L=0.45u
MNM3 mns SI VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MNM4 mx SE mns VSS sg13_hv_nmos W=0.8u L=0.45u
MPM1 mpd D VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MPM2 mx SE mpd VDD sg13_hv_pmos W=1.6u L=0.4u
MPM3 mps SI VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MPM4 mx seb mps VDD sg13_hv_pmos W=1.6u L=0.4u

* CLOCK INVERTER
MNC1 ckn CLK VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPC1 ckn CLK VDD VDD sg13_hv_pmos W=1.6u L=0.4u

* LATCH, m = mx while CLK is high
MNL1 m CLK mx VSS sg13_hv_nmos W=0.8u L=0.45u
MPL1 m ckn mx VDD sg13_hv_pmos W=1.6u L=0.4u
MNL2 o m VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPL2 o m VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MNL3 fn o VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MNL4 m ckn fn VSS sg13_hv_nmos W=0.8u L=0.45u
MPL3 fp o VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MPL4 m CLK fp VDD sg13_hv_pmos W=1.6u L=0.4u

* OUTPUT, Q = !m
MNO1 Q m VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPO1 Q m VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
