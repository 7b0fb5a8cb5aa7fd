function: "Y = !(A | B | C)"
outputs: [Y]
groups:
  - {name: n1, kind: nmos, devices: [MN3, MN1, MN2]}
  - {name: p1, kind: pmos, devices: [MP2, MP3, MP1]}
copies: []
probes: []
