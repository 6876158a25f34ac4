Flow and rowtest
================

Both blocks are placed and routed by OpenROAD-flow-scripts on its ihp-sg13g2 platform. The shared
settings are in ``flow/common.mk`` and each block has a folder of its own under ``flow/``. Our LEF,
Liberty (both corners) and GDS are added through the platform's ``ADDITIONAL_*`` variables, and the
platform's Metal2 tracks every 0.42 um are kept, because every pin bar of ours reaches two of them at
any placement (``doc/cells.rst``).

Keeping our cells intact
------------------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Effect
   * - ``DONT_USE_CELLS += wa_rbuf_* wa_clbuf_* wa_ckbuf_*``
     - the resizer never inserts one of our cells
   * - ``CTS_BUF_LIST = wa_ckbuf_4``
     - the clock tree is built from wa_ckbuf_4 only
   * - ``SKIP_PIN_SWAP = 1``
     - no pin swapping
   * - ``cell_footprint`` in our Liberty
     - each family has its own footprint, which the platform's ``MATCH_CELL_FOOTPRINT`` keeps apart
   * - ``flow/scripts/wa_guard.tcl`` after floorplan
     - supplies are joined, then every wa_* instance of the netlist and every net in ``WA_NFS_NETS``
       is marked dont_touch
   * - ``flow/scripts/after/*.tcl`` after each stage
     - the netlist's wa_* instances are compared, by name and master, with the list written from the
       Verilog that went in (``python3 -m waprex.rowtest --count``); any other wa_* instance must be a
       clock buffer that CTS inserted from ``CTS_BUF_LIST``, fed from a port or another such buffer,
       and every net in ``WA_NFS_NETS`` must still be there and dont_touch. Any other change stops the
       build with the stage named. rowtest has no NFS net, so that part runs only in the unit tests
       until booth8_wa.

The supplies are joined before dont_touch is set, because ``global_connect`` leaves a dont_touch
instance alone. A first run without that left VDD and VSS of every wa_* instance unconnected, and
signoff's LVS of the routed block reported them. The flow runs with ``NUM_CORES = 2`` so that two
flows can share the machine.

rowtest
-------

``rtl/rowtest.v`` is written by ``python3 -m waprex.rowtest``. For each drawn cell it holds one
path between two kit flip-flops (sg13g2_dfrbpq_1) with a kit buffer, the cell twice and a kit
buffer, placed freely, and one chain of fourteen instances that ``flow/rowtest/fixed.tcl`` places
FIRM in a row of their own: seven unmirrored and seven mirrored, at site pitches prime to seven so
that the instances meet all seven offsets of the 0.48 um sites on the 0.42 um Metal2 tracks. The
clock reaches the flip-flops through the tree of wa_ckbuf_4 that CTS builds. wa_rbuf_2 takes its
input from full-swing nets, because the kit has no NMOS pass device to drive it as in use.

After routing, ``python3 -m waprex.access`` reads the routed DEF and our LEF, and fails the build if
any Via1 on a pin of ours lies off the Metal2 tracks, because the router falls back to off-track
access without an error. It writes ``build/rowtest_pin_access.txt``, and the copy in
``doc/rowtest_pin_access.txt`` is from the run below. The router's own count of access points for
each pin is not reported by the flow (its log gives only totals), so the report gives, for each
master, pin and orientation, the number of placed instances, the least number of Metal2 tracks that
cross the pin with a whole Via1 landing, the Via1 the router used, and how many of them are off the
tracks.

Result
------

The run of 2026-12-22 on this machine (``make rowtest``, after ``make cells views``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die and core
     - 150 x 100 um, core 109.4 x 56.7 um in 15 rows
   * - cells
     - 80 logic cells (12 sg13g2_dfrbpq_1, 17 sg13g2_buf_1, 16 wa_rbuf_2, 16 wa_clbuf_8, 16 wa_ckbuf_4
       and 3 wa_ckbuf_4 in the clock tree) and 435 fill and decap cells
   * - utilisation
     - 1,510 um2 of cells, 24 %
   * - detailed routing
     - 0 violations
   * - pins of ours
     - 102, each crossed by two tracks with a landing, 103 Via1 on them, 0 off the tracks
   * - signoff's routed item
     - DRC and LVS of the routed block pass
   * - flow time
     - 51 s wall, 49 core-seconds summed over the stage logs
