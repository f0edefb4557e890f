# Five sg13g2_a21oi_2 stages entered at B1, each into 1500 um of branched Metal2: a trunk, a short branch
# to the next stage and a long branch to one sg13g2_inv_4 load. Legal at tt, ss and ff.
corners = ["tt", "ss", "ff"]
input_slew = 0.4  # ns
load = 0.04  # pF

[[stage]]
cell = "sg13g2_a21oi_2"
pin = "B1"
sides = { A1 = 0, A2 = 0 }

[[stage]]
cell = "sg13g2_a21oi_2"
pin = "B1"
sides = { A1 = 0, A2 = 0 }

[[stage]]
cell = "sg13g2_a21oi_2"
pin = "B1"
sides = { A1 = 0, A2 = 0 }

[[stage]]
cell = "sg13g2_a21oi_2"
pin = "B1"
sides = { A1 = 0, A2 = 0 }

[[stage]]
cell = "sg13g2_a21oi_2"
pin = "B1"
sides = { A1 = 0, A2 = 0 }

# the net after each stage, the last one to out: shares of the trunk, the branch to the next stage
# and the branch to the load inverter
[[net]]
layer = "Metal2"
length_um = 1500
shares = [0.2946, 0.0266, 0.6789]

[[net]]
layer = "Metal2"
length_um = 1500
shares = [0.2946, 0.0266, 0.6789]

[[net]]
layer = "Metal2"
length_um = 1500
shares = [0.2946, 0.0266, 0.6789]

[[net]]
layer = "Metal2"
length_um = 1500
shares = [0.2946, 0.0266, 0.6789]

[[net]]
layer = "Metal2"
length_um = 1500
shares = [0.2946, 0.0266, 0.6789]
