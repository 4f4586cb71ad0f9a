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

Floorplan
---------

The transistors stand in four rows. The p and n halves of the circuit are
placed as mirror images about a vertical centre line, with the xp side on
the left.

======  =====  ==============================================================
Row     Kind   Contents
======  =====  ==============================================================
1       nfet   input and reference switches, auto-zero switches, clock
               buffers, latch and output stage, bottom-plate shorts
2       pfet   the p-channel halves of the same circuits, in the same order
3       nfet   tail transistor, input pair in its guard ring, bias mirror
4       pfet   bleed transistors, loads with their dummies, bias transistor
======  =====  ==============================================================

Row 1 is at the bottom. The input pair sits on the centre line of row 3 and
the loads above it in row 4. The four MIM capacitors form a two by two block
over rows 3 and 4. The left column holds the xp capacitors (``xcinp`` above
``xcrfp``) and the right column the xn capacitors, mirrored so that the
bottom-plate contacts of both columns face outwards.

Each row has a tap strip below it, a source-drain routing channel between
the tap strip and the transistors, and a gate routing channel above the
transistors. The tap strips of the nfet rows are p-tap tied to vss. The
tap strips of the pfet rows are n-tap inside an nwell that covers the whole
row, tied to vdd. Every transistor is therefore within a few microns of a
tap of its own kind. The vss rails end on a metal 1 spine along the left
edge and the vdd rails on a metal 1 spine along the right edge.

Transistors have their gate contacts on the gate channel side only. A
transistor with more than one finger and a length under 0.26 um is drawn as
single-finger transistors, because the generator alternates the gate
contacts of such fingers between the two sides. Dummy transistors have
their gate contacts on the tap side and are covered by a metal 1 block that
ties all their terminals to the rail.

Input pair and guard ring
-------------------------

The pair is one row of single-finger transistors in the order
D A B B A D for two fingers per side, where A is ``xpairp``, B is
``xpairn`` and D is a dummy. More fingers repeat the ABBA group. Fingers
are mirrored where needed so that the row is symmetric about its centre and
the tail contacts of neighbouring A and B fingers face each other.

The row and its two routing channels are enclosed by a closed rectangular
p-tap ring. Tap diffusion, li and metal 1 run unbroken round all four sides,
and each side carries a row of licon and mcon contacts that stops just short
of the corners. The ring is separate from the tap strip of row 3 and is tied
to it, and so to vss, by a metal 2 strap on each side. Signals leave the
ring in metal 2 over its sides.

Routing
-------

Every transistor terminal reaches its net with a vertical metal 1 stub into
its channel, where each net has a metal 2 track. A net that appears in more
than one channel has one metal 3 column with a via2 on each of its tracks.
Nets of the p and n halves are given mirrored columns and, where their spans
allow, the same track, so that for example xp and xn are mirror images in
rows 1 and 2.

=======  ==================================================================
Layer    Use
=======  ==================================================================
li       inside the device cells, tap strips and guard ring
met1     terminal stubs, tap rails, guard ring, supply spines
met2     channel tracks, guard ring straps
met3     columns, bottom-plate straps, capacitor bottom plates
met4     capacitor top plates and their straps to the xp and xn columns
=======  ==================================================================

No metal 3 column runs under a capacitor. Columns are kept out of the
capacitor block's width in every channel from row 3 upwards. The lower
capacitors start 1.5 um above row 2, which keeps the 1.34 um that capm.11
asks between a capacitor and unrelated metal 3. The bottom plate of each
capacitor is strapped in metal 3 from its outer contact to its column
(ap, bp, an or bn). The two top plates of a side are joined in metal 4
across the gap between the capacitors, and a metal 4 strap in that gap
leads to a via3 on the xp or xn column, which reaches the pair gates and the
auto-zero switches.

The gate connections of the four auto-zero switches are each drawn by their
own ``gate_strap`` line in ``layout/comparator.tcl``, so that one of them can
be changed without touching the rest of the wiring.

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
after ``make netlist`` and ``make layout``, from the project root, with::

    signoff run signoff/comparator.toml --only drc,lvs,pex -v

=====================  ======================================================
Check                  Result
=====================  ======================================================
DRC, KLayout kit deck  no violation
DRC, Magic full rules  no violation
LVS                    73 devices and 13 ports match, ports in the
                       configured order
PEX                    netlist written, 315.6 fF of wiring capacitance
Area                   1149.9 um\ :sup:`2` (30.4 um by 37.8 um)
=====================  ======================================================

The area is the bounding box of the GDS, implant layers included, as
reported in ``comparator.area_um2``. The locked limit is 1500 um\ :sup:`2`.

``tests/test_layout_labels.py`` reads the GDS back into Magic and checks
that every port is a label on metal 1 to metal 5 in the top cell.
