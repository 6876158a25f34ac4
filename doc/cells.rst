Cell layout
===========

Every cell is drawn by ``python -m waprex.cells NAME`` from its hand-written CDL in ``cells/`` and
its entry in ``cells/catalog.toml``. The generator writes ``build/gds/NAME.gds`` and
``build/lef/NAME.lef``, and prints the width in sites, the area, the transistor count, its own run
time and the width of each kit reference. The committed ``lef/NAME.lef`` files are copies of the
built ones, which signoff's ``rebuilt`` check compares.

Rows and columns
----------------

A cell is one PMOS row over one NMOS row inside the kit's frame of rails, wells and taps, which
``waprex.template`` measures from the kit's own cells. The NMOS row starts at y = 0.48 um, 0.30 um
(pSD.j) above the substrate tap's pSD. The PMOS row ends at y = 3.30 um, because pSD must enclose a
PFET gate by 0.30 um (pSD.i) and the PMOS pSD ends at 3.60 um. Rows hold at most 0.74 um of NMOS and
1.12 um of PMOS, so wider devices are listed in the CDL as repeated fingers.

Columns alternate between diffusion and gate. The gaps come from the rules:

.. list-table::
   :header-rows: 1

   * - Gap
     - Rule sum
     - Value
   * - gate between contacted diffusions
     - Gat.a + 2 Cnt.f + Cnt.a
     - 0.51 um
   * - gate in a stack, shared diffusion without contact
     - Gat.a + Gat.b
     - 0.31 um
   * - diffusion break, beyond a shared contact
     - Act.b + 2 Cnt.c + Cnt.a
     - 0.51 um
   * - cell edge to the first diffusion centre
     - Act.b / 2 + Cnt.a / 2 + Cnt.c
     - 0.255 um

Only the cell width is rounded up to whole 0.48 um sites, and the slack is shared among the gaps. A
cell with four contacted gates in one unbroken row is therefore 0.51 + 8 x 0.255 = 2.55 um, or six
sites.

Placement
---------

The device order comes from the catalogue's ``layout.order`` where a cell gives one, and from the
placer otherwise. The placer stacks an NMOS and a PMOS on one gate net in one gate slot, and it
anneals the pairing, the slot order and the orientation of every device together. Its cost counts 6
for each slot, the column span of each signal net, and 30 for each net that must cross between the
rows. A terminal is aligned where its net has a terminal in the other row at the same column, which
one strap joins. A net crosses when it keeps a terminal that is not aligned in each row and one of
them is a diffusion. The gate of a paired slot reaches both rows and counts in neither, and the gate
of a single device counts in its own row.

The cost also counts the channel density, the most signal nets over any one column, at 6 for each
net, so that one net less over the densest column is worth one slot. The columns are the slot
boundaries and slot centres. A net is over a column where it has a terminal on each side of it, and
a net whose diffusions meet across the rows at a column is counted there as well, because its
Metal1 strap closes the channel to every other net. On seeds 3, 1, 2 and 4 the placer gives
wa_cmp42_1 densities of 5, 6, 6 and 6 at 46, 46, 45 and 44 sites, against 6, 7, 8 and 6 at 44, 44,
45 and 46 sites without the term. It gives wa_rbuf_2 five slots (7 sites) at density 2 on seeds 1
to 3, where it gave four slots (6 sites) at density 3. A placement of wa_cmp42_1 takes about 21 s
with the term, against 16 s without it on the same machine. The search prints the density of each
order beside its breaks.

A crossing weighs as much as five slots, and the placer splits a pair where that saves a crossing.
In the transmission-gate xor2 of ``tests/cases/xor2_tg.cdl``, pairs formed by gate net put B and bn
in one row at one column and in the other row at another, and both crossed on every seed. The
placer now sets the four pass devices side by side as single devices, where B, bn and Y each meet
themselves across the rows, and gives 8 sites without a crossing on seeds 1 to 6. With the pairs
kept it gives 7 or 8 sites with both crossings. In the pass mux2 with a keeper of
``tests/cases/mux2_keeper.cdl``, pairing by gate net gave the select inverter's PMOS to a pass
device, and m and sn crossed on every seed. Partners that share a signal net are now paired first,
and the placer gives 10 sites without a crossing.

Neither case routes with the present router. The search below found no route for xor2_tg at 8 to
10 sites and for mux2_keeper at 10 to 12 sites on seeds 3, 1, 2 and 4, and the orders that pairing
by gate net gave did not route at 8 to 10 and 9 to 11 sites either. A net aligned across the rows
is a Metal1 wall in the channel, and the orders without crossings hold more such columns: five in
xor2_tg against three, and four in mux2_keeper against two.

Each seed runs four anneals of 20000 moves on generators drawn from it, then takes single moves
while they lower the cost, and keeps the least of the four. The crossing weight grows from a tenth
to its whole value over the first half of each anneal, because a better pairing is often reached
only through placements with more crossings. A placement takes 2 to 3 s for the small cases and
about 13 s for wa_cmp42_1 without the density term. With it, wa_cmp42_1's placements on seeds 1 to
6 had 2 to 5 crossings, 5 to 10 breaks and 44 to 48 sites, against 11 to 13 crossings and 48 to 50
sites from the placer before pairing was revised.

A cell that cannot be routed at its least width is drawn one site wider at a time, up to
``WIDER_SITES`` (2) sites over, first in the catalogue's order and then in the placer's orders on
seeds 3, 1, 2 and 4, every seed at one width before the next. The failure message lists every try.
Every limit is a count, and the same CDL and catalogue entry give the same drawing on every run.

Order and width search
----------------------

The search over orders and widths runs when a cell's CDL changes, not in CI.
``python -m waprex.search CELL`` draws the placer's order on each seed at its least width and then
one site wider at a time, in the generator's sequence, and prints one row per try:

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - try
     - number of the try
   * - order
     - the seed whose placement gave the order
   * - breaks
     - diffusion breaks in the order
   * - density
     - most signal nets over any one column
   * - sites
     - width drawn, in 0.48 um sites
   * - routed
     - yes where the router completed the cell
   * - joined
     - for a try that failed, the most signal nets that one routing attempt joined without overlapping another
   * - time
     - run time of the try

The search stops at the first try that routes, or goes through every try with ``--all``. With
``--write`` it records that try in the cell's catalogue entry as ``layout.order``,
``layout.sites`` and ``layout.route`` (see Recorded routing), and CI then draws the cell once from
its committed hints. Each try is drawn from the order as it will be written, with every turned
device marked by ``~``, and the hints give exactly the drawing that routed. The entry is edited in
the text of the catalogue, which keeps its comments and the other entries as they were, and the
edited text is read back and must differ from the old one in those three keys alone.
``--from-hints`` tries the catalogue's own order from its width in place of the placer's orders,
which records the routing of hints that were committed without one. ``--catalog`` and
``--netlists`` name another catalogue and CDL folder.

On wa_rbuf_2 every seed routed at 6, 7 and 8 sites (``--all``), in 6.8 to 7.1 s a try at 6 sites
and 11.4 to 14.9 s wider. The order of seed 3 draws the same LEF as the committed catalogue order:

.. code-block:: toml

   layout = { order = ["MPK", "~MN2B ~MP2B", "MN2A MP2A", "~MN1 ~MP1"], sites = 6 }

Recorded routing
----------------

The routing of a cell is searched as well as its order. The router style tries up to 100 attempts
on each of its layer choices, each attempt a choice of pin shapes and a net order, and the channel
style builds up to 60 plans for its pin columns and searches the tracks of each. ``layout.route``
holds what the winning attempt chose, so that a drawing from the hints repeats it in one attempt:

.. list-table::
   :header-rows: 1

   * - Style
     - Field
     - Content
   * - router
     - ``layers``
     - the layer choice that routed: ``"Metal1"``, ``"Metal2 on NET"`` (a jumper on one crossing
       net) or ``"Metal1 and Metal2"``
   * - router
     - ``pins``
     - each pin's choice of pin shape, by its rank among those offered (at most 6)
   * - router
     - ``nets``
     - every net, supplies included, in the order in which the attempt routed them
   * - channel
     - ``pins``
     - each pin's column, ``d`` and a diffusion column's index or ``g`` and a gate slot's, from 0 at
       the left
   * - channel
     - ``free``
     - the free columns that the pin search added beside the crossings' own, ``L`` or ``R`` of a
       gate slot or ``B`` of a break
   * - channel
     - ``tracks``
     - for each net on Metal2, the track of each of its segments from left to right, 0 the lowest
   * - channel
     - ``pairs``
     - each pin's lower landing height in um

A cell whose hints hold a route is drawn from its ``layout.order`` at its ``layout.sites`` alone, in
the router style with that layer choice, pick and net order once, and in the channel style with
every track and pair given to the track search, which checks them in one pass. No other width,
order, seed, pick or pass is tried, and a route that does not route fails the drawing with the
generator's message. A route of the wrong form (a missing or unknown field, a value of the wrong
type, a pin or net that the cell does not have, a column or gap that the placement does not have)
fails the drawing in the same way, and a route without ``layout.order`` is refused. A cell without
a route is searched as before, which is how a new cell gets one. ``python3 -m waprex.cells
--from-hints`` refuses an entry without ``layout.route``, so CI never searches. ``--style`` leaves
out a route of the other style.

The routes of every generator case and of wa_rbuf_2, wa_ckbuf_4, wa_clbuf_8 and wa_cmp42_1 were
recorded on 2026-12-24 by ``python3 -m waprex.search NAME --from-hints --write`` from their
committed orders. wa_rbuf_2, wa_ckbuf_4 and wa_clbuf_8 had no ``layout.sites``, and the search wrote
their least widths (6, 8 and 12 sites), at which they were drawn before. Drawn again with
``python3 -m waprex.cells``, those three wrote GDS files with the same MD5 sums as before, and
wa_cmp42_1 and gc_fa_1 the same polygons on every layer and the same LEF, with the Metal2 polygons
in another order in the file. The channel style now draws its segments in their own order and not
in the order that the track search decided them, so a drawing from a route and the search's write
the same file. The other six cases drew the same GDS and LEF as before.

The draw times from hints below were printed by ``python3 -m waprex.cases --out build/cases
--jobs 3`` and ``python3 -m waprex.cases --channel --jobs 3`` (now ``--style channel``), the commands of ``make cases
cases-channel`` with three cases at a time, on 2026-12-24 on this machine while other work shared
it, before and after the routes were recorded:

.. list-table::
   :header-rows: 1

   * - Case
     - Before
     - After
     - Channel style, before
     - Channel style, after
   * - gc_inv_4
     - 0.9 s
     - 0.9 s
     - 0.7 s
     - 0.5 s
   * - gc_nand2_1
     - 19.4 s
     - 1.4 s
     - 0.7 s
     - 0.6 s
   * - gc_nor2_1
     - 0.5 s
     - 0.7 s
     - 0.7 s
     - 0.5 s
   * - gc_a21oi_1
     - 419.7 s
     - 4.0 s
     - 0.8 s
     - 0.7 s
   * - gc_xor2_1
     - 782.3 s
     - 17.4 s
     - 0.9 s
     - 0.8 s
   * - gc_mux2_1
     - 392.6 s
     - 12.6 s
     - 2.2 s
     - 1.4 s
   * - gc_fa_1
     - 31.7 s
     - 1.0 s
     - 31.5 s
     - 1.1 s

In the channel column only gc_fa_1 is drawn from a route, because the other cases' routes are of the
router style and ``--style channel`` leaves them out. The whole stage, both commands and then
``signoff run signoff/generator_cases.toml --only drc,lvs,abutment,lef,original`` and the same for
``signoff/generator_cases_channel.toml``, each timed by ``/usr/bin/time``, took 1,780 core-seconds
(857 s wall) before and 200 core-seconds (64 s wall) after, of which the two signoff runs took 109
and 150 core-seconds. Both signoff runs ended in SIGNOFF PARTIAL with drc, lvs, abutment, lef and
original passing on all seven cases, before and after.

Routing
-------

Metal1 runs in both directions on a grid of the column centres, their midpoints and a 0.04 um
step, with a 0.04 um step in y. Every move is checked against every shape of another net within the
spacing rule, 0.18 um (M1.b), or 0.22 um (M1.e) beside the rails. A wire turns only after a
straight run of one wire width, because a shorter jog is narrower than M1.a, and it meets a contact
strap only on the strap's centre line for the same reason. Gates of neighbouring slots on one net
share a GatPoly bar at their contact, which the router places where its wire reaches the gate.

Where Metal1 cannot complete the cell, the generator joins the two straps of one net that crosses
between the rows by a vertical Metal2 wire with a Via1 at each end, and routes again. The Metal2 is
an obstruction in the LEF. Of the first three cells only wa_rbuf_2 needs it, on X, because A's
keeper diffusion and A's gate sit at the two ends of the only unbroken device order.

A cell whose catalogue entry sets ``layout.metal2`` is routed on Metal1 and Metal2 together from
the start. The search then moves on either layer and changes layer through a Via1 with a 0.21 by
0.29 um Metal1 pad and a 0.29 by 0.20 um Metal2 pad, and a Metal2 step costs 1.5 times a Metal1
step and a via 1 um, so Metal1 is used where it serves. Metal2 keeps M2.b to other nets, half of
M2.b from the cell sides and from the top and bottom edges, where the mirrored row above or below
has its own, and stays out of the window of every landing a pin relies on. Metal2
islands under the area rule (M2.d) are lengthened along their long side. When a net fails, the pins
whose shapes lie over its stretch are moved to their next choice first, nearest first, before the
remaining combinations are tried.

On two layers the nets are negotiated. Every net is first routed in order, and a net that finds no
free path is routed over the wires of the others, which stay where they are. Then each net that
overlaps another is torn up and routed again, pass after pass. An overlap costs 0.5 a grid step,
times a pressure that rises by 1.4 each pass and times one more than the number of passes in which
the other net overlapped, and the grid nodes under every overlapping shape gather a history cost of
0.3 a pass. The attempt ends when no two nets overlap. It fails after 40 passes, or after three
passes that leave the same nets and shapes overlapping, since such an overlap sits at a pin or a
contact that no route can move, and the next choice of pin shapes is then tried. A path never
crosses a fixed shape (rails, straps, pins and their contacts, windows).

The mode was first tried on wa_rbuf_2, the smallest cell that needs Metal2, and
``tests/test_metal2.py`` draws it so and checks its pin landings on every run.

Channel style
-------------

A cell whose catalogue entry sets ``layout.style = "channel"`` is drawn by
``waprex/cells/channel.py`` instead of the router. It gives up width for a routing that is decided,
not searched: every gap between a diffusion column and a gate is at least 0.39 um, a Via1 landing
(0.21 um) beside a landing in the next column at M1.b, so no two columns meet on Metal1. Each
column carries the Metal1 of its own terminals only, as one vertical wire: a strap, or a gate
contact and its pad, run up or down to the Metal2 tracks that its net uses there. Each signal net
that has more than one column runs on horizontal Metal2 between them, one segment between each two
neighbouring columns of the net, and a segment may take another track than the one before it, the
net's wire on their shared column joining the two. Seven tracks at a 0.41 um pitch (M2.a plus M2.b)
lie between the rails, the lowest with its Metal1 landing M1.e from the VSS rail, so four of them
pass under the landing windows of a pin that holds the two highest grid points (2.52 and 2.94 um).

What is left is a channel routing in the sense of the left-edge algorithm, and a search chooses a
track for every segment and the pair of landings of every pin. Two segments share a track only
where they keep M2.b; on a column, the wires of two nets keep M1.b (a diffusion column with one net
in the NMOS row and another in the PMOS row thus puts the first net's tracks below the second's);
and no Metal2 enters a pin's landing windows. The choice with fewest values left goes first, and
the search either finds all or fails after 200,000 steps; an undecided search fails the drawing.
A cell whose hints hold a route is given every choice, and the search checks them in one pass.

Two nets that swap rows between two columns (one under the other at the first, over it at the
second) can't be served by single tracks, so the placement gets a free column between such pairs,
0.39 um from both neighbours, where a net may change track. A pin is put on one of its net's
columns, moved right onto a site boundary with 0.455 um on each side (the window's half width plus
a Via1's Metal2 end cap), the columns with fewest other nets passing first. The pins are placed
one at a time, those with fewest columns first; a pin whose columns leave no tracks is tried again
with a free column on either side, and at most 60 plans are built. Gates in a slot of an NMOS and a
PMOS of different lengths (a keeper) keep each its own length over its row, meeting halfway across
the channel, and a gate contact's poly keeps Gat.b from the narrower part.

The style was proven on wa_rbuf_2 (11 sites against the router's 6), then on every generator case
(``make cases-channel``) and on wa_cmp42_1. ``tests/test_channel.py`` covers the gaps, the tracks,
the free columns, the area growth of short wires, the search's refusals and its step limit.

Cluster style
-------------

``layout.style = "cluster"`` draws a cell with ``waprex/cells/cluster.py`` as clusters of
neighbouring slots. Inside a cluster the gaps are the rules' least, as in the router style, and the
in-cell router joins each net's terminals there on Metal1. A net that reaches several clusters, or
is a pin, has one port column in each piece of it, and the channel style's track search joins the
ports on Metal2. A diffusion column where two clusters meet keeps 0.39 um on both sides and belongs
to both, so a net on it is one piece over both clusters and needs no Metal2 between them. A port on
a gate keeps 0.39 um on both sides as well, because its contact must find a place beside the
diffusion contacts before the router runs.

A column that holds one signal net in both rows (an inverter's output, say) is a wall: its strap
crosses the channel, so no other net passes it on Metal1, and a cluster is always cut there. Between
the walls the slots are cut into clusters of at most six slots where the cuts leave the fewest nets
that pass a cut column without reaching it, each cluster counting as one such net. The router joins
the pieces, the narrowest first, around the ports' fixed Metal1; a piece that finds no path is
routed first in the next of four orders, and after the fourth its cluster is split at the cheapest
column inside the piece. Two nets that swap rows between their ports get a free column between
them, and the pins' columns are chosen as in the channel style, with a free column beside a pin
where the nets under its windows must change track, at most 60 plans for each clustering. A
clustering that finds no tracks is not split, because a split puts more nets on Metal2, and a
drawing that still fails after 16 splits fails. A cell drawn in clusters
records no route yet, so it is drawn from its order each time.

``make cases-cluster`` draws every generator case in this style into ``build/cases-cluster``, and
CI judges them with ``signoff/generator_cases_cluster.toml``. On 2026-12-24 (``python3 -m
waprex.cells NAME --style cluster`` from the catalogue's order, and ``signoff run
signoff/generator_cases_cluster.toml --only drc,lvs`` on gc_xor2_1 and gc_fa_1, both clean) the
widths in sites were:

.. list-table::
   :header-rows: 1

   * - Case
     - Catalogue style
     - Channel style
     - Cluster style
     - Kit
   * - gc_inv_4
     - 6 (router)
     - 10
     - 9
     - 6
   * - gc_nand2_1
     - 4 (router)
     - 6
     - 6
     - 4
   * - gc_nor2_1
     - 5 (router)
     - 6
     - 6
     - 4
   * - gc_a21oi_1
     - 7 (router)
     - 8
     - 8
     - 5
   * - gc_xor2_1
     - 8 (router)
     - 11
     - 11
     - 8
   * - gc_mux2_1
     - 12 (router)
     - 17
     - 17
     - 10
   * - gc_fa_1
     - 31 (channel)
     - 31
     - 28
     - 27 (Yosys mapping)

Extracted with ``signoff extract``, gc_fa_1 carries 15.69 fF of wiring capacitance in clusters
against 17.23 fF in the channel style, and gc_xor2_1 4.67 fF against 4.62 fF in the channel style,
3.68 fF in the router style and 3.12 fF in sg13g2_xor2_1. The small cases gain nothing: their pins
and ports keep the channel's gaps, so the style is meant for cells of more than a dozen devices.
``tests/test_cluster.py`` covers the walls, the cuts and splits, the pieces, the gaps, the free
columns and the failures.

wa_cmp42_1 is not drawn in clusters yet. Its restorers and input inverters put a wall every one to
four slots (19 walls in the catalogue's 42 slots), so its clusters hold one to four slots and most
nets still run on Metal2 between them. On the placer's seed 3 the style drew it at 68 sites in
1,790 s, after splits, with 37.45 fF of wiring capacitance against 41.73 fF in the committed
channel-style drawing and 22.0 fF in the kit compressor's cells (``signoff extract`` and
``python3 -m waprex.wiring`` on 2026-12-24; LVS matched; DRC was not run, because that trial wrote
no LEF). The saving needs clusters that hold an inverter with the gates it drives, which means
walls at cluster edges by placement, or Metal2 across a wall inside a cluster.

Pins
----

Every block of ours is routed with a track file at the tech LEF's pitches: Metal2 every 0.48 um in
x and Metal1 every 0.42 um in y from the die origin, with the core origin on that grid
(``doc/rowtest.rst``). Every Metal2 track then lies on a site boundary, and every Metal1 track sits
at the same height in each row, mirrored or not, because the 3.78 um row is nine pitches. A landing
is therefore a fixed point of the cell: x on a site boundary strictly inside it and y = 0.84, 1.26,
1.68, 2.10, 2.52 or 2.94 um, the tracks whose 0.29 um landing keeps M1.e from the rails.

A signal pin is a Metal1 shape that holds whole Via1 landings (0.21 by 0.29 um with the Via1
enclosures) at two grid points or more. The block router's Metal2 at a landing must meet the area
rule (M2.d, 0.144 um2), which at 0.20 um width is a patch 0.72 um long on the track, so in-cell Metal2
keeps M2.b from it: a window of 0.62 by 1.14 um centred on each landing that a pin relies on. Two
pins never rely on landings 0.42 um apart on one track, because their patches would come closer
than M2.b however the router shifts them along the track. Landings 0.84 um apart are served.

The generator draws each pin as two neighbouring landings joined in one bar (0.69 by 0.29 um side by
side or 0.21 by 0.71 um one above the other), or as two separate pads within 1.5 um of each other
that the router joins to the net like any other terminal. Pin shapes are ranked by their distance
from the net's gates and straps, by the channel crossings they would cover, and by whether they
already touch a strap or can hold a gate contact. The pins with the fewest shapes choose first, and
a shape whose landings come 0.42 um from another pin's on one track is not offered. After drawing,
``waprex.pins`` counts the landings of every pin against the drawn Metal2 and searches for a choice
of two landings per pin that keeps the pins apart, and a drawing that has none is refused like a
net that does not route.

``tests/test_pins.py`` runs the same check on every committed LEF, with a pin 5 nm short of a
landing and Metal2 5 nm inside a window among its cases.

Catalogue keys
--------------

The generator reads these keys of a cell's entry in ``cells/catalog.toml``:

.. list-table::
   :header-rows: 1

   * - Key
     - Use
   * - ``pins``
     - One table per signal pin. Every pin must be a CDL port and is given a pin shape, and the LEF
       lists the CDL's ports in their own order, where a port that is neither a pin nor a supply
       is an error.
   * - ``pins.NAME.direction``
     - ``input`` or ``output``, the LEF pin's DIRECTION. An input that drives a gate also carries
       its gate area (ANTENNAGATEAREA).
   * - ``kit_peers``
     - Kit cells whose width in sites, read from the kit's LEF, ``python -m waprex.cells`` prints
       beside the drawn cell's. The characteriser takes its slew and load grid from the first.
   * - ``layout.order``
     - Gate slots from left to right, each at most one NMOS and one PMOS on one gate net, named by
       instance (``"MN1A MP1A"``). A name marked ``~`` turns its device with the source on the
       left. Where any name is marked, every device stays as written and a diffusion break is
       placed where neighbours clash, and otherwise the devices are turned for the fewest breaks.
   * - ``layout.sites``
     - Width in sites at which the cell is drawn first, a whole number. A value under the least
       width of an order is raised to it.
   * - ``layout.metal2``
     - ``true`` routes the cell on Metal1 and Metal2 together from the start.
   * - ``layout.style``
     - ``"router"`` (the default), ``"channel"`` (see Channel style) or ``"cluster"`` (see Cluster
       style). A channel or cluster cell is drawn at the width that its order needs, and
       ``layout.sites`` then only widens it.
   * - ``layout.route``
     - The routing that the search found on ``layout.order`` at ``layout.sites``, an inline table
       whose fields depend on the style (see Recorded routing). A cell with a route is routed once
       as recorded.

The catalogue reader also requires ``footprint``, ``library``, ``function`` and each pin's
``swing``, and checks an output's ``max_capacitance`` where one is given. The generator does not
use them, and the characteriser and the Liberty and Verilog writers do. ``rowtest_driver`` is read by
the rowtest generator alone (``doc/rowtest.rst``).

Drawn cells
-----------

Each library cell has a stretch row in ``signoff/wa_sg13g2.toml`` on its area, written as a whole
number of 0.48 by 3.78 um sites, and a cell over its aim is listed under ``aim:area:CELL`` in
``signoff/pending``. signoff judges such a row at the bounding box of the whole GDS, which takes in
the NWell beyond the cell's sides, so ``make cells`` runs ``python3 -m waprex.aims``, which compares
the LEF size with each row and fails where a miss is not listed or a met aim still is.

The widths below were printed by ``make cells`` on this machine, and the kit widths are read from
the kit's LEF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area
     - Transistors
     - Kit reference
     - Width limit
   * - wa_rbuf_2
     - 6
     - 10.89 um2
     - 7
     - sg13g2_buf_2, 5 sites
     - 6 sites
   * - wa_ckbuf_4
     - 8
     - 14.52 um2
     - 12
     - sg13g2_buf_4, 8 sites
     - 8 sites
   * - wa_clbuf_8
     - 12
     - 21.77 um2
     - 20
     - sg13g2_buf_8, 13 sites
     - 13 sites

The first stage of wa_ckbuf_4 and wa_clbuf_8 is two fingers either side of the inner node ``ab``,
so that the whole cell is one unbroken row with VDD and VSS at both ends. In wa_clbuf_8 those
fingers are 0.55 um (NMOS) and 0.84 um (PMOS), a choice made under the earlier pin rule, when
full-height fingers left ``ab`` no way out of its rows past a 0.99 um pin bar for A. The first stage of wa_ckbuf_4 has 0.37 um NMOS and
0.70 um PMOS fingers, which set its rise and fall delays equal within 5 % when an ideal 80 ps edge
drives four sg13g2_dfrbpq_1 clock pins at the typical corner (bench ``ckbuf4_skew``). Driven from a
kit buffer, or at the Liberty's centre point (360 and 315 ps), they differ by more.

wa_rbuf_2's keeper (W = 0.15 um) holds A at VDD once the input inverter has tripped on an NFS
high. It is bounded from both sides by two benches on the extracted cell: ``rbuf2_static`` needs it
(the supply current 1 us after A rises through one pass device is at most twice the leakage), and
``rbuf2_pulldown`` needs it weak enough that two series 0.74 um pass devices pull A low and X
falls within 1 ns, a tenth of the 10 ns cycle that the plan's energy sums use. The fault
``keeper_cut`` ties the keeper's gate to VDD and must fail ``rbuf2_static``. A keeper whose drain
leaves A (the fault ``keeper_open`` puts it on its own gate node) does not move that ratio, which
stayed at 0.949, because the leakage that it divides by is the same faulty cell's. The bench
therefore also prints how far A stays under VDD 1 us after it rises (``gap``), held to 0.05 V by
the row ``rbuf2_static_level`` as ``cmp42_static_level`` holds the compressor's inputs. On the
extracted cell it is under 0.2 uV at both corners, and with ``keeper_open`` it is 0.234 V (typical)
and 0.179 V (slow) (``signoff sim`` of 2026-12-24 on a patched copy).


wa_cmp42_1
----------

The compressor follows the CDL in ``cells/wa_cmp42_1.cdl``. P1, P3 and CIN each enter a restorer
(a skewed inverter with a 0.15 by 0.46 um keeper, then a second inverter for the restored copy),
P0 and P2 have their own inverters, and three transmission-gate XORs and the sum stage give S. C
and COUT each leave through one pair of 0.74 um NMOS pass devices fed from restored copies.

Signoff drives P1, P3 and CIN at vdd - 0.55 from an ideal source, against which the keepers can do
nothing. At the slow corner a restorer input of 0.53 V lets the inverter sink only a few microamps,
so the XOR and sum pass devices take the restored copies on their gates and pass the full-swing
signals (P0, its inverse, p2r, p2b, x2, cinr and their inverses) through their channels. With the
restorer PMOS at 0.15 um, the NMOS of the second inverters at 0.30 um and 10 fF on C and COUT, the
slowest single-input step leaves C 4.5 mV and COUT 17.6 mV above vdd - 0.50 after 2 ns at the slow
corner, and C misses by 0.3 mV at 11 fF (``signoff sim ... cmp42_level --schematic``, schematic
netlist). The same schematic gives 0 wrong cases in cmp42_sum and static ratios of 1.14 (typical)
and 1.005 (slow) in cmp42_static at both corners. With the three keepers removed the ratio reads
5.75 at the typical corner but only 1.40 at the slow one, where the leakage at 125 C is high, so the
bench also reports how far an input that rose stays under VDD at the read. That is 0.7 uV (typical)
and 0.3 uV (slow) with the keepers and 0.214 V and 0.155 V without them, against 50 mV in the row
cmp42_static_level (``signoff sim ... cmp42_static --schematic``, the netlist without keepers in a
scratch copy). Driven from the other side, P0 now reaches the sources of the first XOR, so its pin
capacitance depends on the state of P1.

The cell is drawn in the channel style (see Channel style) from seed 7's order, committed in the
catalogue: 71 sites, 128.82 um2, 49 transistors, against the row of 51 sites (92.53 um2) and the
94 um2 of the same function in kit cells, so ``aim:area:wa_cmp42_1`` is listed. What holds the
width is the style's rule that every gap holds two Via1 landings (0.39 um), where the router's
least gaps are 0.255 to 0.285 um: 30 gate slots with 12 breaks, two free columns for the nets that
swap rows (cinb and cinr at the sum stage, x2 and x2b at the third XOR), and the eight pins moved onto site
boundaries with 0.455 um either side. The density (5 nets over the busiest column) was never the
limit, since seven tracks serve it; the pins' landing windows, each closing three of the seven
tracks for about 0.9 um, are what failed the other seeds. ``python3 -m waprex.search wa_cmp42_1
--seeds 7`` drew it in 39 s, and ``make cells`` draws it from the hints in about 30 s. Its first
drawing at 71 sites passed signoff's drc, abutment, lef and original in a scratch copy and failed
lvs, because a keeper (0.46 um) shares a slot with a 0.13 um NMOS and the gate was drawn at the
NMOS's length; each device now keeps its own length over its row.

Signoff on the extracted cell (``signoff run signoff/wa_sg13g2.toml``, 2026-12-24): drc, lvs,
pex, abutment, lef, original, logic and liberty pass, and rowtest routes with six of them (see
``doc/rowtest.rst``). cmp42_sum finds 0 wrong sums of the 32 cases at both corners; cmp42_static
reads 1.152 (typical) and 1.005 (slow) and cmp42_static_level 0.67 uV and 0.25 uV. cmp42_level,
with 10 fF on C and COUT, leaves C 10.6 mV and COUT 24.8 mV over vdd - 0.50 at 2 ns at the typical
corner, and misses at the slow one by 0.601 V (C) and 0.141 V (COUT): with P0 high, P3 rising to
0.53 V leaves p3b at 0.241 V 2.5 ns later on the extracted cell against 0.041 V on the schematic,
so x2, x3 and x3b switch late and C stands at -0.021 V at the read and 0.660 V by 6 ns. A restorer
PMOS of 0.26 or 0.35 um length instead of 0.13 left p3b at 0.207 and 0.189 V (scratch decks), so
its strength is not what holds it. nfs_chain, into 20 um of Metal2, leaves the first COUT 0.438 and
0.012 V, the first C 0.482 and 0.123 V and the second C 0.500 and 0.470 V over the floor (typical
and slow), and wa_rbuf_2 restores both edges within 2 ns; the chained stretch rows, timed from the
first stage's edge, read 0.500 and -0.391 V (second C) and 0.002 and -0.539 V (COUT fed on P0 by
the first S).

Before the channel style the cell was not drawn. For the present netlist the placer gives 41 to 43 slots with 13 to 15
breaks, 48 to 50 sites (87 to 91 um2, under the 94 um2 limit), on seeds 1 to 6. Turning the XOR
wiring round cost diffusion sharing, since the netlist before it placed in 43 or 44 sites with 8 or
9 breaks. Before it could tear up nets, the two-layer router joined at most 17 of the 24 signal
nets, in runs of 120 to 150 attempts on each seed. Each net that joins the two rows in one column
(10 to 13 of them) walls the channel on Metal1, and each of the eight pin bars closes a column of
about 1.4 um to Metal2, so the two kinds of wall leave little room.

The two-layer router then tore up and re-routed, and it did not finish the cell either. A net that
fails is routed again over the wires of other nets, which are torn up and routed after it, with a
cost that grows each time a net is torn up and a history cost on the nodes where it happened. Pin
bars are also ranked by the nets that have to pass their Metal2 keep-out on Metal1, kept off gate
groups that they would leave without a legal contact, and drawn towards keep-outs that are already
placed. In runs of 8 to 40 attempts with 30 to 40 tear-ups each, on seeds 1 to 6 at the placed width
and two sites wider (seed 3 finds no bar for P2), the best attempt joined 18 of the 24 nets (seed 4,
two sites wider), one more than before. The same router with the Metal2 keep-out switched off, which
no drawing may use, reached 21 or 22 nets on seeds 1, 4, 5 and 6. Metal2 tracks at the tech LEF's
0.48 um pitch, which the design allows when both blocks use the same track file, give 0.69 um bars
and 1.1 um keep-outs, and the best attempt still joined 17. Scripts outside the repository set the
counts, the width and the diagnostics for these runs, and CI does not repeat them. The drawn
cells route without tearing up and come out as before, and wa_rbuf_2 on two layers (7 sites) passed
signoff drc, lvs and lef again in a scratch copy.

The keep-outs cost the most nets. A bar may not sit over a column where another net crosses the
channel on Metal1 and a third must pass, and on seeds 1 to 6 the 9 to 13 such columns leave 11.9 to
14.7 um of the 23 to 24 um width for the eight bars. On seed 1 the keep-outs of P0, COUT and C each
have five or six other nets that cross them or join a gate or strap inside them, while the channel
leaves two Metal1 wires past the bar. Letting a bar sit 5 um from its net instead of 2.5 um gave 18
nets again (seeds 1, 4 and 6). With the four NMOS-only carry devices kept out of the gate pairs the
placer gives 44 to 48 sites on seeds 1 to 8, with 9 to 13 breaks, but 14 such columns on seed 8, and
no attempt got as far as the nets: seeds 3, 7 and 8 found no bar for S, and on seed 1 the bars of C
were all taken by other pins. Even without keep-outs two or three nets stay open, so the search is a
limit too. A drawing that passes the landing rule in 94 um2 needs quieter places for the pins, such
as single-row stretches over the NMOS-only pass devices and the PMOS-only keepers, or a leaner
netlist with fewer nets in the middle of the cell, and a router that can give up a pin bar's place
as it tears up nets.

On the track-grid pins the tear-up router, given one attempt and 200 tear-ups, joined 18 of the 24
nets on seed 3 at 46 sites in 564 s and 13 on seed 1 at 52 sites, where sb found no path past the
pin shapes. Costing each layer's wrong direction three times over, or routing the longest nets
first, joined 4 to 17 in runs of 17 to 22 minutes. The router now negotiates instead (see Routing).
On seeds 1, 2 and 3 at the least width and seed 3 three sites wider, 10 to 16 nets still
overlapped after 19 to 30 passes, and the count no longer fell. Giving the slack of 6 to 34 more
sites to the diffusion breaks, which opens lanes of 0.4 to 2.8 um across the rows there, left 18 to
22 nets overlapping after the first passes on seed 3 (13 on seed 2), and the first pass at 20 and
at 34 more sites gave the same overlaps shape for shape. With the pins taken out of the catalogue
entry, which no drawing may do, 18 to 21 nets overlapped in the first four passes at 45, 46 and 58
sites. The overlaps therefore lie inside the unbroken diffusion runs, where every gate needs a
contact in the channel and most nets cross it, and not between the runs or at the pins alone. With
the final code and up to 100 attempts, seeds 3 and 2 finished no attempt clean in about 50 minutes.
These runs used scripts outside the repository to set the limits and print each pass, and CI does
not repeat them.


wa_boothenc_1
-------------

``cells/wa_boothenc_1.cdl`` follows Section II of "A Low-Power 16x16-b Parallel Multiplier Utilizing
Pass-Transistor Logic": a transmission-gate XOR of Y2IM1 and Y2I with its inverse feeds
transmission-gate AND-NAND stages, of which the cell keeps the NAND halves, for ZERO, PX and MX
(equations (1) to (3)) and for P2X and M2X of Table I, each restored by an output inverter. Inputs
drive gates only, through buffered copies where a value passes a channel. 58 transistors, against
48 for the paper's CMOS encoder and 50 for its pass-transistor one (Table II).
``benches/encoder_table1.sp`` applies the eight rows of ``tests/cases/encoder_table1.txt`` and
counts the rows whose five controls differ from the coding; on the schematic (scratch decks,
2026-12-24) it found 0 at both corners, and 4 with Y2I and Y2IP1 exchanged on every device.

The cell is not drawn. Every order the placer gives puts 7 nets over its busiest column, as many as
the channel style has tracks, and the search found no track choice on seeds 3, 1 and 2, nor with
the pins left out and free columns added. A longer anneal with the density weighted 40 reached 6
on seeds 1 and 6, and neither order drew within the pin search's limits. The XOR and its inverse
reach all five output stages, so a netlist with fewer nets over the middle is the next lever.

Generator cases
---------------

The generator is also judged on small netlists that the library does not use. They are kept in
``tests/cases/generator`` with a catalogue of their own, written as the library's cells are, and
every name starts with ``gc_`` so that none is a kit cell's. ``make cases`` draws each one in its own
process into ``build/cases/gds`` and ``build/cases/lef`` from the order, width and routing that
``python3 -m waprex.search`` found and the catalogue holds (``--from-hints``), and prints the
generator's line with the width of each kit reference. A case without ``layout.order`` and
``layout.route`` is not drawn in CI. A case that does not draw is printed with the generator's message, and the
target fails only when that case has no row ``unbuilt:case:NAME`` in ``signoff/pending``. The case
names are those of the catalogue, and ``signoff/generator_cases.toml`` must list the same ones in
the same order.

CI runs ``signoff run signoff/generator_cases.toml --only drc,lvs,abutment,lef,original`` after
``make cases``. The cases have no Liberty, Verilog or benches, so the verdict expected is SIGNOFF
PARTIAL, and a case that is not drawn leaves its five items open in ``signoff/pending``. The
configuration has no ``[routed]`` block, which ``signoff validate`` accepts. A whole run of it ends
in SIGNOFF FAIL, because routed finds no ``routed.odb`` and logic, liberty and arcs find no views.

.. list-table::
   :header-rows: 1

   * - Case
     - Function
     - Transistors
     - Kit reference
     - Result
   * - gc_inv_4
     - inverter in four fingers
     - 8
     - sg13g2_inv_4, 6 sites
     - 6 sites, drawn
   * - gc_nand2_1
     - nand2
     - 4
     - sg13g2_nand2_1, 4 sites
     - 4 sites, drawn
   * - gc_nor2_1
     - nor2
     - 4
     - sg13g2_nor2_1, 4 sites
     - 5 sites, drawn
   * - gc_a21oi_1
     - and-or-invert, Y = !((A1 & A2) | B1)
     - 6
     - sg13g2_a21oi_1, 5 sites
     - 7 sites, drawn
   * - gc_xor2_1
     - transmission-gate xor2
     - 6
     - sg13g2_xor2_1, 8 sites
     - 8 sites, drawn
   * - gc_mux2_1
     - pass-transistor mux2 with a keeper
     - 9
     - sg13g2_mux2_1, 10 sites
     - 12 sites, drawn
   * - gc_fa_1
     - mirror full adder
     - 28
     - six kit cells, 27 sites
     - 31 sites, drawn in the channel style

In gc_xor2_1, with A low a transmission gate passes B to Y, and with A high the pair MPX and MNX
inverts B between A and ab, so both inputs reach diffusion and B sits in both rows. gc_mux2_1
passes A0 or A1 through one 0.74 um NMOS onto m, and a restorer with a 0.15 by 0.46 um keeper pulls
m to VDD before the output inverter. The kit has no full adder. Yosys 0.69 (``synth`` and ``abc``
on the kit's typical Liberty) maps one onto two sg13g2_nor2_1 and one each of sg13g2_a21oi_1,
sg13g2_a22oi_1, sg13g2_inv_1 and sg13g2_nand3_1, 27 sites (48.95 um2), and gc_fa_1 is compared
with that sum.

Each netlist was run through its truth table in ngspice on the schematic, at the typical corner
(1.2 V, 25 C) and the slow one (1.08 V, 125 C), with every input state entered twice from different
neighbours, 2 ns per state and 5 fF on each output. No output was on the wrong side of half VDD,
every 1 was within 0.2 mV of VDD and every 0 within 0.2 mV of ground. In gc_mux2_1 the keeper
brings m from an NFS high to 1.080 V at the slow corner 3 ns after A1 rises (scratch decks, not
kept).

The column Result gives what the search found on 2026-12-23 with pins on the track grid. The four
drawn cases passed signoff's drc, lvs, abutment, lef and original checks in the run of that day.
gc_inv_4 and gc_nand2_1 take the kit cell's width, gc_nor2_1 one site more and gc_mux2_1 two sites
more. gc_inv_4 first failed Gat.b, because a gate contact's GatPoly pad sat 0.075 um from its own
fingers, and the router now keeps such a pad clear of its own gates by Gat.b. The causes of the
three cases that do not draw are in ``signoff/pending``. At the least widths of gc_a21oi_1 (5 and 6
sites) only the 1.68 um track of the channel is clear of the straps, and a pad there takes the
1.26 and 2.10 um points of its column from every other pin, so no choice of pin shapes fits four
pins. A search with the code of that afternoon routed it at 7 sites in 1,103 s, and the order was not
committed, because drawing it would add about 18 minutes to CI. Drawing gc_mux2_1 from its hints
took about 245 s, most of it in two-layer routing.

With negotiated routing the search of the same evening routed gc_a21oi_1 at 7 sites in 72 s (seed
3), and its order is committed. Keeping Metal2 half its spacing from the top and bottom edges, which
the first drawing broke when a row met its mirror in signoff's abutment check, made its routing
longer. ``make cases`` on the final code drew it in 345 s and gc_mux2_1 in 366 s, while other
searches shared the machine, and all five drawn cases then passed drc, lvs, abutment, lef and
original. gc_nand2_1 and the one-layer cases draw exactly as before. For gc_fa_1 the search routed
none of its first seven tries (seeds 3, 1, 2 and 4 at 16 to 18 sites) before its one-hour limit, and
at best every net was in place with some still overlapping (seed 2, 17 and 18 sites, 771 and
1,161 s a try). The search for gc_xor2_1 did not finish its first try (seed 3, 8 sites) in an hour.
Seed 3's order at 9 and 10 sites routed, but each drawing was refused for a Metal1 island of
0.061 um2 on ab, a Via1 pad dropped onto a gate contact with no other Metal1 of the net. Such an
island is now lengthened like a small Metal2 one, and the order then drew at 9 sites in 349 s and
at 8 sites, the kit's width, in 852 s, on a shared machine. The 8-site hints are committed.

On 2026-12-24 the channel style (see Channel style) drew every case from seed 3's order at its
first try, and signoff's drc, lvs, abutment, lef and original passed on all seven in a scratch
configuration: gc_inv_4 10 sites, gc_nand2_1 6, gc_nor2_1 6, gc_a21oi_1 8, gc_xor2_1 11, gc_mux2_1
17 and gc_fa_1 31, in 3 to 31 s each. gc_fa_1's catalogue entry now asks for the channel style
with that order, so ``make cases`` draws it and its listed miss is gone; the other cases keep the
router's narrower drawings. ``make cases-channel`` draws all seven again in the channel style into
``build/cases-channel``, whatever their entries ask for, and CI runs the same five checks on them
with ``signoff/generator_cases_channel.toml``, so the style is judged on netlists beyond the
library's on every run. A case that does not draw there needs a row ``unbuilt:channel-case:NAME``.

``make cases`` draws four cases at a time (``--jobs``), each in its own generator process, and
reports them in catalogue order. Before the routes were recorded, gc_a21oi_1, gc_mux2_1 and
gc_xor2_1 searched their routing again on every drawing from hints and took the stage over its
budget row. The figures with the routes are under Recorded routing.
