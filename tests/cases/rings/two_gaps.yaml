# Ring check case: the duo case with a 5 nm gap in the top side of the ptap1 ring of group n1
# and in the bottom side of the ntap1 ring of group p2.
base: duo.yaml
remove:
  Activ:
    - [0.3, 3.0, 3.7, 3.3]
    - [4.3, 4.7, 7.7, 5.0]
add:
  Activ:
    - [0.3, 3.0, 2.0, 3.3]
    - [2.005, 3.0, 3.7, 3.3]
    - [4.3, 4.7, 6.0, 5.0]
    - [6.005, 4.7, 7.7, 5.0]
