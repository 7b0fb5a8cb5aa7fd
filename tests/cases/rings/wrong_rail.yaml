# Ring check case: the ptap1 ring of the pair case loses its contacts to VSS and is contacted
# on its right side instead, with Metal1 up to the VDD rail.
base: pair.yaml
remove:
  Cont:
    - [0.7, 0.37, 0.86, 0.53]
    - [1.1, 0.37, 1.26, 0.53]
    - [1.5, 0.37, 1.66, 0.53]
    - [1.9, 0.37, 2.06, 0.53]
    - [2.3, 0.37, 2.46, 0.53]
    - [2.7, 0.37, 2.86, 0.53]
    - [3.1, 0.37, 3.26, 0.53]
  Metal1:
    - [0.62, 0, 3.38, 0.6]
add:
  Cont:
    - [3.47, 1.0, 3.63, 1.16]
    - [3.47, 1.5, 3.63, 1.66]
    - [3.47, 2.0, 3.63, 2.16]
  Metal1:
    - [3.42, 0.95, 3.68, 7.9]
