# The probe path of N5 in doc/design_review.rst: a21oi_2 B1, xor2_1 B, nand3_1 A, a21oi_2 A1, a21oi_2 B1.
# OpenSTA 3.1.0 merged into an output pin's slew the slews of arcs that the tied side inputs switch off.
corners = ["tt", "ss", "ff"]
input_slew = 0.1  # ns
load = 0.01  # pF
# the outputs whose slew the shipped Liberty must give within 10% of ngspice
slews = ["u0/Y", "u1/X"]

[[stage]]
cell = "sg13g2_a21oi_2"
pin = "B1"
sides = { A1 = 0, A2 = 0 }

[[stage]]
cell = "sg13g2_xor2_1"
pin = "B"
sides = { A = 0 }

[[stage]]
cell = "sg13g2_nand3_1"
pin = "A"
sides = { B = 1, C = 1 }

[[stage]]
cell = "sg13g2_a21oi_2"
pin = "A1"
sides = { A2 = 1, B1 = 0 }

[[stage]]
cell = "sg13g2_a21oi_2"
pin = "B1"
sides = { A1 = 0, A2 = 0 }

# the net after each stage, the last one to out
[[net]]
layer = "Metal3"
length_um = 300

# shares of the trunk, the branch to u2 and the branch to the load inverter l1_0
[[net]]
layer = "Metal2"
length_um = 400
shares = [1.0, 0.8, 1.2]

[[net]]
layer = "Metal4"
length_um = 150

[[net]]
layer = "Metal2"
length_um = 200

[[net]]
layer = "Metal3"
length_um = 100
