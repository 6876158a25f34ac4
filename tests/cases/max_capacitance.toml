[wa_cmp42_1]
footprint = "wa_cmp42"
library = "wa_sg13g2_nfs"
kit_peers = ["sg13g2_xor2_1", "sg13g2_mux2_1"]
function = { S = "P0 ^ P1 ^ P2 ^ P3 ^ CIN", COUT = "(P0 & P1) | (P0 & P2) | (P1 & P2)", C = "((P0 ^ P1 ^ P2) & P3) | ((P0 ^ P1 ^ P2) & CIN) | (P3 & CIN)" }

[wa_cmp42_1.pins]
P0 = { direction = "input", swing = "fs" }
P1 = { direction = "input", swing = "nfs", accepts = ["wa_cmp42_1.C", "wa_cmp42_1.COUT"] }
P2 = { direction = "input", swing = "fs" }
P3 = { direction = "input", swing = "nfs", accepts = ["wa_cmp42_1.C", "wa_cmp42_1.COUT"] }
CIN = { direction = "input", swing = "nfs", accepts = ["wa_cmp42_1.COUT"] }
S = { direction = "output", swing = "fs" }
C = { direction = "output", swing = "nfs", max_capacitance = 0.010 }
COUT = { direction = "output", swing = "nfs", max_capacitance = 0.030 }
