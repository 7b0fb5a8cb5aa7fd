function: "Y = !(A & B)"
outputs: [Y]
groups:
  - {name: n1, kind: nmos, devices: [MN2, MN1]}
  - {name: p1, kind: pmos, devices: [MP2, MP1]}
copies: []
probes: []
