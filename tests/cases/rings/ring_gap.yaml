# Ring check case: the top side of the ptap1 ring of the pair case is cut by one 5 nm grid
# step at x = 2.0 um.
base: pair.yaml
remove:
  Activ:
    - [0.3, 3.0, 3.7, 3.3]
add:
  Activ:
    - [0.3, 3.0, 2.0, 3.3]
    - [2.005, 3.0, 3.7, 3.3]
