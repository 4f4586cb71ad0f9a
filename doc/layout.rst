Comparator layout
=================

The comparator is laid out by the Magic script ``layout/comparator.tcl``,
which sources the procedures in ``layout/cells.tcl`` and
``layout/routing.tcl``. Every width, length, finger count and capacitor size
is read from ``build/sizing/comparator.tcl``, and every transistor and
capacitor is drawn by the sky130 device generators (``nfet_01v8``,
``pfet_01v8`` and ``cap_mim_m3_1``). Positions are computed from the
generated cells, so a new set of sizes gives a new layout without edits to
the script. The script writes ``build/mag/comparator.mag`` with the device
cells beside it, ``build/gds/comparator.gds`` and
``build/lef/comparator.lef``. It is run from the project root by
``make layout``::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl </dev/null

Any error stops the script with a message on standard error and a non-zero
exit status.

The layout is drawn about a vertical axis at x = 0. Every net of the p half
of the circuit has its mirror image in the n half, and the nets that the two
halves share are drawn symmetric about the axis where they pass the latch
or the summing nodes. A difference of a few
hundredths of a femtofarad between the two halves in the coupling to a
clock is enough to move the trip point by a tenth of a millivolt.

Floorplan
---------

The transistors stand in four rows, and the four MIM capacitors form a two
by two block over the upper two. Row 1 is at the bottom.

======  =====  ==============================================================
Row     Kind   Contents
======  =====  ==============================================================
1       nfet   clock buffers of p1e and p1 at the left end and of p2 and lat
               at the right end, input and reference switches, then the
               output stage, the bottom-plate shorts and the latch, with the
               latch tail transistor on the axis between the two kick
               neutralisers
2       pfet   the p-channel halves of the same circuits in the same places,
               with the axis between the two precharge transistors of qp
               and qn; the switch pfets of each side stand in a well of
               their own (Switch wells)
3       nfet   auto-zero switch, tail transistor, input pair in its guard
               ring, bias mirror, auto-zero switch
4       pfet   auto-zero switch, bleed transistor, load with its dummy,
               bias transistor on the axis, load with its dummy, bleed
               transistor, auto-zero switch
======  =====  ==============================================================

Rows 1 and 2 are exact mirror images, device outline for device outline,
with the partner of each device opposite it, and the script stops if they
are not. Row 3 is centred on the guard ring and row 4 on the bias transistor
between the two loads, which keeps its long fingers from lengthening one
half of the row. The
auto-zero switches stand at the ends of rows 3 and 4, outside the capacitor
block and next to the columns of the summing nodes, so that xp and xn never
enter the switch rows.

The left column of capacitors holds ``xcinp`` above ``xcrfp`` and the right
column ``xcinn`` above ``xcrfn``, mirrored so that the bottom-plate contacts
face outwards. The two columns stand at least 3.8 um apart, which leaves room
for dp and dn to run down the middle 1.34 um clear of the capacitors
(capm.11), and further apart when the band capacitor needs the room. The
two rows stand 2.6 um apart, and the gap is centred on the track on which xp
and xn leave the pair row, so that each summing node sees its Cinf and its
Crf alike. The pair row is raised until the lower capacitors stand 1.5 um
above the switch rows.

The band capacitor is drawn as two antiparallel halves, ``xcbandp`` with
its bottom plate on dp and ``xcbandn`` with its bottom plate on dn, each
sized by the ``cband`` group, so that dp and dn carry the same plates. The
halves stand side by side in the gap between the two upper capacitors, as
mirror images of each other. Each bottom plate rises in metal 3 from its
own column and each top plate is strapped in metal 4 to the other column.
The description below of a single band capacitor holds for each half.

The band capacitor ``xcband`` stood in the gap between the two upper
capacitors, turned a quarter so that its bottom-plate contact faces up and
its length runs across the gap. Its bottom plate must stand 1.2 um from
other metal 3 (capm.2b) and its capm 1.34 um from unrelated metal 3
(capm.11), so the gap widens to its plate plus 2.8 um. It lies above the
ends of the dp and dn columns, over the load row and away from the pair row.
The column of its bottom-plate net (dn) runs on into the plate, and the
other net (dp) reaches the top plate through a via3 on its column and a
metal 4 strap. Its plate stands 1.2 um above the end of the dp column.

Each row has a tap strip below it, a source-drain routing channel between
the tap strip and the transistors, and a gate routing channel above the
transistors. The tap strips of the nfet rows are p-tap tied to vss, and
those of the pfet rows are n-tap inside an nwell that covers the row, tied
to vdd, but for the wells of the switch pfets. The vss rails end on a metal
1 spine along the left edge and the vdd rails on a metal 1 spine along the
right edge.

Switch wells
------------

The pfets of the input and reference switches of each side, ``xsinpp`` and
``xsrfpp`` on the left and ``xsinnp`` and ``xsrfnp`` on the right, stand
in an nwell of their own whose body is that side's input pin, vinp or vinn.
With a body on vdd the switches pass signals near 0.9 V with 0.7 V of body
bias, and at ss, 1.60 V and -40 °C they left the plates far behind the
MDAC's network in track (doc/first_cut.rst, Bias at ss_cold). On the pin
the input pfet has no body bias, and the reference pfet has at most the
input's swing of 0.25 V either way, so no junction of the well is more than
0.25 V forward. The edges of their gates kick the pin, which the driver of
the stage holds, rather than a plate.

The row list marks a well with ``well:NET`` before its first device and
``well`` after its last, and its tap with ``tap`` at the end that faces the
buffers. A device in the well stands 1.63 um from any device outside it
(0.18 um of enclosure on each side, difftap.8, and 1.27 um between the
wells, nwell.2a), and the well stops 0.18 um above its devices. The tap is a
0.41 um square of n-tap on the rail of the row, 0.3 um beyond the last
device, with the row's tap strip stopping 1.45 um short of the well and the
vdd rail running on over it in metal 1. Its local interconnect rises under
the rail to a contact 0.14 um above the rail's metal 1, where a stub of
metal 1 from the pin's track in the source-drain channel lands, so the
tap takes no room in the row. The two wells are mirror images, and the
script stops if a well is left open, holds no device, or has no mirror
image on its body's twin.

Each well takes 1.35 um more of the p row on either side. The grounded
column beside the clock buffers lands on the rail of the n row, on the slot
nearest the switches that reaches into the space of the p row and stays
clear of the buffers of both rows; it passes over the outer 0.1 um of the
outer switch's diffusion in the p row and, since the kick neutralisers
lengthen the n row by 1.0 um a side, over the outer edge of the n row's
outer switch. Held to the n row's space, the column moved one slot out, the
clock columns beside the buffers lost theirs, and the block grew to 39.225
um wide (1515.8 um\ :sup:`2`, a design run of the layout script). The block
keeps its 37.925 by 38.645 um.

The sign-off rows of ``make signoff`` with the switch wells at bcaf0dc and
on the present layout, which adds the kick neutralisers of the latch and
widens the latch input pair (Comparator sizing, Kick of the latch), against
the run of the symmetric layout with the wells on vdd at commit 7bcb65b.
The offset rows at ss and ff of the layout with the wells on vdd are from
``signoff sim signoff/comparator.toml offset --corner CORNER --samples 40``
at 7bcb65b:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Wells on vdd
     - Wells on the input pins
     - Kick neutralisers, 5 um latch pair
   * - supply current
     - at most 20 uA
     - 9.33 uA (ff)
     - 9.30 uA (ff)
     - 9.37 uA (ff)
   * - offset, 3 sigma of 40 samples at tt
     - within ±10 mV
     - -7.84 to +5.79 mV
     - -9.27 to +6.74 mV
     - -7.13 to +4.32 mV
   * - offset, 3 sigma of 40 samples at ss
     - within ±10 mV
     - -8.04 to +6.33 mV
     - -9.33 to +6.97 mV
     - -7.31 to +4.97 mV
   * - offset, 3 sigma of 40 samples at ff
     - within ±10 mV
     - -8.68 to +6.45 mV
     - -10.47 to +7.75 mV, missed
     - -7.76 to +4.45 mV
   * - noise
     - at most 1 mV
     - 0.748 mV (ss)
     - 0.754 mV (ss)
     - 0.750 mV (ss)
   * - decision time
     - at most 50 ns
     - 30.63 ns (ss)
     - 30.58 ns (ss)
     - 31.04 ns (ss)
   * - kickback
     - at most 2 mV
     - 0.746 mV (ff)
     - 0.370 mV (ff)
     - 0.886 mV (ff)
   * - area
     - at most 1500 um\ :sup:`2`
     - 1465.6 um\ :sup:`2`
     - 1465.6 um\ :sup:`2`
     - 1465.6 um\ :sup:`2`

The extraction numbers the devices afresh, so signoff's seeds draw other
mismatch on the two layouts. On the schematic, whose devices keep their
order, the offset bench at tt over samples 1 to 40 gives a sigma of 1.99 mV
with the wells on the input pins and 1.98 mV with them on vdd, with every
sample within 0.2 mV of its twin (design runs of ``benches/offset.sp``).

With the kick neutralisers the kickback at ff rises from 0.370 to 0.886 mV,
and the part that depends on the decision (``kickback_decision_mv``, the
difference of the two instances) from 0.74 to 1.77 mV (``signoff sim
signoff/comparator.toml transient --corner ff`` at bcaf0dc, and ``make
signoff`` on the present layout). Its cause was not traced.

Transistors have their gate contacts on the gate channel side only. A
transistor with more than one finger and a length under 0.26 um is drawn as
single-finger transistors, because the generator alternates the gate
contacts of such fingers between the two sides. Dummy transistors have
their gate contacts on the tap side and are covered by a metal 1 block that
ties all their terminals to the rail. The diode-connected devices (the
loads ``xloadp`` and ``xloadn``, ``xbias`` and ``xbiasp``) have a metal 1
strap from every gate contact to the drain beside it. The generator gives
each finger a gate contact of its own and does not join the gates in poly,
so a multi-finger diode with one strap would leave its other gates
floating, and LVS would read each finger as a device of its own.

The generator writes a cell that fits the 10 nm grid without a
``magscale`` line, in 10 nm units, and ``read_cell`` in
``layout/cells.tcl`` then reads its coordinates at twice their value. The
columns of the routing channels are planned within the core, whose width is
set by the widest row and the capacitor block. Small transistors with 5 um
capacitors can leave too few free column slots, and the core is then
widened by one column pitch on each side, keeping it symmetric about the
axis, and the columns are planned again, at most 40 times.

Input pair and guard ring
-------------------------

The pair is one row of single-finger transistors in the order
D A B B A D for two fingers per side, where A is ``xpairp``, B is
``xpairn`` and D is a dummy. More fingers repeat the ABBA group. Each A
finger has its drain next to the drain of the neighbouring B finger, the
two B sources meet on the axis and the A sources face the dummies, so that
dp and dn both have the other output as their neighbour and neither faces a
dummy.

The row and its two routing channels are enclosed by a closed rectangular
p-tap ring. Tap diffusion, li and metal 1 run unbroken round all four sides,
and each side carries a row of licon and mcon contacts that stops just short
of the corners. The ring is separate from the tap strip of row 3 and is tied
to it, and so to vss, by a metal 2 strap on each side. Signals leave the
ring in metal 2 over its sides.

Guard-ring rule deck
--------------------

The KLayout deck ``rules/guard_ring.drc`` confirms that a closed ring of
p-tap encloses the input pair and its dummies, and that licon, li, mcon and
metal 1 run along the whole ring. It is run on the built layout by::

    make guard-ring

which calls ``shoalfit guard-ring build/gds/comparator.gds --report
build/guard_ring/comparator.lyrdb``. The command prints the markers of each
category and exits with status 1 on any marker. It exits with status 2, and
no verdict, when the layout is missing or can not be read, when KLayout
reports an error or is not found, when no report is written, or when the
report lacks a category or holds an item it can not read.

The deck finds the pair from the circuit. It extracts the nets from poly to
metal 3, names them by their labels, and takes as the pair every transistor
gate on ``xp`` or ``xn``, the summing nodes, which only the pair has as its
gates. A marker shape drawn by the layout script would be placed from the
same coordinates as the ring, so an error that moved the pair could move the
marker with it, and Magic writes no annotation layer that is free of meaning
for DRC and extraction. The dummies are the gates in line with the pair
(overlapping its gates in y) within 2 um of one of them. The ring must
enclose the bounding box of the diffusion of the pair and its dummies. A
layout without a gate on either summing node stops the deck with an error,
because the ring can then not be judged.

P-tap is tap under psdm and outside nwell. The ring is the innermost loop of
p-tap whose hole covers the box of the pair. Along that loop, li and metal 1
must each close on themselves, with no gap of any length. The contacts are
separate squares, so licon and mcon must leave no stretch of the ring longer
than 0.7 um without a contact. Along each side they stand at a pitch of
0.34 um (licon) and 0.36 um (mcon), and the rows stop short of the corners,
where the present layout leaves 0.32 um and 0.42 um. Magic centres each row
of contacts in its area, so with other sizes a corner gap can grow by up to
a pitch. One missing contact (a gap of 0.51 or 0.55 um) is therefore not
reported, and two adjacent missing contacts are.

Every break is one marker item. A loop whose pieces touch only at a corner
point is broken. The deck bridges breaks of up to 3 um and reports each
bridge that the loop needs, so two gaps in one side give two items. A break
that a bridge can not close, because it is longer or lies at a corner, is
reported as each stretch of the ring that lies more than 0.2 um from the
layer. When no closed ring encloses the pair, one item in category ``ring``
covers the box of the pair and its dummies, and the other layers are not
judged. A gap in the tap longer than 3 um is reported in this way, because
the deck then has no ring to follow.

========  ==============================================================
Category  Marker
========  ==============================================================
ring      no closed p-tap ring encloses the input pair and its dummies
tap       break in the p-tap of the ring (tap, or psdm over it)
licon     stretch of the ring longer than 0.7 um without licon
li        break in li along the ring
mcon      stretch of the ring longer than 0.7 um without mcon
met1      break in metal 1 along the ring
========  ==============================================================

The deck does not check that the ring is tied to vss, nor any width or
spacing, which the DRC of ``signoff run`` covers.

``tests/test_guard_ring.py`` runs the deck on the built layout and on
faults planted in copies of it by ``tests/cases/guard_ring_cases.py``. The
script finds the ring as the one rectangular loop of p-tap in the layout and
edits the flattened shapes. No planted layout is committed.

===================  ==========================================  ==========
Case                 Change to the built layout                  Markers
===================  ==========================================  ==========
ring_removed         tap, licon, li, mcon and metal 1 of the     ring 1
                     ring removed
ring_moved_aside     every layer of the ring moved right by      ring 1
                     half its width
dummy_outside        left side moved in past the gate of the     ring 1
                     left dummy
dummy_at_reach       left dummy moved onto the ring, its gate    ring 1
                     2.000 um from the pair
dummy_past_reach     the same at 2.005 um, where it is no        none
                     longer a dummy of the pair
tap_gap              1 um of tap removed across the left side    tap 1
tap_gaps_two_sides   the same on the left and right sides        tap 2
tap_gap_3p000        3.000 um of tap removed, the longest        tap 1
                     bridged break
tap_gap_3p005        3.005 um of tap removed                     ring 1
tap_corner_removed   tap removed at the lower left corner,       tap 1
                     leaving the sides touching at a point
psdm_gap             1 um of psdm removed across the left side   tap 1
li_gap               1 um of li removed across the top side      li 1
li_removed           li removed along the whole ring             li 1
met1_side_removed    metal 1 removed along the right side        met1 1
met1_corner_removed  metal 1 removed at the upper right corner   met1 1
met1_cut             a 5 nm cut in metal 1 across the left side  met1 1
licon_side_removed   licon removed along the left side           licon 1
mcon_side_removed    mcon removed along the top side             mcon 1
licon_gap_0p700      a gap of exactly 0.700 um between licon     none
licon_gap_0p705      a gap of 0.705 um between licon             licon 1
labels_removed       labels xp and xn removed                    error
===================  ==========================================  ==========

The tests also give the command a missing layout, a text file and a GDS cut
short, a missing deck, a deck that writes no report, and garbled reports,
and each of these fails. The markers of the table are those of the CI run
that landed the deck, in which the built layout gave no marker.

Routing
-------

Every transistor terminal reaches its net with a vertical metal 1 stub into
its channel, where the net has a metal 2 track. Channels are joined by
metal 3 columns, which stand on a grid of slots mirrored about the axis.

=======  ==================================================================
Layer    Use
=======  ==================================================================
li       inside the device cells, tap strips and guard ring
met1     terminal stubs, diode straps, tap rails, guard ring, supply spines
met2     channel tracks, guard ring straps
met3     columns, twists, bottom-plate straps, capacitor bottom plates
met4     capacitor top plates and their straps to the xp and xn columns
=======  ==================================================================

No metal 3 column runs under a capacitor. Only dp and dn cross the block,
down the gap between the two columns of capacitors from the load row to the
latch gates. All other columns of the pair and load rows stand outside the
block, in the order bp, xp, ap, a grounded shield, p1e_d and p1e_b from
the bottom plates outwards, with pbias beyond them on the right. The shield
is a metal 3 column over the whole run of the p1e_d column, tied to the vss
rail of the pair row. Without it p1e_d coupled 2.8 fF into each Cinf bottom
plate along their columns, and its fall kicked the input pins by up to
3.4 mV. With the column one slot further out and no shield the coupling was
1.7 fF in an extraction of that layout, and with the shield it is 0.40 fF
(``signoff extract`` at commit b73e5d7). The bottom plate of each
capacitor is strapped in metal 3 from its outer contact to its column. The
two top plates of a side are joined by a 0.8 um metal 4 bar at their outer
edge, and a metal 4 strap in the middle of the gap leads to a via3 on the xp
or xn column. Metal 4 across the whole gap would lie over the tracks of dp
and dn.

The gate connections of the four auto-zero switches are each drawn by their
own ``gate_strap`` line in ``layout/comparator.tcl``, so that one of them can
be changed without touching the rest of the wiring.

Symmetry of the wiring
----------------------

A mirror pair of nets gets mirrored columns and, in each channel, mirrored
tracks. Where the two nets of a pair do not meet, they share a track, so
that each sees the same neighbours as its partner. Every other net is drawn
symmetric about the axis wherever it has a track in the latch, and the latch
clock lat_d also has a mirrored pair of columns. The columns of lat and
lat_b stay out of the latch, because these nets switch at the decision.

The cross-coupled latch nodes sp and sn, and the bottom plates an and bp,
cross the axis. Each pair changes tracks in a twist on the axis in the
source-drain channel of row 1, where no column passes near the axis. The
first net of the
pair changes track through a metal 3 jog and the second through a short
metal 2 jog. sp and sn have one column for their own side and one for the
gates across the axis, and the two meet only in the twist.

In the source-drain channel of row 1 the latch clock lat_d takes the track
next to the transistors, beside the twist of the input plates, so that the
stubs of the kick neutralisers, whose source and drain are lat_d, cross no
plate. Its rise kicks each plate as it kicks the plate's twin: make extract
of the present layout gives 2.403 fF from lat_d to each input plate and
0.986 fF to each reference plate. With lat_d on the track between the two
twists, the neutralisers' stubs crossed the input plates' twist and each
plate took about 0.65 fF more from lat_d. With the latch input pair at 4 um
the extracted layout then tripped at 122.88 mV at ss_cold, 2.12 mV from the
threshold, and with lat_d next to the transistors at 123.46 mV (design runs
of the transient bench).

The edge of p1e is the sampling instant. Any difference between the two
sides in the coupling of p1e_b and p1e_d to the summing nodes, to dp and dn,
or to the bottom plates is stored on the capacitors as offset. These two
clocks therefore have full mirrored columns outside the block, next to
both pairs of bottom-plate columns, and are joined across the switch rows in
the gate channel of row 2. The xp column stands between the bp and ap
columns, which are carried over its whole length, so that Cinf and Crf see
the same length of it.

In the gate channel of the pair row, ibias lies next to the transistors and
the summing nodes above it, so that the stubs of ibias cross neither of
them. xn jogs onto the track of xp beyond the last gate of xp, and both
leave the ring on that track as mirror images. In the source-drain channel
the tail is drawn on both sides of the dn and dp tracks, so that both
outputs see the tail as their neighbour, and pbias lies beyond the second
tail track.

The script checks that every net is drawn in one connected piece and stops
if the track planner would leave a net open.

Ports
-----

Every port is a labelled pin in the top cell, made a port in the order of
the subcircuit. The internal nets xp, xn, dp, dn, ap, an, bp, bn, tail, sp
and sn carry plain labels on metal 2.

=======  =====  =========
Port     Metal  Direction
=======  =====  =========
vinp     met2   input
vinn     met2   input
refp     met2   input
refn     met2   input
p1       met2   input
p1e      met2   input
p2       met2   input
lat      met2   input
outp     met2   output
outn     met2   output
ibias    met2   input
vdd      met1   power
vss      met1   ground
=======  =====  =========

Results
-------

The results below were obtained with the sizes of ``sizing/comparator.toml``
at commit b73e5d7 after ``make netlist`` and ``make layout``. The layout
checks come from::

    signoff run signoff/comparator.toml --only drc,lvs,pex,lef -v

The extracted netlist ``build/extracted/comparator.spice`` is written by
``signoff extract signoff/comparator.toml comparator``. The offsets and
alpha come from the decks of ``sim/`` run on it, for example::

    shoalfit sim sim/trip.sp --corner tt --netlist build/extracted/comparator.spice --folder build/sim/trip_tt
    shoalfit sim sim/gain.sp --corner tt --netlist build/extracted/comparator.spice --folder build/sim/gain_tt
    python -m shoalfit.latch --corner ss --netlist build/extracted/comparator.spice --folder build/sim/latch_ss

The rendered netlist ``build/netlist/comparator.spice`` gives the column
for comparison.

.. list-table::
   :header-rows: 1

   * - Check
     - Layout
     - Rendered netlist
     - Source
   * - DRC, KLayout kit deck and Magic full rules
     - no violation
     -
     - ``signoff run``
   * - LVS
     - 74 devices and 13 ports match, ports in the configured order
     -
     - ``signoff run``
   * - PEX
     - 396.8 fF of wiring capacitance
     -
     - ``signoff run``
   * - LEF
     - 13 pins, 37.80 um by 37.55 um
     -
     - ``signoff run``
   * - Area
     - 1428.8 um\ :sup:`2` (1465.6 um\ :sup:`2` since the symmetric
       layout below)
     -
     - ``signoff run``
   * - Offset at tt
     - +1.05 mV
     - -0.11 mV
     - ``sim/trip.sp``
   * - Offset at ss
     - +4.20 mV
     - +0.02 mV
     - ``sim/trip.sp``
   * - Offset at ff
     - -0.29 mV
     - -0.05 mV
     - ``sim/trip.sp``
   * - Alpha at tt
     - 0.376
     - 0.427
     - ``sim/gain.sp``
   * - Decisions at ss, 1 mV from the threshold
     - period 1 decides the wrong way, the other three once and correctly
     -
     - ``shoalfit.latch``

The area is the bounding box of the GDS, implant layers included, as
reported in ``comparator.area_um2``. The locked limit is 1500 um\ :sup:`2`.
The first cut had 73 devices, 348.5 fF of wiring, 31.26 by 37.99 um in the
LEF and 1196.2 um\ :sup:`2`.

The systematic offset at ss is +4.20 mV on the extracted netlist, where the
first cut had +0.78 mV, so a decision 1 mV from the threshold at ss goes the
wrong way in ``shoalfit.latch``, whose inputs are fixed about the threshold.
The decision-time bench, which steps about the measured trip point, decides
correctly at every corner, and the offset row is judged at tt. The first
cut's offsets were traced in part to the clock buffers of lat at the right
end of the switch rows, which couple to an and bn more than to ap and bp
and kick the shorted bottom plates at the decision. The larger offset at ss
of the present layout was not traced.

``tests/test_layout_labels.py`` reads the GDS back into Magic and checks
that every port, and every internal net named above, is a label on metal 1
to metal 5 in the top cell.

Twin nets
---------

The preamplifier and the latch are differential, so every net of the
signal path has a twin: vinp and vinn, refp and refn, ap and an, bp and bn,
xp and xn, dp and dn, qp and qn, sp and sn, sp_b and sn_b, op_m and on_m,
outp and outn. The rest of the stage sees one threshold at every corner
only when each twin sees the same wiring. ``shoalfit symmetry NETLIST``
reports it from an extracted netlist. For every twin pair it sums each
net's wiring capacitance, and for every other net it compares the coupling
of one twin to that net with the coupling of the other twin to the net's
own twin, or to the net itself when it has none. The clock nets are p1,
p1e, p2 and lat with their buffered phases (p1_b, p1_d, p1e_b, p1e_d, p2_b,
p2_d, lat_b, lat_d). A layout meets the report when no twin's coupling to a
clock net differs from its twin's by more than 0.1 fF and no net's total
differs from its twin's by more than 2% of the smaller. The command exits
with status 1 otherwise. It also prints, for each clock net, the summed
coupling of the input plates ap and an against that of the reference
plates bp and bn, which the twin limits do not catch.

That last figure sets the trip point at ss, 1.60 V and -40 °C. The input
plate ap is sampled from vinp and the reference plate bp from refn, and the
kicks of a sampling edge, which depend on the plate's voltage, cancel at
the summing nodes at the threshold only when an input plate and a reference
plate couple alike to that clock. At ss_cold the switches are weak and the
dependence is strong. On an intermediate layout, p1_d coupled 1.216 fF to
each reference plate and 0.14 fF to each input plate, and the trip read
137.1 mV at ss_cold, while tt, ss and ff were within 0.2 mV of 125 mV.
Removing every plate-to-clock coupling from that extracted netlist gave
126.9 mV, and making every coupling of the twins equal gave 137.8 mV. The
present layout trips at 123.40 mV at ss_cold on its extracted netlist and
at 124.89 mV on the schematic.

The layout was changed so that each twin pair matches:

- Every net is drawn opposite its own twin. The switch rows had drawn ap
  opposite bn and an opposite bp.
- ap/an and bp/bn cross the axis in twists of their own, stretched to the
  same length.
- The plate columns stop above the switch rows, and each plate reaches its
  switches on a mirrored column of its own. The input plates take a metal 4
  jog, which passes no clock track.
- Grounded metal 3 columns stand between the switches and the clock
  buffers in both switch rows. The columns of twin nets stay on the switch
  side, and those of the clocks on the buffer side. The grounded column
  beside the input-plate column runs its whole length.
- The clocks that reach both halves (p1_b, p1_d, p2_b, p2_d) have a column
  on each side, joined through their gate channel.
- The band capacitor is split into two antiparallel halves, 2 by 2 um each
  in the signed-off sizing, the area of the 2 by 4 um capacitor. Its total
  is 19.0 fF against 18.3 fF before, from the longer edge.

The report of make extract before the change (the hand layout at commit
e8877b1) and after it:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - largest twin coupling difference to a clock net
     - 1.804 fF, bn to lat_b (bp 0)
     - 0.089 fF, bp/bn to p2_d (0.160 and 0.249 fF)
   * - largest difference of totals
     - 9.50%, vinp/vinn (4.640 and 4.237 fF)
     - 1.57%, dp/dn (29.611 and 29.154 fF)
   * - largest clock coupling difference between input and reference plates
     - 1.431 fF, lat_b (0.373 and 1.804 fF)
     - 0.137 fF, lat_d (1.953 and 2.090 fF)
   * - largest twin coupling difference to any net
     - 1.804 fF, bp/bn to lat_b
     - 0.780 fF, xp/xn to vss (3.305 and 2.526 fF)

.. list-table::
   :header-rows: 1

   * - Pair
     - Totals before (fF)
     - Totals after (fF)
   * - vinp/vinn
     - 4.640 and 4.237
     - 4.622 and 4.623
   * - refp/refn
     - 4.927 and 5.342
     - 5.293 and 5.292
   * - ap/an
     - 27.471 and 29.879
     - 29.382 and 29.426
   * - bp/bn
     - 28.990 and 27.193
     - 29.023 and 28.590
   * - xp/xn
     - 21.832 and 22.044
     - 21.818 and 22.115
   * - dp/dn
     - 27.581 and 28.895
     - 29.611 and 29.154
   * - qp/qn
     - 7.316 and 7.331
     - 6.926 and 6.957
   * - sp/sn
     - 19.402 and 19.478
     - 20.153 and 20.236
   * - outp/outn
     - 4.055 and 4.030
     - 4.073 and 4.073

The trip point of the transient bench on the extracted layout, before (the hand layout, where a run at tt on
make extract at commit e8877b1 gave 126.27 mV) and after (``shoalfit sim benches/transient.sp
--corner CORNER --netlist build/extracted/comparator.spice`` on make extract of the symmetric layout, with
``--stage stages/stage_1p5b_2msps.toml`` for ss_cold):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 126.3 mV
     - 123.70 mV
   * - ss
     - 129.2 mV
     - 123.86 mV
   * - ff
     - 125.1 mV
     - 123.58 mV
   * - ss, 1.60 V, -40 °C
     - 150.8 mV
     - 125.90 mV

Each lies within 2 mV of the 125 mV threshold. With the switch wells on the
input pins the same runs gave 123.70, 123.79, 123.55 and 123.34 mV, and
with the kick neutralisers and the wider latch input pair they give 124.19,
124.41, 123.95 and 123.40 mV. The bench decides 1 mV from the trip at every
corner, ss_cold included (35.32 ns there). ``tests/test_trip_extracted.py`` holds the trip and the decision
at the four corners.

The sign-off rows of ``make signoff`` on the symmetric layout, against the
hand layout's run at commit e8877b1:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - After
   * - supply current
     - at most 20 uA
     - 9.26 uA (ff)
     - 9.33 uA (ff)
   * - offset, 3 sigma of 40 samples at tt
     - within ±10 mV
     - -6.05 to +7.68 mV
     - -7.84 to +5.79 mV
   * - noise
     - at most 1 mV
     - 0.749 mV (ss)
     - 0.748 mV (ss)
   * - decision time
     - at most 50 ns
     - 30.99 ns (ss)
     - 30.63 ns (ss)
   * - kickback
     - at most 2 mV
     - 0.74 mV (ff)
     - 0.746 mV (ff)
   * - area
     - at most 1500 um\ :sup:`2`
     - 1428.8 um\ :sup:`2`
     - 1465.6 um\ :sup:`2`

The offset's sigma is unchanged (2.27 against 2.29 mV) and its mean moved
from +0.82 to -1.03 mV, which follows the nominal trip at tt (+1.3 mV
before, -1.3 mV after). The extraction numbers the devices afresh, so the
kit's mismatch draws fall on other devices in each of the 40 samples, and
the same seeds gave offsets 4.0 mV rms apart on the two layouts. The supply
current rises by 0.07 uA with the clock wiring of the mirrored columns and
shields, and the area by 36.8 um\ :sup:`2` with the wider core, the grounded
columns and the split band capacitor.

``tests/test_layout_space.py`` also holds the report at the 24 points of the
space and at ``tests/cases/sizing_small_block.toml``. Nine points meet it
(each point drawn, extracted and reported with the kick neutralisers, in a
design run of the drawing tests' steps). The others are listed misses with
their figures in ``tests/layout_points.py``: the twin coupling to p2_b of bp
and bn at up to 0.183 fF, where the script gives the two plates' drops
columns of their own, the twin coupling of a plate pair to lat_d at up to
0.156 fF, and totals of up to 4.70% (bp/bn) where small capacitors leave the
plate columns of unequal length.
