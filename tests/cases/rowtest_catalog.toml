# made-up cells for the rowtest generator, with the two buffers it takes from the catalogue

[levels]
nfs_input = "vdd - 0.55"
nfs_output = "vdd - 0.50"
nfs_output_zero = 0.12
nfs_step_ns = 2

[wa_rbuf_2]
footprint = "wa_rbuf"
library = "cases"
function = { X = "A" }

[wa_rbuf_2.pins]
A = { direction = "input", swing = "nfs", accepts = ["wa_mixed_1.Y", "wa_pass_1.X"] }
X = { direction = "output", swing = "fs" }

[wa_clbuf_8]
footprint = "wa_clbuf"
library = "cases"
function = { X = "A" }

[wa_clbuf_8.pins]
A = { direction = "input", swing = "fs" }
X = { direction = "output", swing = "fs" }

# an NFS pin listed ahead of the full-swing one on each side
[wa_mixed_1]
footprint = "mixed"
library = "cases"
function = { Y = "A & B", X = "A ^ B", Z = "A" }

[wa_mixed_1.pins]
B = { direction = "input", swing = "nfs", accepts = ["wa_mixed_1.Y", "wa_pass_1.X"] }
A = { direction = "input", swing = "fs" }
Y = { direction = "output", swing = "nfs" }
X = { direction = "output", swing = "fs" }
Z = { direction = "output", swing = "fs" }

# three inputs and five outputs, all full swing, each output through a wa_clbuf_8
[wa_enc_1]
footprint = "enc"
library = "cases"
rowtest_driver = "wa_clbuf_8"
function = { N = "!(A | B | C)", P = "A & !B", M = "!A & B", P2 = "A & B & !C", M2 = "!A & !B & C" }

[wa_enc_1.pins]
A = { direction = "input", swing = "fs" }
B = { direction = "input", swing = "fs" }
C = { direction = "input", swing = "fs" }
N = { direction = "output", swing = "fs" }
P = { direction = "output", swing = "fs" }
M = { direction = "output", swing = "fs" }
P2 = { direction = "output", swing = "fs" }
M2 = { direction = "output", swing = "fs" }

# only NFS-accepting inputs
[wa_restore2_1]
footprint = "restore2"
library = "cases"
function = { X = "A & B" }

[wa_restore2_1.pins]
A = { direction = "input", swing = "nfs", accepts = ["wa_mixed_1.Y", "wa_pass_1.X"] }
B = { direction = "input", swing = "nfs", accepts = ["wa_mixed_1.Y", "wa_pass_1.X"] }
X = { direction = "output", swing = "fs" }

# no full-swing output
[wa_pass_1]
footprint = "pass"
library = "cases"
function = { X = "A" }

[wa_pass_1.pins]
A = { direction = "input", swing = "fs" }
X = { direction = "output", swing = "nfs" }

[wa_sink_1]
footprint = "sink"
library = "cases"
function = {}

[wa_sink_1.pins]
A = { direction = "input", swing = "fs" }

[wa_badpass_1]
footprint = "badpass"
library = "cases"
rowtest_driver = "wa_pass_1"
function = { X = "A" }

[wa_badpass_1.pins]
A = { direction = "input", swing = "fs" }
X = { direction = "output", swing = "fs" }

[wa_badname_1]
footprint = "badname"
library = "cases"
rowtest_driver = "wa_clbuf_3"
function = { X = "A" }

[wa_badname_1.pins]
A = { direction = "input", swing = "fs" }
X = { direction = "output", swing = "fs" }

[wa_badvalue_1]
footprint = "badvalue"
library = "cases"
rowtest_driver = 8
function = { X = "A" }

[wa_badvalue_1.pins]
A = { direction = "input", swing = "fs" }
X = { direction = "output", swing = "fs" }
