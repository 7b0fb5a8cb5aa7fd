* sdffv_1: time-sampled, voter-based scan flip-flop after XTFF2. Q takes D (SI while SE is 1)
* at the rising edge of CLK, from three samples taken before the edge through a data delay line.
.SUBCKT sdffv_1 CLK D SI SE Q VDD VSS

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

* DATA DELAY LINE, md = D delayed by the line; its stages are four times as wide as a Sync stage,
* so that a strike holds a stage for less than T_s3
MND1 d1 mx VSS VSS sg13_hv_nmos W=1.2u L=3u
MPD1 d1 mx VDD VDD sg13_hv_pmos W=1.2u L=1u
MND2 d2 ldm VSS VSS sg13_hv_nmos W=1.2u L=3u
MPD2 d2 ldm VDD VDD sg13_hv_pmos W=1.2u L=1u
MND3 d3 d2 VSS VSS sg13_hv_nmos W=1.2u L=3u
MPD3 d3 d2 VDD VDD sg13_hv_pmos W=1.2u L=1u
MND4 d4 d3 VSS VSS sg13_hv_nmos W=1.2u L=3u
MPD4 d4 d3 VDD VDD sg13_hv_pmos W=1.2u L=1u
MND5 d5 d4 VSS VSS sg13_hv_nmos W=1.2u L=3.45u
MPD5 d5 d4 VDD VDD sg13_hv_pmos W=1.2u L=1.15u
MND6 mdn d5 VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPD6 mdn d5 VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MND7 md mdn VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPD7 md mdn VDD VDD sg13_hv_pmos W=1.6u L=0.4u

* LINE LATCH LD, transparent while CLK is low. While CLK is high it holds the line past d1, so the
* next cycle's value waits at d1 and no strike on the line can carry it to Md before LB closes. The
* line after LD is timed so that LD closes just before LB's sample passes it (doc/sdffv_1.rst).
MNH1 ldm ckn d1 VSS sg13_hv_nmos W=0.8u L=0.45u
MPH1 ldm CLK d1 VDD sg13_hv_pmos W=1.6u L=0.4u
MNH2 ldo ldm VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPH2 ldo ldm VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MNH3 ldfn ldo VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MNH4 ldm ck ldfn VSS sg13_hv_nmos W=0.8u L=0.45u
MPH3 ldfp ldo VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MPH4 ldm ckn ldfp VDD sg13_hv_pmos W=1.6u L=0.4u

* MASTER AND SLAVE CLOCK, shared by PH2 and PH1, twice the width of a plain inverter
MNC1 ckn CLK VSS VSS sg13_hv_nmos W=1.6u L=0.45u
MPC1 ckn CLK VDD VDD sg13_hv_pmos W=3.2u L=0.4u
MNC2 ck ckn VSS VSS sg13_hv_nmos W=1.6u L=0.45u
MPC2 ck ckn VDD VDD sg13_hv_pmos W=3.2u L=0.4u

* SYNC1 CHAIN, CLK delayed by T_s2; the first stage is the slowest, so T_s2 exceeds T_s3
MNA1 s1a CLK VSS VSS sg13_hv_nmos W=0.3u L=3.5u
MPA1 s1a CLK VDD VDD sg13_hv_pmos W=0.3u L=1.2u
MNA2 s1b s1a VSS VSS sg13_hv_nmos W=0.3u L=3u
MPA2 s1b s1a VDD VDD sg13_hv_pmos W=0.3u L=1u
MNA3 sync1n s1b VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPA3 sync1n s1b VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MNA4 sync1 sync1n VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPA4 sync1 sync1n VDD VDD sg13_hv_pmos W=1.6u L=0.4u

* SYNC2 CHAIN, CLK delayed by T_s2 + T_s3, sharing no stage with Sync1
MNB1 s2a CLK VSS VSS sg13_hv_nmos W=0.3u L=3.5u
MPB1 s2a CLK VDD VDD sg13_hv_pmos W=0.3u L=1.2u
MNB2 s2b s2a VSS VSS sg13_hv_nmos W=0.3u L=3u
MPB2 s2b s2a VDD VDD sg13_hv_pmos W=0.3u L=1u
MNB3 s2c s2b VSS VSS sg13_hv_nmos W=0.3u L=3u
MPB3 s2c s2b VDD VDD sg13_hv_pmos W=0.3u L=1u
MNB4 s2d s2c VSS VSS sg13_hv_nmos W=0.3u L=3u
MPB4 s2d s2c VDD VDD sg13_hv_pmos W=0.3u L=1u
MNB5 sync2n s2d VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPB5 sync2n s2d VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MNB6 sync2 sync2n VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPB6 sync2 sync2n VDD VDD sg13_hv_pmos W=1.6u L=0.4u

* PH2, transparent while CLK is low
MNP1 p2m ckn md VSS sg13_hv_nmos W=0.8u L=0.45u
MPP1 p2m ck md VDD sg13_hv_pmos W=1.6u L=0.4u
MNP2 p2o p2m VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPP2 p2o p2m VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MNP3 p2fn p2o VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MNP4 p2m ck p2fn VSS sg13_hv_nmos W=0.8u L=0.45u
MPP3 p2fp p2o VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MPP4 p2m ckn p2fp VDD sg13_hv_pmos W=1.6u L=0.4u

* LA, transparent while Sync1 is low
MNL1 lam sync1n md VSS sg13_hv_nmos W=0.8u L=0.45u
MPL1 lam sync1 md VDD sg13_hv_pmos W=1.6u L=0.4u
MNL2 lao lam VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPL2 lao lam VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MNL3 lafn lao VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MNL4 lam sync1 lafn VSS sg13_hv_nmos W=0.8u L=0.45u
MPL3 lafp lao VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MPL4 lam sync1n lafp VDD sg13_hv_pmos W=1.6u L=0.4u

* LB, transparent while Sync2 is low
MNK1 lbm sync2n md VSS sg13_hv_nmos W=0.8u L=0.45u
MPK1 lbm sync2 md VDD sg13_hv_pmos W=1.6u L=0.4u
MNK2 lbo lbm VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPK2 lbo lbm VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MNK3 lbfn lbo VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MNK4 lbm sync2 lbfn VSS sg13_hv_nmos W=0.8u L=0.45u
MPK3 lbfp lbo VDD VDD sg13_hv_pmos W=1.6u L=0.4u
MPK4 lbm sync2n lbfp VDD sg13_hv_pmos W=1.6u L=0.4u

* VOTER, vo = !maj(p2o, lao, lbo), mirror form as in maj3_1
MNV1 vo p2o vn1 VSS sg13_hv_nmos W=1.6u L=0.45u
MNV2 vn1 lao VSS VSS sg13_hv_nmos W=1.6u L=0.45u
MNV3 vo lbo vn2 VSS sg13_hv_nmos W=1.6u L=0.45u
MNV4 vn2 p2o VSS VSS sg13_hv_nmos W=1.6u L=0.45u
MNV5 vn2 lao VSS VSS sg13_hv_nmos W=1.6u L=0.45u
MPV1 vo p2o vp1 VDD sg13_hv_pmos W=3.2u L=0.4u
MPV2 vp1 lao VDD VDD sg13_hv_pmos W=3.2u L=0.4u
MPV3 vo lbo vp2 VDD sg13_hv_pmos W=3.2u L=0.4u
MPV4 vp2 p2o VDD VDD sg13_hv_pmos W=3.2u L=0.4u
MPV5 vp2 lao VDD VDD sg13_hv_pmos W=3.2u L=0.4u

* PH1, transparent while CLK is high, five times the width of a sample latch. The keeper's PMOS
* switch takes CLK itself rather than ck, so it is on before ckn turns the pass PMOS off, and p1m at 1
* keeps a pull-up through the whole closing edge.
MNQ1 p1m ck vo VSS sg13_hv_nmos W=4.0u L=0.45u
MPQ1 p1m ckn vo VDD sg13_hv_pmos W=8.0u L=0.4u
MNQ2 p1o p1m VSS VSS sg13_hv_nmos W=4.0u L=0.45u
MPQ2 p1o p1m VDD VDD sg13_hv_pmos W=8.0u L=0.4u
MNQ3 p1fn p1o VSS VSS sg13_hv_nmos W=4.0u L=0.45u
MNQ4 p1m ckn p1fn VSS sg13_hv_nmos W=4.0u L=0.45u
MPQ3 p1fp p1o VDD VDD sg13_hv_pmos W=8.0u L=0.4u
MPQ4 p1m CLK p1fp VDD sg13_hv_pmos W=8.0u L=0.4u

* OUTPUT BUFFER
MNO1 Q p1o VSS VSS sg13_hv_nmos W=0.8u L=0.45u
MPO1 Q p1o VDD VDD sg13_hv_pmos W=1.6u L=0.4u
.ENDS
