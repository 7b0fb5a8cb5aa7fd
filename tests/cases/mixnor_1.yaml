function: "Y = A & !B"
outputs: [Y]
groups:
  - {name: n1, kind: nmos, devices: [MN1, MN2, MN3]}
  - {name: p1, kind: pmos, devices: [MP1, MP2, MP3]}
copies: []
probes: []
