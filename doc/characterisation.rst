Characterisation
================

``make views`` extracts the drawn cells with ``signoff extract`` into ``build/extracted``, runs
``python3 -m waprex.characterise`` on those netlists at both corners of the limits file, and writes
the Verilog models from the typical Liberty with ``python3 -m waprex.verilog``. The committed
``lib/CORNER/*.lib`` and ``verilog/*.v`` are copies of the built files, which signoff's ``rebuilt``
check compares.

Runs
----

Each arc and input edge is one ngspice deck that sweeps the whole table with ``alterparam`` and
``reset``, because loading the PSP models costs more than a small transient. A deck runs in a
folder of its own with the kit's ``.spiceinit`` and ``set num_threads=1``, and the decks of a cell
run in a pool of ``nproc`` workers. The time step is limited to 10 ps. Each point runs 2 ns past
the end of the input ramp plus 10 ns per pF of load, or twice the kit reference cell's growth in
output transition per pF where that is larger, so that weak outputs settle within the run (the
growth of sg13g2_xor2_1 gives 16 ns per pF typical and 25 ns per pF slow). Waveforms are written with
``wrdata`` and measured in ``waprex.measure``, so that a missing, empty or garbled file stops the run
with the cell, arc, corner and point named.

The index grid is that of the kit reference cell at the same corner, with a midpoint added in the
first two intervals of each index, where delay and transition bend most. Each table holds, at
every point, the slowest side-input state that sensitises the arc. Side states are first ranked at
the four corners and the centre of the grid, and only those slowest at one of these points are
swept. An input edge of a non-unate arc can move the output either way, so side states are ranked
among those that give the same output edge, and the table of each output edge holds the slowest of
them over both input edges.

An output can be given its own ``max_capacitance`` in pF in the catalogue, as the NFS outputs of
wa_cmp42_1 are, because they reach their high level too slowly under the kit's larger loads. The
load index of every table that ends at such an output is then the grid's loads below that value,
followed by the value itself. Where fewer than two grid loads lie below it, four evenly spaced
loads run up to it from the smallest grid load, or from one seventh of the value if none is
smaller. The side-state ranking and the pin capacitance use the grid of the arc's own output. The
Liberty gives that value as the pin's ``max_capacitance`` and writes both indexes in every table,
so outputs of one cell with different grids can share one template.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - delay
     - input at the delay threshold to output at the delay threshold
   * - transition
     - output between the slew thresholds
   * - internal energy
     - supply energy from the start until the output has made 99 % of its swing (and the input
       ramp has ended) plus 0.2 ns, less the static supply power before and after the edge over
       that time, less the load's charge times VDD where the output rises
   * - pin capacitance
     - charge drawn from the input source over the swing, at the centre of the grid
   * - leakage
     - supply current times VDD in each input state, from an operating point

Libraries
---------

.. list-table::
   :header-rows: 1

   * - Library
     - Cells
     - Delay threshold
     - Slew thresholds
   * - ``wa_sg13g2``
     - wa_ckbuf_4, wa_clbuf_8
     - 50 %
     - 20 % and 80 %
   * - ``wa_sg13g2_nfs``
     - wa_rbuf_2
     - 50 %
     - 10 % and 50 %

Thresholds are fractions of VDD at an output. An NFS-accepting input is driven from 0 to
``vdd - 0.55`` by a straight ramp, and its thresholds are fractions of that swing, which is how
signoff's arcs check drives it. Measured against VDD instead, the slow corner's input (0.53 V)
would never reach 50 %.

An NFS output is pulled high through one NMOS pass device, so after a rising edge it stops near
VDD - VT and then creeps up for tens of nanoseconds. Every arc to or from an NFS pin is therefore
run 6 ns past the input ramp instead of 2 ns. A rising NFS output is accepted when it ends at or
above the catalogue's ``nfs_output`` level (0.70 V typical, 0.58 V slow) and falls by no more than
0.5 % of VDD over the last 0.5 ns. It may still be rising there. A falling NFS output must end
within 10 % of VDD of ground and settle as a full-swing output does. The floor must lie above the
delay and slew thresholds, so that both crossings exist, and the characteriser stops otherwise.
The energy window of a rising NFS output ends when it has made 99 % of its swing to the floor,
because its final value keeps creeping and would tie the window to the length of the run.

wa_rbuf_2's input sits at VDD in use, restored by its keeper, so its capacitance and its leakage in
the state A = 1 are taken with A driven to VDD. Signoff holds A at ``vdd - 0.55``, where the keeper
drives about 20 uA (typical) into the ideal source, so it disagrees on these two items, which are
listed in ``signoff/pending``. For the same reason the internal energy of A's arcs, taken with an
ideal source at ``vdd - 0.55``, is not the energy in use, where A is charged through a pass device
and then by the keeper. It comes out near zero or negative at the centre of the table (0.0 fJ typical,
-8.2 fJ slow), because the keeper's current into the source at the end of the run is subtracted as
leakage. The
figure agrees with signoff's own simulation, but it must not be read as the cell's switching
energy, and it is listed as a weakness.

Hand check of a pin capacitance
-------------------------------

The input of wa_ckbuf_4 drives two NMOS fingers of 0.37 um and two PMOS fingers of 0.70 um, all
0.13 um long. The kit's PSP parameters give an oxide thickness of 2.2404 nm (NMOS) and 1.9704 nm
(PMOS) with a relative permittivity of 3.9, that is 15.41 and 17.52 fF/um2. The gate areas are
0.0962 and 0.182 um2, so the gate capacitance is 1.48 + 3.19 = 4.67 fF. The characterised value
at the typical corner is 4.10 fF, 12 % lower, which is expected because the channel is not inverted
over the whole swing. ``tests/test_views.py`` repeats this sum against the committed Liberty with a
bound of 30 %.

Figures beside the kit
----------------------

The values below were read from the committed Liberty and the kit's Liberty at the centre point of
the kit reference cell's table (input slew 329.4 ps), after ``make views`` on 2026-12-22. Energy is
rise plus fall internal energy.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell (kit)
     - Load
     - Delay rise / fall
     - Transition rise / fall
     - Input capacitance
     - Energy
   * - typical
     - wa_rbuf_2 (sg13g2_buf_2)
     - 129.6 fF
     - 817 / 276 ps (344 / 317)
     - 201 / 176 ps (273 / 207)
     - 6.71 fF (2.62)
     - 0.0 fJ (20.2)
   * - typical
     - wa_ckbuf_4 (sg13g2_buf_4)
     - 259.2 fF
     - 362 / 316 ps (385 / 325)
     - 270 / 205 ps (274 / 210)
     - 4.10 fF (3.70)
     - 33.3 fJ (37.9)
   * - typical
     - wa_clbuf_8 (sg13g2_buf_8)
     - 518.4 fF
     - 377 / 357 ps (349 / 328)
     - 271 / 210 ps (273 / 211)
     - 5.04 fF (8.57)
     - 62.5 fJ (77.2)
   * - slow
     - wa_rbuf_2 (sg13g2_buf_2)
     - 129.6 fF
     - 1996 / 468 ps (508 / 477)
     - 653 / 283 ps (419 / 339)
     - 5.54 fF (2.45)
     - -8.2 fJ (16.0)
   * - slow
     - wa_ckbuf_4 (sg13g2_buf_4)
     - 259.2 fF
     - 524 / 469 ps (559 / 486)
     - 417 / 337 ps (422 / 342)
     - 3.97 fF (3.46)
     - 26.1 fJ (30.1)
   * - slow
     - wa_clbuf_8 (sg13g2_buf_8)
     - 518.4 fF
     - 541 / 518 ps (512 / 490)
     - 419 / 345 ps (420 / 344)
     - 4.86 fF (8.00)
     - 49.3 fJ (60.9)

wa_rbuf_2's rise is slow against sg13g2_buf_2 because its input reaches only ``vdd - 0.55`` and its
input inverter, with a weak PMOS to set a low trip point, switches late on a slow ramp.
wa_clbuf_8 takes about 40 % less input capacitance than sg13g2_buf_8, whose first stage has three
full fingers, and is about 8 % slower.

Check against the kit
---------------------

``make reference`` runs the same characteriser on the kit's sg13g2_buf_2, sg13g2_buf_4 and
sg13g2_buf_8, as extracted by ``signoff extract``, and ``signoff/kit_reference.toml`` judges those
tables against the kit's own with signoff's reference check. This is the one comparison with tables
that nobody here wrote, so it catches a wrong threshold, edge or load convention. In the run of
2026-12-22 the median error of 972 delay and slew entries was 3.5 % at the typical corner and
3.0 % at the slow corner (at most 10 % is allowed), with sg13g2_buf_4 furthest at 5.1 % and 4.1 %.

The reference check does not compare energy, so the internal energy of the same run was read
beside the kit's tables at three points of each table. Integrating the whole run instead of the
switching window made the figure move by up to half its value with the run length, because the
solver's current error accumulates over the quiet tail, so the window ends shortly after the
output has switched.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - 18.6 ps, 1 fF
     - centre of the table
     - largest slew and load
   * - sg13g2_buf_2
     - typical
     - 0.98
     - 1.02
     - 1.04
   * - sg13g2_buf_4
     - typical
     - 0.90
     - 0.92
     - 0.98
   * - sg13g2_buf_8
     - typical
     - 0.89
     - 0.93
     - 0.99
   * - sg13g2_buf_2
     - slow
     - 1.00
     - 1.02
     - 1.16
   * - sg13g2_buf_4
     - slow
     - 0.89
     - 0.90
     - 1.05
   * - sg13g2_buf_8
     - slow
     - 0.90
     - 0.92
     - 1.13

The table gives the ratio of rise plus fall internal energy, ours over the kit's.
