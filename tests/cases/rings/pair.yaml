# Ring check case: an inverter drawn by hand on round coordinates (um), one NMOS in a ptap1
# ring tied to VSS and one PMOS in an ntap1 ring tied to VDD. Each ring is 0.3 um of Activ
# around an opening of 2.8 x 2.4 um, with seven contacts on its rail side.
cell: pair
function: "Y = !A"
outputs: [Y]
netlist: |
  * pair: Y = !A
  .SUBCKT pair A Y VDD VSS
  MN1 Y A VSS VSS sg13_hv_nmos W=0.8u L=0.45u
  MP1 Y A VDD VDD sg13_hv_pmos W=1.6u L=0.4u
  .ENDS
groups:
  - {name: n1, kind: nmos, devices: [MN1]}
  - {name: p1, kind: pmos, devices: [MP1]}
shapes:
  ThickGateOx:
    - [0, 0, 4, 8]
  NWell:
    - [0, 4.2, 4, 8]
  Activ:
    # ptap1 ring: bottom, top, left, right
    - [0.3, 0.3, 3.7, 0.6]
    - [0.3, 3.0, 3.7, 3.3]
    - [0.3, 0.6, 0.6, 3.0]
    - [3.4, 0.6, 3.7, 3.0]
    # ntap1 ring: bottom, top, left, right
    - [0.3, 4.7, 3.7, 5.0]
    - [0.3, 7.4, 3.7, 7.7]
    - [0.3, 5.0, 0.6, 7.4]
    - [3.4, 5.0, 3.7, 7.4]
    # MN1 and MP1
    - [1.2, 1.2, 2.8, 2.0]
    - [1.2, 5.6, 2.8, 7.2]
  pSD:
    # over the ptap1 ring only, 0.03 um each side
    - [0.27, 0.27, 3.73, 0.63]
    - [0.27, 2.97, 3.73, 3.33]
    - [0.27, 0.63, 0.63, 2.97]
    - [3.37, 0.63, 3.73, 2.97]
    # MP1
    - [1.0, 5.3, 3.0, 7.3]
  GatPoly:
    - [1.775, 1.0, 2.225, 2.6]
    - [1.8, 5.2, 2.2, 7.3]
  Cont:
    # ptap1 ring, bottom side
    - [0.7, 0.37, 0.86, 0.53]
    - [1.1, 0.37, 1.26, 0.53]
    - [1.5, 0.37, 1.66, 0.53]
    - [1.9, 0.37, 2.06, 0.53]
    - [2.3, 0.37, 2.46, 0.53]
    - [2.7, 0.37, 2.86, 0.53]
    - [3.1, 0.37, 3.26, 0.53]
    # ntap1 ring, top side
    - [0.7, 7.47, 0.86, 7.63]
    - [1.1, 7.47, 1.26, 7.63]
    - [1.5, 7.47, 1.66, 7.63]
    - [1.9, 7.47, 2.06, 7.63]
    - [2.3, 7.47, 2.46, 7.63]
    - [2.7, 7.47, 2.86, 7.63]
    - [3.1, 7.47, 3.26, 7.63]
    # MN1 source, drain, gate
    - [1.35, 1.52, 1.51, 1.68]
    - [2.49, 1.52, 2.65, 1.68]
    - [1.92, 2.32, 2.08, 2.48]
    # MP1 source, drain, gate
    - [1.35, 6.32, 1.51, 6.48]
    - [2.49, 6.32, 2.65, 6.48]
    - [1.92, 5.32, 2.08, 5.48]
  Metal1:
    # rails, VSS and VDD
    - [0, -0.24, 4, 0.24]
    - [0, 7.76, 4, 8.24]
    # ring contacts to their rails
    - [0.62, 0, 3.38, 0.6]
    - [0.62, 7.4, 3.38, 8.0]
    # sources to the rails, the drains joined as Y, the gates joined as A
    - [1.3, 0, 1.56, 1.75]
    - [1.3, 6.27, 1.56, 8.0]
    - [2.44, 1.47, 2.7, 6.53]
    - [1.85, 2.25, 2.15, 5.55]
labels:
  - [Metal1, VSS, 2.0, 0]
  - [Metal1, VDD, 2.0, 8.0]
  - [Metal1, A, 2.0, 4.0]
  - [Metal1, Y, 2.57, 4.0]
