# level U: VCC to VCC - 0.3 V; level L: one Vbe lower
CELLS = {
    "erdal_bias_1": {
        "ports": ("VCC", "VEE", "VCS", "VBB"),
        "pins": {},
    },
    "erdal_buf_1": {
        "ports": ("A", "A_N", "Y", "Y_N", "VCC", "VEE", "VCS", "VBB"),
        "pins": {
            "A": ("INPUT", "U"),
            "A_N": ("INPUT", "U"),
            "Y": ("OUTPUT", "L"),
            "Y_N": ("OUTPUT", "L"),
        },
    },
}


def directions(cell):
    if cell not in CELLS:
        raise KeyError(f"no cell {cell} in the library")
    return {net: direction for net, (direction, _level) in CELLS[cell]["pins"].items()}
