# Ring check case: the top side of the ptap1 ring of the pair case is drawn as two boxes that
# abut at x = 2.0 um, so the ring is closed.
base: pair.yaml
remove:
  Activ:
    - [0.3, 3.0, 3.7, 3.3]
add:
  Activ:
    - [0.3, 3.0, 2.0, 3.3]
    - [2.0, 3.0, 3.7, 3.3]
