# Ring check case: the pair case without ThickGateOx, so its gates are not sg13_hv devices.
base: pair.yaml
remove:
  ThickGateOx:
    - [0, 0, 4, 8]
