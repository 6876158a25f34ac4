# netlists that the generator is judged on beside the library's, drawn by make cases
# each layout.route was recorded from its order and width (python3 -m waprex.search NAME --from-hints --write)
# kit_peers name the kit cell of the same function. The kit has no full adder, so gc_fa_1 lists the
# cells of Yosys 0.69 synth and abc on the kit's typical Liberty: sg13g2_nor2_1 twice, and
# sg13g2_a21oi_1, sg13g2_a22oi_1, sg13g2_inv_1 and sg13g2_nand3_1 once each, 27 sites (48.95 um2)

[gc_inv_4]
footprint = "gc_inv"
library = "gc_cases"
kit_peers = ["sg13g2_inv_4"]
function = { Y = "!A" }
layout = { order = ["~MNA ~MPD", "MND MPB", "~MNB ~MPA", "MNC MPC"], sites = 6, route = { layers = "Metal1", pins = { A = 0, Y = 0 }, nets = ["A", "Y", "VDD", "VSS"] } }

[gc_inv_4.pins]
A = { direction = "input", swing = "fs" }
Y = { direction = "output", swing = "fs" }

[gc_nand2_1]
footprint = "gc_nand2"
library = "gc_cases"
kit_peers = ["sg13g2_nand2_1"]
function = { Y = "!(A & B)" }
layout = { order = ["MNA MPA", "MNB ~MPB"], sites = 4, route = { layers = "Metal1 and Metal2", pins = { A = 1, B = 0, Y = 2 }, nets = ["Y", "A", "B", "VDD", "VSS"] } }

[gc_nand2_1.pins]
A = { direction = "input", swing = "fs" }
B = { direction = "input", swing = "fs" }
Y = { direction = "output", swing = "fs" }

[gc_nor2_1]
footprint = "gc_nor2"
library = "gc_cases"
kit_peers = ["sg13g2_nor2_1"]
function = { Y = "!(A | B)" }
layout = { order = ["MNB ~MPB", "~MNA ~MPA"], sites = 5, route = { layers = "Metal1", pins = { A = 0, B = 0, Y = 0 }, nets = ["A", "B", "Y", "VDD", "VSS"] } }

[gc_nor2_1.pins]
A = { direction = "input", swing = "fs" }
B = { direction = "input", swing = "fs" }
Y = { direction = "output", swing = "fs" }

[gc_a21oi_1]
footprint = "gc_a21oi"
library = "gc_cases"
kit_peers = ["sg13g2_a21oi_1"]
function = { Y = "!((A1 & A2) | B1)" }
layout = { order = ["MNA1 MPA1", "MNA2 ~MPA2", "~MNB1 ~MPB1"], sites = 7, route = { layers = "Metal1 and Metal2", pins = { A2 = 3, B1 = 3, A1 = 2, Y = 0 }, nets = ["A1", "B1", "A2", "p1", "Y", "VDD", "VSS"] } }

[gc_a21oi_1.pins]
A1 = { direction = "input", swing = "fs" }
A2 = { direction = "input", swing = "fs" }
B1 = { direction = "input", swing = "fs" }
Y = { direction = "output", swing = "fs" }

[gc_xor2_1]
footprint = "gc_xor2"
library = "gc_cases"
kit_peers = ["sg13g2_xor2_1"]
function = { Y = "A ^ B" }
layout = { order = ["~MNI ~MPI", "~MNX ~MPX", "MPT", "~MNT"], sites = 8, route = { layers = "Metal1 and Metal2", pins = { A = 4, B = 5, Y = 0 }, nets = ["A", "ab", "Y", "B", "VDD", "VSS"] } }

[gc_xor2_1.pins]
A = { direction = "input", swing = "fs" }
B = { direction = "input", swing = "fs" }
Y = { direction = "output", swing = "fs" }

[gc_mux2_1]
footprint = "gc_mux2"
library = "gc_cases"
kit_peers = ["sg13g2_mux2_1"]
function = { X = "(S & A1) | (!S & A0)" }
layout = { order = ["MNO MPO", "~MNR ~MPR", "~MN0", "~MPK", "MN1", "MNS MPS"], sites = 12, route = { layers = "Metal1 and Metal2", pins = { S = 0, X = 0, A0 = 0, A1 = 0 }, nets = ["A0", "A1", "X", "S", "m", "sb", "mb", "VDD", "VSS"] } }

[gc_mux2_1.pins]
A0 = { direction = "input", swing = "fs" }
A1 = { direction = "input", swing = "fs" }
S = { direction = "input", swing = "fs" }
X = { direction = "output", swing = "fs" }

[gc_fa_1]
footprint = "gc_fa"
library = "gc_cases"
kit_peers = ["sg13g2_a21oi_1", "sg13g2_a22oi_1", "sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_nor2_1"]
function = { S = "A ^ B ^ CI", CO = "(A & B) | (A & CI) | (B & CI)" }
# the routing style found no routing in an hour; the channel style draws seed 3's order
layout = { style = "channel", order = ["~MNC2 ~MPC2", "~MNC1 ~MPC1", "MNC5 MPC5", "~MNC3 ~MPS4", "MNC4 MPS5", "~MNS5 ~MPC4", "MNS4 MPC3", "~MNS6 ~MPS6", "~MNS7 ~MPS7", "MNS1 MPS1", "MNS2 MPS2", "MNS3 MPS3", "~MNO2 ~MPO2", "MNO1 MPO1"], sites = 31, route = { pins = { A = "g1", B = "g0", CI = "g12", CO = "d14", S = "d15" }, free = ["L12", "R12"], tracks = { A = [3, 3, 3], B = [2, 2], CI = [4, 4, 4], cob = [1, 1, 6, 3], nc2 = [0], ns3 = [0], pc2 = [6], ps3 = [5], sb = [5, 5, 5] }, pairs = { A = 2.52, B = 2.52, CI = 0.84, CO = 1.26, S = 1.26 } } }

[gc_fa_1.pins]
A = { direction = "input", swing = "fs" }
B = { direction = "input", swing = "fs" }
CI = { direction = "input", swing = "fs" }
S = { direction = "output", swing = "fs" }
CO = { direction = "output", swing = "fs" }
