# Ring check case: the ptap1 ring of the pair case keeps one contact of its seven.
base: pair.yaml
remove:
  Cont:
    - [0.7, 0.37, 0.86, 0.53]
    - [1.1, 0.37, 1.26, 0.53]
    - [1.5, 0.37, 1.66, 0.53]
    - [2.3, 0.37, 2.46, 0.53]
    - [2.7, 0.37, 2.86, 0.53]
    - [3.1, 0.37, 3.26, 0.53]
