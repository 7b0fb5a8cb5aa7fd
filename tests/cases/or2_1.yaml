function: "Y = A | B"
outputs: [Y]
groups:
  - {name: n1, kind: nmos, devices: [MN1, MN2]}
  - {name: n2, kind: nmos, devices: [MN3]}
  - {name: p1, kind: pmos, devices: [MP1, MP2]}
  - {name: p2, kind: pmos, devices: [MP3]}
copies: []
probes: []
