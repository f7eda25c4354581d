# obk_dmaj3_4 placement with the keeper moved against the right cell edge
# Columns h are half sites (x = 0.23 h); contacts sit on even h, gates on odd h.
# Heights y are in um from the cell's bottom edge.

name = "obk_dmaj3_4"
sites = 10
function = "CLK & ((A & B) | (B & C) | (A & C))"
clock = "CLK"
style = "footed domino"
generator = "gdstk"
pins = ["A", "B", "C", "CLK", "Z"]

# output inverter nfet, footer and pull-down share one strip
[[strip]]
type = "n"
model = "sky130_fd_pr__nfet_01v8"
y = [0.425, 1.425]
h = 4
seq = ["Z", "dyn", "VGND", "CLK", "foot", "A", "x2", "B", "foot", "B", "-", "A", "dyn", "C", "x2"]
short = {dyn = 2, foot = 2, x2 = 2, VGND = 2}

# output inverter pfets and precharge
[[strip]]
type = "p"
model = "sky130_fd_pr__pfet_01v8"
y = [3.2, 5.2]
h = 2
seq = ["VPWR", "dyn", "Z", "dyn", "VPWR", "CLK", "dyn"]
short = {VPWR = 4}

# keeper on its own diffusion
[[strip]]
type = "p"
model = "sky130_fd_pr__pfet_01v8_hvt"
y = [4.3, 4.72]
h = 15
seq = ["dyn", "Z", "VPWR", "Z", "dyn"]

# gate columns through the channel, and straps
[[poly]]
h = 5
y = [1.5, 3.1]

[[poly]]
h = 7
y = [1.5, 3.1]

[[poly]]
h = [2, 5]
y = [2.975, 3.125]

[[poly]]
h = [11, 13]
y = [1.5, 1.65]

[[poly]]
h = 9
y = [1.5, 2.1]

[[poly]]
h = 15
y = [1.5, 2.1]

[[poly]]
h = [12, 14]
y = [4.075, 4.225]

[[pcon]]
h = 7
y = 1.7
net = "CLK"

[[pcon]]
h = 12
y = 1.7
net = "B"

[[pcon]]
h = 17
y = 1.7
net = "C"

[[pcon]]
h = 9
y = 2.21
net = "A"
li = "h"

[[pcon]]
h = 15
y = 2.21
net = "A"
li = "h"

[[pcon]]
h = 2
y = 2.88
net = "dyn"

[[pcon]]
h = 13
y = 3.94
net = "Z"

# local interconnect
[[li1]]
net = "Z"
path = [[4, 1.4], [4, 3.3]]

[[li1]]
net = "Z"
path = [[4, 2.55], [13, 2.55], [13, 3.9]]

[[li1]]
net = "A"
path = [[9, 2.21], [15, 2.21]]

[[li1]]
net = "B"
path = [[11, 1.87], [12, 1.87]]

# first metal
[[mcon]]
h = 2
y = 2.88

[[mcon]]
h = 8
y = 3.42

[[mcon]]
h = 8
y = 3.78

[[mcon]]
h = 11
y = 4.51

[[mcon]]
h = 15
y = 4.51

[[mcon]]
h = 16
y = 1.11

[[mcon]]
h = 8
y = 0.97

[[mcon]]
h = 8
y = 0.61

[[mcon]]
h = 12
y = 0.97

[[mcon]]
h = 10
y = 0.6

[[mcon]]
h = 18
y = 0.6

[[met1]]
net = "dyn"
path = [[2, 2.88], [16, 2.88]]

[[met1]]
net = "dyn"
path = [[8, 2.88], [8, 3.78]]

[[met1]]
net = "dyn"
path = [[11, 2.88], [11, 4.51]]

[[met1]]
net = "dyn"
path = [[15, 2.88], [15, 4.51]]

# widened so that the mcon needs no end extension toward x2
[[met1]]
net = "dyn"
path = [[16, 1.11], [16, 2.88]]
width = 0.29
ext = 0.115

[[met1]]
net = "foot"
path = [[8, 0.97], [12, 0.97]]

[[met1]]
net = "foot"
path = [[8, 0.61], [8, 0.97]]

[[met1]]
net = "x2"
path = [[10, 0.6], [18, 0.6]]

# pins: vertical track column and horizontal track index
[[pin]]
net = "CLK"
column = 3
track = 5

[[pin]]
net = "B"
column = 5
track = 5

[[pin]]
net = "C"
column = 8
track = 5

[[pin]]
net = "A"
column = 4
track = 6

[[pin]]
net = "Z"
column = 2
track = 7

[[label]]
net = "dyn"
h = 2
y = 2.88
