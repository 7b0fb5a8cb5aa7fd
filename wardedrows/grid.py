SLEWS_NS = (0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56)      # 20 % to 80 % of the input ramp
LOADS_PF = (0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1)
CENTRE = 3                                                 # index of the stated point and the Verilog delays
LOWER, UPPER = 0.2, 0.8                                    # slew thresholds, shares of VDD
