cell: sdffv_1
corner: slow_3p00V_125C
classes: [multiplexer, delay line]
step_ns: 0.05
