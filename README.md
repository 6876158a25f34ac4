# waprex

Pass-transistor cells for IHP SG13G2 and the 8x8 signed radix-4 Booth multiplier that measures them
against the kit's own cells. The package draws every cell with gdstk from its own MOS primitives and
in-cell router, and the views are generated beside the layout.

## Set-up

On a fresh machine, from the repository root:

    pip install -e ".[test]"
    make test

`make` builds the row template, the drawn cells, their Liberty and Verilog views, the kit reference
check and the routed `rowtest` block into `build/`.

## Tools

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, KLayout with its Python module,
OpenROAD-flow-scripts under `FLOW_HOME`, and `signoff`, the sign-off command of the machine. `signoff run signoff/wa_sg13g2.toml` judges
the library. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that
failed is listed in `signoff/pending`, which also lists what is not built yet under the key
`unbuilt`.

The specification names no Python layout package other than gdstk, and gdstk is taken from PyPI,
as is liberty-parser, which reads and writes Liberty. The Verilog models need `iverilog -gspecify`
(or another simulator that reads specify blocks) for their delays.

## State

wa_rbuf_2, wa_ckbuf_4 and wa_clbuf_8 are drawn by the generator and pass signoff's drc, lvs, pex,
abutment, lef, original and rebuilt checks. Their Liberty (`lib/`) and Verilog models (`verilog/`)
come from the project's characteriser and pass the logic, liberty and arcs checks, apart from three
items of wa_rbuf_2 (A's capacitance, the leakage in state A and the energy of A to X at both
corners). signoff drives A from an ideal source at `vdd - 0.55`, which the keeper fights, so those
rows in `signoff/pending` start with `tool:`, and the bench `rbuf2_inuse` compares the three figures
with A fed through a pass device, as in use. Pins sit on the track grid that every block of ours
is routed with (`flow/scripts/make_tracks.tcl`), and `doc/cells.rst` describes the generator, the
pins, the placer and search, the drawn cells and the generator's own test cases
(`tests/cases/generator`), four of seven of which draw and pass the drawn checks of
`signoff/generator_cases.toml`. `doc/characterisation.rst` describes the characteriser and its
figures. The three cells are placed and routed in the small block `rowtest` with the flow
configuration in `flow/`, which `doc/rowtest.rst` describes, with no Via1 off the tracks, and
signoff's DRC and LVS of the routed block pass. The schematic of wa_cmp42_1 (`cells/wa_cmp42_1.cdl`)
and its benches (`cmp42_sum`, `cmp42_static`, `cmp42_level`, `nfs_chain`) are in place and pass on
the schematic at both corners. Its layout is not drawn yet, because the two-layer router does not
complete it (`doc/cells.rst`). `signoff/pending` gives every open item and its reason.
