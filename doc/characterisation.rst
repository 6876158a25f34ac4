Characterisation
================

``make views`` extracts the drawn cells with ``signoff extract`` into ``build/extracted``, runs
``python3 -m waprex.characterise`` on those netlists at both corners of the limits file, typical
(tt, 1.2 V, 25 C) and slow (ss, 1.08 V, 125 C), and writes the Verilog models from the typical
Liberty with ``python3 -m waprex.verilog``. The committed ``lib/CORNER/*.lib`` and ``verilog/*.v``
are copies of the built files, which signoff's ``rebuilt`` check compares.

The views and figures hold at 25 C and 125 C. Below 25 C an NFS high stands lower and the restorers
behind it switch later, so the slow Liberty does not bound NFS timing toward the kit's -40 C.

Runs
----

Each arc and input edge is one ngspice deck that sweeps the whole table, because loading the PSP
models costs more than a small transient (a launch of ngspice with wa_cmp42_1 and the models took
0.40 core-s, 2026-12-24). The input ramp and the load of each point are set with
``alter``, not with ``alterparam`` and ``reset``: a reset reloads the models, which cost about
0.13 s a point, more than many of the transients. A deck runs in a folder of its own with the kit's
``.spiceinit`` and ``set num_threads=1``, and the decks of a cell run in a pool of ``nproc``
workers. The time step is limited to 10 ps.

A point ends once it has settled. The run pauses one settling window (0.5 ns) after the input ramp
and every 0.25 ns after that, and it stops at the first pause at which the output has reached its
rail (within 10 % of VDD, or an NFS output its floor) and the output, the pin of a pass-device run
and the supply current have each moved less than 0.1 % of VDD, 0.1 % of VDD and 100 nA over the last
window. The current band bounds the error of the static current taken at the end of the run, which
the energy subtracts, to 0.06 fJ for each nanosecond of the energy window at 1.2 V. A rising NFS output creeps toward VDD - VT for as long as the run lasts (about 7 mV a ns
at 0.8 V in wa_cmp42_1's C at the typical corner), so once over its floor it counts as settled when
it has not fallen by 0.1 % of VDD over the window and the supply current is quiet; before this rule
every run of a rising C or COUT went to its stop time. A point that never settles runs to its stop time, 2 ns past the end of the input ramp (6 ns
where an NFS input or output is involved) plus 10 ns per pF of load, or twice the kit reference
cell's growth in output transition per pF where that is larger (the growth of sg13g2_xor2_1 gives
16 ns per pF typical and 25 ns per pF slow), and is then judged as before. The stop is a band on the
waveforms, never a limit on run time. Waveforms are written with ``wrdata`` and measured in
``waprex.measure``, so that a missing, empty or garbled file stops the run with the cell, arc,
corner and point named.

The index grid is that of the kit reference cell at the same corner, no denser. The kit's own
buffers, characterised as the reference check, get a midpoint in the first two intervals of each
index as well, because signoff's check of kind models also compares between the points, where the
tables bend most. Each table holds, at
every point, the slowest side-input state that sensitises the arc. Side states are first ranked at
the four corners and the centre of the grid, and only those slowest at one of these points are
swept. An input edge of a non-unate arc can move the output either way, so side states are ranked
among those that give the same output edge, and the table of each output edge holds the slowest of
them over both input edges.

A state is swept only where it is needed: the states kept are those that together come within 1 %
(or 0.4 ps) of the slowest at every ranking point, a fifth of the 5 % or 2 ps that signoff's arcs
check allows, taken greedily by the most points covered, then the greater delay, then the order of
the states, so a state that is slowest at one point by less than that over a state already kept is
not swept. The ranking runs end once the output has passed its delay threshold, because the
ranking reads only the delay. Four side states share one ranking deck, set in turn with ``alter``
on their sources. The pin capacitance is the greatest at the centre over the swept states of each
input edge, and an input edge of a non-unate arc that has no swept state is run at the centre in
its state slowest there. Over all side states, the swept ones gave the same capacitance within
2.4 % for P0 and P2 of wa_cmp42_1 at both corners (ranking runs of 2026-12-24).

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
run 6 ns past the input ramp instead of 2 ns, and so is an arc whose side state holds an NFS input
high: on the extracted wa_cmp42_1 at the slow corner, P0 to S with P3 and CIN high left S still
rising 8.5 mV in the last 0.5 ns of the shorter run, behind restorers whose inputs stand at
0.53 V (2026-12-24). A rising NFS output is accepted when it ends at or
above the catalogue's ``nfs_output`` level (0.70 V typical, 0.58 V slow) and falls by no more than
0.5 % of VDD over the last 0.5 ns. It may still be rising there. A falling NFS output must end
within 10 % of VDD of ground and settle as a full-swing output does. The floor must lie above the
delay and slew thresholds, so that both crossings exist, and the characteriser stops otherwise.
The energy window of a rising NFS output ends when it has made 99 % of its swing to the floor,
because its final value keeps creeping and would tie the window to the length of the run.

NFS-accepting inputs in use
---------------------------

An NFS-accepting input is charged in use through one NMOS pass device and then pulled to VDD by
the cell's keeper. Its delay and transition tables keep the ideal drive to ``vdd - 0.55``, because
that is the drive signoff repeats. Its internal energy tables and its pin capacitance are taken
instead with the pin fed through one 0.74 um sg13_lv_nmos, whose gate has a supply of its own, from
a full-swing ramp of the same duration, and with every other NFS input held at VDD. A zero-volt
source between the pass device and the pin measures the charge that enters the pin. The energy
window then also waits until the pin has made 99 % of its swing, so that the keeper's work is
counted. Leakage in a state with the input high is taken with the input at VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition at an NFS-accepting input
   * - internal energy
     - as above, from the cell's own supply, with the pin fed through the pass device
   * - rise and fall capacitance
     - charge that entered the pin through the probe over the swing the pin made, at the centre of
       the grid, so a rise counts only what the driver gives before the keeper takes over and a
       fall counts the keeper's current that the driver sinks
   * - capacitance
     - the mean of the two

For wa_rbuf_2 this gives 1.196 fF on a rise and 10.035 fF on a fall at the typical corner (1.224
and 7.548 fF slow), and every entry of its energy tables is positive (9.6 to 56.4 fJ typical, 7.5
to 30.7 fJ slow). signoff's arcs check drives A only from an ideal source at ``vdd - 0.55``, which the
keeper fights, so it disagrees on A's capacitance, the leakage in state A and the energy of A to X.
Those items are listed in ``signoff/pending`` with reasons that start with ``tool:``, and the bench
``rbuf2_inuse`` stands in for them.

The bench feeds A through the same pass device on the extracted cell at both corners, at the
centre of the Liberty grid (slew 329.4 ps, load 129.6 fF). It lets A fall from VDD, which the operating
point gives behind the keeper, and rise again 10 ns later. It prints A's capacitance, the leakage
20 ns into the run with A held at VDD by the keeper, and the rise plus fall internal energy over
10 ns windows. ``python3 -m waprex.inuse``, run as the bench's post script, reads the committed
Liberty of the corner and prints each figure's ratio to it and its factor, the larger of the ratio
and its inverse. Each factor has a row of at most 1.35, the factor that signoff's arcs check
allows. ``signoff sim`` of 2026-12-24 on the views of the current characterisation gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Typical
     - Slow
   * - rbuf2_inuse_capacitance
     - 1.0005
     - 1.0003
   * - rbuf2_inuse_leakage
     - 1.2669
     - 1.0128
   * - rbuf2_inuse_energy
     - 1.0002
     - 1.0004

The leakage on the bench is higher than the Liberty's at the typical corner because the keeper
also supplies the leakage of the pass device's diffusion on A, about 24 pW, which is of the same
order as the cell's own 91 pW. The same ratio is the figure of ``rbuf2_static``.

wa_cmp42_1's P1, P3 and CIN have the same keepers, and signoff's ideal drive disagrees with their
capacitance and with the leakage in states that hold any of them high. The bench ``cmp42_inuse``
stands in for those items. It feeds each of the three pins through its own 0.74 um pass device on
the extracted cell at both corners and takes one arc from each pin at the centre of the grid of C and
COUT (slew 329.4 ps, load 7 fF): P1 to COUT, P3 to C and CIN to C, all positive unate. Every side
state that lets the arc through is run (eight for each), the pin falls from VDD and rises again
10 ns later, and each edge keeps its largest energy and each capacitance its largest value over the
side states, as the Liberty keeps the slowest state's table. The leakage is taken at the operating
point of every one of the 28 states with P1, P3 or CIN high, each high pin held at VDD by its keeper
behind its pass device, so the states that signoff picks are among them. A state in which a high
pin stays 10 mV under VDD is given an impossible leakage, because the figure would then be the
restorer's crowbar current. The post script takes the pins' figures by their prefixes
(``python3 -m waprex.inuse wa_cmp42_1 P1:COUT P3:C CIN:C``) and the leakage states by their bits in
the order P0, P1, P2, P3, CIN, and the worst state's factor is the leakage row's figure.
``signoff sim`` of 2026-12-24 on the views that this characterisation wrote gave these factors, each
held to 1.35:

.. list-table::
   :header-rows: 1

   * - Row
     - Typical
     - Slow
   * - cmp42_inuse_capacitance_p1
     - 1.0005
     - 1.0007
   * - cmp42_inuse_capacitance_p3
     - 1.1611
     - 1.1747
   * - cmp42_inuse_capacitance_cin
     - 1.0568
     - 1.0447
   * - cmp42_inuse_leakage
     - 1.1528
     - 1.0048
   * - cmp42_inuse_energy_p1
     - 1.0067
     - 1.0236
   * - cmp42_inuse_energy_p3
     - 1.0627
     - 1.0666
   * - cmp42_inuse_energy_cin
     - 1.0055
     - 1.0067

P3's capacitance on the bench is larger than the Liberty's because its fall capacitance depends on
the side state (7.18 fF with CIN low and 5.93 fF with CIN high at the typical corner), and the
characteriser takes it in the first side state of each arc only.
The two runs took 47 core-seconds each.

Hand check of a pin capacitance
-------------------------------

The input of wa_ckbuf_4 drives two NMOS fingers of 0.37 um and two PMOS fingers of 0.70 um, all
0.13 um long. The kit's PSP parameters give an oxide thickness of 2.2404 nm (NMOS) and 1.9704 nm
(PMOS) with a relative permittivity of 3.9, that is 15.41 and 17.52 fF/um2. The gate areas are
0.0962 and 0.182 um2, so the gate capacitance is 1.48 + 3.19 = 4.67 fF. The characterised value
at the typical corner is 3.91 fF, 16 % lower, which is expected because the channel is not inverted
over the whole swing. ``tests/test_views.py`` repeats this sum against the committed Liberty with a
bound of 30 %.

A of wa_rbuf_2 drives the gates of MN1 (0.74 by 0.13 um) and MP1 (0.30 by 0.13 um) and the drain of
the keeper. With the oxide figures above the gates give 1.48 + 0.68 = 2.17 fF. The keeper's drain
on A has 0.104 um2 and 1.39 um of edge in the extracted netlist, and the kit's PMOS junction
figures at zero bias (0.863 fF/um2 and 0.0319 fF/um) give 0.13 fF. Together that is 2.30 fF, and
the extracted netlist of the drawing with pins on the track grid (2026-12-23) adds 0.89 fF of wiring
on A, so the hand figure is 3.19 fF. With the capacitance taken at a slew of 174 ps the bench
``rbuf2_inuse`` and the Liberty gave 4.52 fF at the typical corner, 29 % above the hand figure and
only with the wiring counted. The gates and drain alone were 49 % below it. The rest is the keeper:
it gave about 2.3 fC of a rise, where the driver supplied 1.48 fC, and took about 5.5 fC from the
driver on a fall, so the mean of 1.24 and 7.80 fF lay above the node's own capacitance. At the
centre of the present grid (329.4 ps) the keeper fights the slower edge for longer and the Liberty
gives 5.62 fF, 43 % above the hand figure. ``tests/test_views.py`` repeats this sum against the
committed Liberty with a bound of 30 %, which it now misses, and the miss is listed in
``signoff/pending`` because the hand model leaves out the keeper's current.

Figures beside the kit
----------------------

The values below were read from the committed Liberty, as characterised in 5d03f83 (2026-12-24) on
the cells drawn with pins on the track grid, and from the kit's Liberty, at the centre point of the
kit reference cell's table (input slew 329.4 ps). Energy is rise plus fall internal energy.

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
     - 5.62 fF (2.62)
     - 31.2 fJ (20.2)
   * - typical
     - wa_ckbuf_4 (sg13g2_buf_4)
     - 259.2 fF
     - 360 / 315 ps (385 / 325)
     - 269 / 205 ps (274 / 210)
     - 3.90 fF (3.70)
     - 32.9 fJ (37.9)
   * - typical
     - wa_clbuf_8 (sg13g2_buf_8)
     - 518.4 fF
     - 377 / 357 ps (349 / 328)
     - 271 / 210 ps (273 / 211)
     - 4.80 fF (8.57)
     - 62.6 fJ (77.2)
   * - slow
     - wa_rbuf_2 (sg13g2_buf_2)
     - 129.6 fF
     - 1995 / 468 ps (508 / 477)
     - 652 / 283 ps (419 / 339)
     - 4.39 fF (2.45)
     - 22.0 fJ (16.0)
   * - slow
     - wa_ckbuf_4 (sg13g2_buf_4)
     - 259.2 fF
     - 522 / 467 ps (559 / 486)
     - 417 / 337 ps (422 / 342)
     - 3.77 fF (3.46)
     - 25.8 fJ (30.1)
   * - slow
     - wa_clbuf_8 (sg13g2_buf_8)
     - 518.4 fF
     - 540 / 517 ps (512 / 490)
     - 419 / 345 ps (420 / 344)
     - 4.62 fF (8.00)
     - 49.4 fJ (60.9)

wa_rbuf_2's rise is slow against sg13g2_buf_2 because its input reaches only ``vdd - 0.55`` and its
input inverter, with a weak PMOS to set a low trip point, switches late on a slow ramp. Its
energy is about half as much again as sg13g2_buf_2's, taken through a pass device, because its
keeper lifts A to VDD after every rise and fights the driver at every fall.
wa_clbuf_8 takes about 44 % less input capacitance than sg13g2_buf_8, whose first stage has three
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

wa_cmp42_1
----------

``python3 -m waprex.characterise`` characterised the extracted wa_cmp42_1 (71 sites, channel style)
into ``wa_sg13g2_nfs`` on 2026-12-24 on eight cores shared with other work: 4,664 transients in
3,465 core-seconds (461 s wall) at the typical corner and 4,237 in 4,039 core-seconds (546 s wall) at
the slow one, against 6,220 and 5,617 transients before the runs stopped on settling and the grid
lost its midpoints (3,849 and 3,718 core-seconds in the CI run of eb1f379). It has thirteen arcs
from five inputs to three outputs, with every side state that lets an input through ranked and the
slowest of each output edge swept. C and COUT carry ``max_capacitance`` 10 fF, the schematic's
figure, because on the extracted cell their levels miss vdd - 0.50 at 2 ns at the slow corner at
any load (``signoff/pending``, spec:cmp42_level_c). The Verilog model in ``verilog/wa_cmp42_1.v`` is
written from the typical Liberty, with 13 specify paths. In signoff's arcs check of the same day
every delay, slew and energy item of the cell passed at both corners; leakage in states with P1,
P3 or CIN high and the capacitance of those three pins are open as tool rows, as for wa_rbuf_2.
