function: "Q = D while CLK is high, held while CLK is low"
outputs: [Q]
groups:
  - {name: n1, kind: nmos, devices: [MN1, MN2, MN3, MN4, MN5, MN6]}
  - {name: p1, kind: pmos, devices: [MP1, MP2, MP3, MP4, MP5, MP6]}
copies: []
probes: [m]
