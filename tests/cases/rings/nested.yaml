# Ring check case: the pair case with a second ptap1 ring, 0.2 um wide, drawn around its ptap1
# ring and contacted to the VSS rail, so MN1 lies inside two closed rings.
base: pair.yaml
add:
  Activ:
    - [-0.3, -0.3, 4.3, -0.1]
    - [-0.3, 3.7, 4.3, 3.9]
    - [-0.3, -0.1, -0.1, 3.7]
    - [4.1, -0.1, 4.3, 3.7]
  pSD:
    - [-0.33, -0.33, 4.33, -0.07]
    - [-0.33, 3.67, 4.33, 3.93]
    - [-0.33, -0.07, -0.07, 3.67]
    - [4.07, -0.07, 4.33, 3.67]
  Cont:
    - [1.0, -0.28, 1.16, -0.12]
    - [2.0, -0.28, 2.16, -0.12]
