Design review
=============

The table holds one row for each finding of the plan's design review and each case of the second
review that held for the plan. A row stays open until the part it names is built and its test runs
in CI. The open rows are also in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - A keeper fights an ideal source at ``vdd - 0.45``, so the static rows could never pass.
     - high
     - NFS inputs are driven from a full-swing step through one 0.74 um sg13_lv_nmos, and the
       supply current is read 1 us after the edge.
     - ``benches/rbuf2_static.sp`` on the extracted wa_rbuf_2 at both corners, and the fault
       keeper_cut. ``benches/cmp42_static.sp`` waits for the extracted wa_cmp42_1, and it reports
       the input level too (cmp42_static_level), because at 125 C the ratio misses a missing keeper.
     - open
   * - 2
     - An NFS output cannot reach its floor at the 50 % delay.
     - high
     - Inputs at ``vdd - 0.55``, outputs judged at ``vdd - 0.50`` after ``step_ns = 2``, with a
       ``max_capacitance`` on each NFS output.
     - ``[[cell]]`` levels in ``signoff/wa_sg13g2.toml``. The logic check, the load-limit bench
       and nfs_chain come with the layout and Liberty.
     - open
   * - 3
     - The flow deletes, swaps or resizes our cells and moves NFS carries.
     - high
     - dont_touch, own footprints, SKIP_PIN_SWAP, DONT_USE_CELLS and the CTS list.
     - Flow configuration and NFS checker, not built yet.
     - open
   * - 4
     - The analog block configuration is refused without a fast corner.
     - high
     - fast_1p32V_m40C is listed, and the block rows carry their corners.
     - ``signoff/booth8.toml``, not built yet.
     - open
   * - 5
     - One compression stage leaves three to five bits in some columns.
     - medium
     - A second stage takes first-stage C on P1 or P3 only.
     - Block generator with its dot-diagram test, not built yet.
     - open
   * - 6
     - The crowbar figure used a current that depends on time.
     - medium
     - Charge per cycle at the block's period, compared with a DC point at the reached level.
     - Bench crowbar, not built yet.
     - open
   * - 7
     - Slew at an NFS-accepting input was undefined under the kit's thresholds.
     - low
     - NFS cells go in ``wa_sg13g2_nfs`` with 10 % and 50 % slew thresholds.
     - ``lib/*/wa_sg13g2_nfs.lib`` from ``waprex.characterise``, judged by signoff's liberty and
       arcs checks for wa_rbuf_2, and ``tests/test_views.py``.
     - done for wa_rbuf_2
   * - 8
     - CI cannot finish in 60 minutes on 2 cores.
     - high
     - Budget in core-seconds, with wall time and core-seconds printed for every stage.
     - ``.ci/run`` prints the stage table. The 2-core case is a listed miss.
     - open
   * - 9
     - Characterising every side state at every point does not fit.
     - medium
     - Rank side states at the table corners and centre, and sweep the winners at a 10 ps step.
     - ``slowest_states`` in ``waprex.characterise`` with its cases in
       ``tests/test_characterise.py``. The first cell with side states is wa_cmp42_1.
     - open until wa_cmp42_1 is characterised
   * - 10
     - The full library's abutment junctions exceed a normal run.
     - low
     - List the junctions left out and cover them in a release run.
     - Abutment item count, once the second set is drawn.
     - open

Second review
-------------

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Fix
     - State
   * - 1
     - Operand drivers charge product nodes through pass devices, and that charge is not counted.
     - Add the operand drivers' supply energy, less their unloaded energy, in both blocks.
     - not built yet
   * - 2
     - Energy and delay can improve while the extracted block computes wrong products.
     - Compare the 16 captured bits with A * B for every vector at both corners.
     - not built yet
   * - 3
     - Chained pass devices drive more load than their Liberty arcs assume.
     - The pass devices of C (MNC0, MNC1) take their sources from the restored copies ``p3r`` and
       ``cinr`` inside wa_cmp42_1, and those of COUT (MNCO0, MNCO1) from ``p1r`` and ``p2r``, so
       each NFS output drives only its own net.
     - already handled
   * - 4
     - NFS outputs may sit below the level at which NFS inputs are tested.
     - Inputs were simulated at ``vdd - 0.55`` on the schematic. The restorers switched at both
       corners, with 17 mV to spare at the slow corner, and COUT settled about 3 ns late in
       case 29 after charge sharing pulled p1b to 0.72 V.
     - still open, listed
   * - 5
     - Block delay taken at a 100 ps step can be 10 % wrong.
     - Rank vectors at 100 ps and time the slowest again at 10 ps.
     - not built yet
   * - 6
     - Nothing checks routed NFS loads against ``max_capacitance``.
     - Compare every NFS net's extracted load with its driver's limit after routing.
     - not built yet

Review of the revised cell layout
---------------------------------

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 11
     - A routed block tests pin access only where its instances land, and the router falls back
       to off-track access without an error.
     - medium
     - First fixed by checking every pin at all seven site offsets on the platform's tracks. Row 22
       replaced that with the tech LEF's track grid, on which every landing is a fixed point of
       the cell, and rowtest fails on an off-track Via1 on a pin of ours.
     - ``tests/test_pins.py`` on every committed LEF, and rowtest's routed DEF
       (``python3 -m waprex.access``).
     - test in CI
   * - 12
     - A diffusion break was priced at 0.35 um instead of 0.51 um.
     - low
     - The break is priced at Act.b + 2 Cnt.c + Cnt.a = 0.51 um in the column grid.
     - ``BREAK`` in ``waprex/cells``, and ``tests/test_cells.py`` checks the widths against a
       hand sum.
     - test in CI
   * - 13
     - The 47 um2 aim for wa_cmp42_1 is under the floor of its own netlist.
     - low
     - The limit stays under 94 um2, and about 40 sites is expected.
     - Area of wa_cmp42_1, which is drawn again in a later issue.
     - open
   * - 14
     - The 10 ps delay re-run was budgeted too low.
     - low
     - 2,500 core-seconds for the row and 21,900 in all.
     - ``.ci/run`` stage table, once the block runs exist.
     - open

Third review: pins on the track grid
------------------------------------

At the third review the generator drew none of six small netlists that it had not seen, and a
count of the nets over each column of wa_cmp42_1 showed that full-height pin columns left no place
for three of its pins. Pins moved to the tech LEF's track grid, and one reviewer read the revised
plan.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 22
     - A pin can be clear of in-cell Metal2 and still unreachable, because the block router's
       Metal2 at a landing must be a 0.20 by 0.72 um patch for M2.d, and two pins' landings
       0.42 um apart on one track leave 0.13 um between patches.
     - high
     - In-cell Metal2 stays out of a 0.62 by 1.14 um window on each landing a pin relies on, and
       no two pins rely on landings 0.42 um apart on one track. rowtest holds every cell with
       in-cell Metal2.
     - ``tests/test_pins.py`` with Metal2 5 nm inside a window and two pins 0.42 um apart in
       either order; the generator refuses a drawing without such a choice; rowtest's routed DEF.
     - test in CI
   * - 23
     - Area limits as signoff goals would hold back the second set, because a failed goal leaves
       the library open.
     - medium
     - Stretch ``[[spec]]`` rows on each cell's ``area_um2`` written as sites times 1.8144 um2,
       and a miss listed under ``aim:area:CELL``.
     - The stretch rows in ``signoff/wa_sg13g2.toml``.
     - in CI
   * - 24
     - The generator's search over orders and widths was missing from the CI budget.
     - medium
     - The search is a command of its own, run when a CDL changes, and its order, width and
       routing are committed in the catalogue, so CI draws each cell once in one routing attempt.
     - ``python3 -m waprex.search`` and ``tests/test_search.py``; ``make cases`` draws with
       ``--from-hints``; ``.ci/run`` stage table.
     - in CI
   * - 25
     - booth8_wa cannot replace rowtest as the routed block, because it picks buffer drives by
       load and may leave one out.
     - medium
     - rowtest stays the ``[routed]`` block of the library, and booth8_wa is judged in its own
       configuration.
     - signoff's routed item on rowtest.
     - in CI
   * - 26
     - The same CDL would not give the same GDS, because gdstk stamps the clock into the file.
     - low
     - The GDS is written with a fixed timestamp, and the placer's seeds are fixed.
     - ``tests/test_cells.py`` draws one cell twice and compares the files.
     - test in CI

Found in later work
-------------------

These rows come from the project's own benches, not from a review.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 21
     - With P1, P3 or CIN held at vdd - 0.55 by an ideal source, the slow corner left C and COUT of
       the wa_cmp42_1 schematic near 0 V 2 ns after the edge at every load down to 0.5 fF, because
       the restorers, which sink a few microamps at a 0.53 V input, fed the sources of the XOR
       pass devices.
     - high
     - The XOR and sum pass devices take the restored copies on their gates and pass full-swing
       signals, the restorer PMOS is 0.15 um and the second-inverter NMOS 0.30 um. On the schematic
       C then meets the floor at 10 fF with 4.5 mV to spare at the slow corner.
     - ``benches/cmp42_level.sp`` at max_capacitance and 10 % above, on the schematic now and on
       the extracted cell once it is drawn.
     - open
   * - 27
     - In-cell Metal2 was kept half its spacing from the cell sides only. The first drawing of
       gc_a21oi_1 on two layers put Metal2 near the top and bottom edges, and signoff's abutment
       check found four M2.b violations where a row met its mirror above or below.
     - medium
     - Metal2 keeps half of M2.b from the top and bottom edges as well as from the sides.
     - ``tests/test_metal2.py`` places Metal2 at the margin and 5 nm past it at each of the four
       edges; the cases stage runs the abutment check on every drawn case.
     - test in CI
