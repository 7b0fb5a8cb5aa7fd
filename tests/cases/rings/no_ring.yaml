# Ring check case: the pair case without the Activ of its ptap1 ring, so MN1 has no ring.
base: pair.yaml
remove:
  Activ:
    - [0.3, 0.3, 3.7, 0.6]
    - [0.3, 3.0, 3.7, 3.3]
    - [0.3, 0.6, 0.6, 3.0]
    - [3.4, 0.6, 3.7, 3.0]
