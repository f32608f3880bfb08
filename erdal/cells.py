CELLS = {
    "erdal_bias_1": {
        "ports": ("VCC", "VEE", "VCS", "VBB"),
        "pins": {},
    },
    "erdal_buf_1": {
        "ports": ("A", "A_N", "Y", "Y_N", "VCC", "VEE", "VCS", "VBB"),
        "pins": {  # net: (direction, level)
            "A": ("INPUT", "U"),
            "A_N": ("INPUT", "U"),
            "Y": ("OUTPUT", "L"),
            "Y_N": ("OUTPUT", "L"),
        },
    },
    "erdal_or2_1": {
        "ports": ("A", "B", "Y", "Y_N", "VCC", "VEE", "VCS", "VBB"),
        "pins": {
            "A": ("INPUT", "U"),
            "B": ("INPUT", "U"),
            "Y": ("OUTPUT", "U"),
            "Y_N": ("OUTPUT", "U"),
        },
    },
    "erdal_latch_1": {
        "ports": ("D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VCC", "VEE", "VCS", "VBB"),
        "pins": {
            "D": ("INPUT", "U"),
            "D_N": ("INPUT", "U"),
            "CLK": ("INPUT", "L"),
            "CLK_N": ("INPUT", "L"),
            "Q": ("OUTPUT", "U"),
            "Q_N": ("OUTPUT", "U"),
        },
    },
}


def directions(cell):
    if cell not in CELLS:
        raise KeyError(f"no cell {cell} in the library")
    return {net: direction for net, (direction, _level) in CELLS[cell]["pins"].items()}
