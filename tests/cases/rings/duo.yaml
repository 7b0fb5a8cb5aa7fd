# Ring check case: two inverters in four rings, the pair case and a copy of it 4 um to the
# right with its nets A and Y labelled B and Z.
base: pair.yaml
copy: {dx: 4.0, labels: {A: B, Y: Z}}
cell: duo
function: ["Y = !A", "Z = !B"]
outputs: [Y, Z]
netlist: |
  * duo: Y = !A, Z = !B
  .SUBCKT duo A B Y Z VDD VSS
  MN1 Y A VSS VSS sg13_hv_nmos W=0.8u L=0.45u
  MP1 Y A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
  MN2 Z B VSS VSS sg13_hv_nmos W=0.8u L=0.45u
  MP2 Z B VDD VDD sg13_hv_pmos W=1.6u L=0.4u
  .ENDS
groups:
  - {name: n1, kind: nmos, devices: [MN1]}
  - {name: p1, kind: pmos, devices: [MP1]}
  - {name: n2, kind: nmos, devices: [MN2]}
  - {name: p2, kind: pmos, devices: [MP2]}
