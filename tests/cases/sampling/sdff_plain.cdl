* sdff_plain: test case, the plain master-slave scan flip-flop that sdffv_1 is compared with.
* Q takes D (SI while SE is 1) at the rising edge of CLK, from sdffv_1's multiplexer, clock and latch sizes.
.SUBCKT sdff_plain CLK D SI SE Q VDD VSS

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

* MASTER AND SLAVE CLOCK
MNC1 ckn CLK VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPC1 ckn CLK VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MNC2 ck ckn VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPC2 ck ckn VDD VDD sg13_hv_pmos W=1.6u L=0.4u

* PH2, MASTER, transparent while CLK is low
MNP1 p2m ckn mx VSS sg13_hv_nmos W=0.8u L=0.45u
MPP1 p2m ck mx VDD sg13_hv_pmos W=1.6u L=0.4u
MNP2 p2o p2m VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPP2 p2o p2m VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MNP3 p2fn p2o VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MNP4 p2m ck p2fn VSS sg13_hv_nmos W=0.8u L=0.45u
MPP3 p2fp p2o VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MPP4 p2m ckn p2fp VDD sg13_hv_pmos W=1.6u L=0.4u

* PH1, SLAVE, transparent while CLK is high
MNQ1 p1m ck p2o VSS sg13_hv_nmos W=0.8u L=0.45u
MPQ1 p1m ckn p2o VDD sg13_hv_pmos W=1.6u L=0.4u
MNQ2 p1o p1m VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPQ2 p1o p1m VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MNQ3 p1fn p1o VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MNQ4 p1m ckn p1fn VSS sg13_hv_nmos W=0.8u L=0.45u
MPQ3 p1fp p1o VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MPQ4 p1m ck p1fp VDD sg13_hv_pmos W=1.6u L=0.4u

* OUTPUT BUFFER
MNO1 Q p1o VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPO1 Q p1o VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
