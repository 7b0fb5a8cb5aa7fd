# Ring check case: the duo case with its two ptap1 rings drawn as one, so the ring of group n1
# also holds MN2 of group n2.
base: duo.yaml
remove:
  Activ:
    - [3.4, 0.6, 3.7, 3.0]
    - [4.3, 0.6, 4.6, 3.0]
add:
  Activ:
    - [3.7, 0.3, 4.3, 0.6]
    - [3.7, 3.0, 4.3, 3.3]
  pSD:
    - [3.73, 0.27, 4.27, 0.63]
    - [3.73, 2.97, 4.27, 3.33]
