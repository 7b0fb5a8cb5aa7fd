# One master and one slave latch, no delay line, no Sync chains and no voter: the reference that
# sdffv_1's transistor count, clock-to-Q and energy are set against. Its sampling section names no
# nets, so the bench judges setup and hold at Q.
function: "Q = SE ? SI : D, at the rising edge of CLK"
outputs: [Q]
groups:
  - {name: mux_n, kind: nmos, devices: [MNS1, MNM1, MNM2, MNM3, MNM4]}
  - {name: mux_p, kind: pmos, devices: [MPS1, MPM1, MPM2, MPM3, MPM4]}
  - {name: ph2_n, kind: nmos, devices: [MNP1, MNP2, MNP3, MNP4]}
  - {name: ph2_p, kind: pmos, devices: [MPP1, MPP2, MPP3, MPP4]}
  - {name: ph1_n, kind: nmos, devices: [MNC1, MNC2, MNQ1, MNQ2, MNQ3, MNQ4, MNO1]}
  - {name: ph1_p, kind: pmos, devices: [MPC1, MPC2, MPQ1, MPQ2, MPQ3, MPQ4, MPO1]}
copies: []
probes:
  seb: multiplexer
  mx: multiplexer
  mnd: multiplexer
  mns: multiplexer
  mpd: multiplexer
  mps: multiplexer
  ckn: clock
  ck: clock
  p2m: storage single
  p2o: storage single
  p2fn: storage single
  p2fp: storage single
  p1m: storage single
  p1o: storage single
  p1fn: storage single
  p1fp: storage single
sampling:
  stated:
    typ_3p30V_25C: {setup_ns: 0.20, hold_ns: -0.10}
    slow_3p00V_125C: {setup_ns: 0.30, hold_ns: -0.25}
