cell: sdffv_1
corner: typ_3p30V_25C
classes: [multiplexer, delay line]
step_ns: 0.05
