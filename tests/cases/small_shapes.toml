# one NMOS finger with its contacts, a metal1 strap and a port, in um
name = "small_shapes"

rects = [
    ["ndiff", 0.0, 0.0, 0.85, 0.42],
    ["poly", 0.35, -0.13, 0.50, 0.55],
    ["cut0:ndiff", 0.125, 0.125, 0.295, 0.295],
    ["cut0:ndiff", 0.555, 0.125, 0.725, 0.295],
    ["local", 0.125, 0.045, 0.295, 0.375],
    ["local", 0.555, 0.045, 0.725, 0.375],
    ["cut1", 0.555, 0.125, 0.725, 0.295],
    ["metal1", 0.495, 0.08, 0.785, 0.34],
]

labels = [
    ["D", "metal1", 0.555, 0.125, 0.725, 0.295],
]
