# Ring check case: the ptap1 ring of the pair case loses its pSD and gains an NWell frame, so
# it becomes an ntap1 ring around MN1, and it is still contacted to VSS.
base: pair.yaml
remove:
  pSD:
    - [0.27, 0.27, 3.73, 0.63]
    - [0.27, 2.97, 3.73, 3.33]
    - [0.27, 0.63, 0.63, 2.97]
    - [3.37, 0.63, 3.73, 2.97]
add:
  NWell:
    - [0.1, 0.1, 3.9, 0.8]
    - [0.1, 2.8, 3.9, 3.5]
    - [0.1, 0.8, 0.8, 2.8]
    - [3.2, 0.8, 3.9, 2.8]
