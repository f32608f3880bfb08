kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "bias_startup"
figure = "bias.startup_ratio"
min = 0.95
max = 1.05
at = {temp = []}
cell = "erdal_bias_1"
