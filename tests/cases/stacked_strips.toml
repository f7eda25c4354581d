# stacked_strips placement
# Two nfet strips share the gate column of A at h = 3; B drives a gate of the
# lower strip only. The keeper lies 0.36 um above the pfet strip, its diffusion
# starting 0.01 um right of the pfet gate, and its gate one column further on,
# where the end caps of the two gates clear the poly spacing.

name = "stacked_strips"
sites = 5

[[strip]]
type = "n"
model = "sky130_fd_pr__nfet_01v8"
y = [0.3, 1.3]
h = 2
seq = ["VGND", "A", "Z", "B", "VGND"]

[[strip]]
type = "n"
model = "sky130_fd_pr__nfet_01v8"
y = [1.57, 2.57]
h = 2
seq = ["VGND", "A", "Z"]

[[strip]]
type = "p"
model = "sky130_fd_pr__pfet_01v8"
y = [3.1, 4.1]
h = 2
seq = ["VPWR", "A", "Z"]

[[strip]]
type = "p"
model = "sky130_fd_pr__pfet_01v8_hvt"
y = [4.46, 4.88]
h = 4
seq = ["Z", "B", "VPWR"]
