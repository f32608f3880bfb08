kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
vdd = 3.3
temp = 27
[[corner
