# one PMOS finger with its contacts, a Metal2 strap and two ports, in um
name = "small_shapes_sg13g2"

rects = [
    ["pdiff", 0.0, 0.0, 0.81, 0.30],
    ["poly", 0.34, -0.18, 0.47, 0.48],
    ["cut0:pdiff", 0.11, 0.07, 0.27, 0.23],
    ["cut0:pdiff", 0.58, 0.07, 0.74, 0.23],
    ["local", 0.085, -0.065, 0.295, 0.365],
    ["local", 0.555, -0.065, 0.765, 0.365],
    ["cut1", 0.565, 0.055, 0.755, 0.245],
    ["metal1", 0.56, 0.05, 0.76, 0.80],
]

labels = [
    ["S", "local", 0.09, 0.0, 0.29, 0.3],
    ["D", "metal1", 0.56, 0.6, 0.76, 0.8],
]
