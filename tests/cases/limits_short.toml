kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
vdd = 3.3
temp = 27

[[corner]]
name = "hot"
vdd = 3.3

[[corner]]
name = "worded"
vdd = "3.3"
temp = 27

[[corner]]
name = "spaced"
process = "t t"
vdd = 3.3
temp = 27

[[corner]]
name = "fast"
vdd = 3.465
temp = -40
hbt = "bcs"

[[spec]]
name = "buf_swing"
figure = "buf.swing_mv"
min = 250
max = 350
cell = "erdal_buf_1"

[[spec]]
name = "buf_vce_max"
figure = "headroom.buf_vce_max_v"
max = 1.6
cell = "erdal_buf_1"

[[spec]]
name = "buf_swing_stretch"
figure = "buf.swing_mv"
min = 280
max = 320
stretch = true
cell = "erdal_buf_1"

[[spec]]
name = "or2_vce_max"
figure = "headroom.or2_vce_max_v"
max = 1.6
cell = "erdal_or2_1"

[[spec]]
name = "or2_vce_min"
figure = "headroom.or2_vce_min_v"
cell = "erdal_or2_1"
