# a catalogue in every form that the layout editor must handle
# each entry keeps its comments and other keys when its hints are set

[levels]
nfs_input = "vdd - 0.55"

# hints as an inline table, with a key of their own and a comment after them
[inline_1]
footprint = "inline"
library = "cases"
function = { X = "A" }
layout = { metal2 = true, order = ["MN1 MP1", "MN2 MP2"] }  # hand order

[inline_1.pins]
A = { direction = "input", swing = "fs" }
X = { direction = "output", swing = "fs" }

# no hints yet
[plain_1]
footprint = "plain"
library = "cases"
kit_peers = [
    "sg13g2_buf_1",
    "sg13g2_buf_2",
]
function = { X = "A" }
# the pins follow

[plain_1.pins]
A = { direction = "input", swing = "fs" }
X = { direction = "output", swing = "fs" }

[table_1]
footprint = "table"
library = "cases"
function = { X = "A" }

[table_1.layout]
# an order over several lines
order = [
    "MN1 MP1",
    "MN2 MP2",
]
metal2 = false

[table_1.pins]
A = { direction = "input", swing = "fs" }
X = { direction = "output", swing = "fs" }

[dotted_1]
footprint = "dotted"
library = "cases"
function = { X = "A" }
layout.sites = 9
layout.metal2 = true

[dotted_1.pins]
A = { direction = "input", swing = "fs" }
X = { direction = "output", swing = "fs" }
