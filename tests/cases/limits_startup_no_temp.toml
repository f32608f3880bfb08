kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "bias_startup"
figure = "bias.startup_ratio"
min = 0.95
max = 1.05
at = {vdd = [3.135]}
cell = "erdal_bias_1"
