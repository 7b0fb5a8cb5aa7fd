function: "Y = !A"
outputs: [Y]
groups:
  - {name: n1, kind: nmos, devices: [MN1]}
  - {name: p1, kind: pmos, devices: [MP1]}
copies: []
probes: []
