# Three tiles in an order chosen by CP-SAT: the scan multiplexer, the clock inverter and the
# latch with its output inverter. mx, CLK and ckn join the tiles.
function: "Q = SE ? SI : D while CLK is high, held while CLK is low"
outputs: [Q]
groups:
  - {name: mux_n, kind: nmos, devices: [MNS1, MNM1, MNM2, MNM3, MNM4]}
  - {name: mux_p, kind: pmos, devices: [MPS1, MPM1, MPM2, MPM3, MPM4]}
  - {name: clock_n, kind: nmos, devices: [MNC1]}
  - {name: clock_p, kind: pmos, devices: [MPC1]}
  - {name: latch_n, kind: nmos, devices: [MNL1, MNL2, MNL3, MNL4, MNO1]}
  - {name: latch_p, kind: pmos, devices: [MPL1, MPL2, MPL3, MPL4, MPO1]}
tiles:
  - {name: mux, groups: [mux_n, mux_p]}
  - {name: clock, groups: [clock_n, clock_p]}
  - {name: latch, groups: [latch_n, latch_p]}
probes: [m]
