groups:
  - {name: n1, kind: nmos, devices: [MN1, MN2]}
  - {name: p1, kind: pmos, devices: [MP1]}
