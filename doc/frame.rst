===========
Slice frame
===========

1. Design
=========

Every cell of the library is a one-bit slice drawn on one frame, so that any
slice stacks into the same register column. A slice is one unithd row high and
40 site columns wide. Its met1 rails run along the bottom (VGND) and top (VPWR)
edges, and the control tracks cross it vertically at fixed x positions, so that
they join edge to edge when bits are stacked in alternating R0 and MX
orientation. The always-on supply KAPWR runs on one vertical met3 track and
biases every n-well of the slice.

A slice is a column cell, never a row cell. Its tracks end on its top and
bottom edges so that they join the tracks of the bits above and below. In
standard rows they would join unrelated nets of the next row (SLEEP of a slice
at x 10.12 meets CLK of a slice at x 11.04 in the row above), and KAPWR on its
vertical met3 track could not reach a row's power grid. The user's register has
no rows. The LEF of every slice, column and pair is therefore CLASS BLOCK, and
the 4-bit column is the macro that a block places.

Nothing is drawn outside a slice's boundary, because a block cell's footprint
and signoff's area figure are its drawn extent. The width was set from the
stick plan of the sleep-embedded slice in section 6, the widest variant. The
numbers in sections 2 to 4 are frozen. Coordinates are in microns from the
lower left corner of the slice boundary, with the slice in R0.

2. Frame dimensions
===================

The frame is given by the values below.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Item
     - Value
     - Note
   * - Bit height
     - 2.72
     - the kit's unithd row height
   * - Slice width
     - 18.40, 40 columns of 0.46
     - area 50.048 um2 per bit
   * - Abstract
     - LEF class BLOCK, symmetry X Y, no site
     - the same for columns and pairs
   * - VGND rail
     - met1, y 0 to 0.24, full width
     - the mirrored neighbour draws the other half
   * - VPWR rail
     - met1, y 2.48 to 2.72, full width
     - the mirrored neighbour draws the other half
   * - CLK track
     - met2, 0.14 wide, centre x 6.21
     - y 0 to 2.72
   * - SLEEP track
     - met2, 0.14 wide, centre x 7.13
     - y 0 to 2.72
   * - SLEEPB track
     - met2, 0.14 wide, centre x 7.59
     - y 0 to 2.72
   * - SAVE track
     - met2, 0.14 wide, centre x 14.49
     - y 0 to 2.72
   * - SAVEB track
     - met2, 0.14 wide, centre x 14.95
     - y 0 to 2.72
   * - CLAMP track
     - met2, 0.14 wide, centre x 15.41
     - y 0 to 2.72
   * - KAPWR track
     - met3, 0.60 wide, x 13.27 to 13.87
     - y 0 to 2.72
   * - D pin
     - met2 stub, x 0.56 to 0.82, y 0.895 to 1.995
     - no met3 above it
   * - Q pin
     - met2 stub, x 17.58 to 17.84, y 0.415 to 1.515
     - no met3 above it
   * - Tap column
     - x 13.34 to 13.80, one site under the KAPWR track
     - p-tap and n-tap of the slice
   * - Supply via column
     - x 0.96 to 5.94
     - no met2 or met3 within 0.54 of the top or bottom edge
   * - N-well
     - y 1.305 to 2.72, x 0 to 18.40
     - tied to KAPWR, never to VPWR

Every met2 track and stub centre lies on the kit's met2 grid (0.23 plus a
multiple of 0.46), so that a router reaches them on its own tracks.

The SAVE, SAVEB and CLAMP tracks carry the control of the state-saving gate
from the column's buffer. They lie right of the tap column, clear of the
KAPWR stack and of the Q stub, and were added to the frame when the gate's
control was moved out of the sleep-embedded slice (the plan, sections 3 and
5.2). The project's own test reads every committed slice and fails when met2
does not cover one of the six control tracks over its whole width from the
bottom edge to the top edge. Any shape that carries met2 counts, so a via
cover on a track is part of it.

3. Rules of the frame
=====================

3.1 Edges, rails and contacts
-----------------------------

The rules below keep a slice clean beside its mirror image, above and below,
and beside the mirror image of its column, left and right.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Subject
     - Rule
   * - Boundary
     - No shape lies outside x 0 to 18.40 and y 0 to 2.72. The rails, the
       n-well, the implants and the tracks end on the edges and merge with the
       neighbour's.
   * - Rail contacts
     - An mcon on a rail is centred 0.18 inside the edge, so that it keeps the
       0.19 mcon spacing to the mirrored neighbour's mcon at the same x. Its
       met1 grows a tab from the rail to 0.295 inside the edge.
   * - Li at the rails
     - No li lies within 0.085 of the top or bottom edge, so that li of two
       mirrored neighbours keeps 0.17 apart. No li is drawn along the rails.
   * - Inner shapes at the sides
     - Diffusion keeps 0.135, poly 0.105, li 0.085 and met1 and met2 0.07
       from a side edge, so that a slice is clean beside its mirror image in
       the next column.
   * - Inner met1 at the rails
     - Met1 of any other net keeps 0.14 from the rail tabs, so it lies
       between y 0.435 and 2.285.
   * - Implants
     - nsdm covers y 0 to 1.015 and psdm covers y 1.355 to 2.72 over the whole
       width, except in the tap column, which carries psdm from y 0 to 0.975
       over the p-tap and nsdm from y 1.395 to 2.72 over the n-tap. Magic
       writes them from mask hints in the .mag file.
   * - Threshold implant
     - No hvtp band is drawn across the frame. A slice with pfet_01v8_hvt
       devices draws hvtp over them alone, at least 0.38 from the side edges.
   * - Marker
     - No areaid.sc is drawn, so the least transistor width is 0.42.

3.2 Supply via column
---------------------

A block's power grid reaches the rails through via stacks from met4 straps
laid along the column. Every slice keeps the supply via column, x 0.96 to 5.94,
free of met2 and met3 within 0.54 of its top and bottom edges, which is the
0.24 half rail and 0.30 for the via stack's met2 and met3 pads. A VPWR strap
and a VGND strap, each 1.6 wide, fit in it side by side. Met2 and met3 may
cross the column between those bands. KAPWR is reached by a met4 strap laid
over its met3 track.

The project's own test reads every committed slice and fails on a met2 or met3
shape, a via included, that enters these bands or the band of the KAPWR stack
(section 3.3).

3.3 Wells and taps
------------------

Every slice ties its own wells.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Subject
     - Rule
   * - P-tap
     - psubdiff at x 13.485 to 13.655, y 0.32 to 0.845, with its contact 0.12
       from the top end, tied to the VGND rail through li and an mcon at
       (13.57, 0.18).
   * - N-tap
     - nsubdiff at x 13.485 to 13.655, y 1.525 to 2.40, with two contacts 0.12
       from the ends, tied to the KAPWR track through li, mcon, via1 and via2
       stacked on the lower contact at (13.57, 1.73).
   * - KAPWR stack
     - The stack's met2 ends at y 1.955, 0.525 from the VPWR rail, and every
       met2 of the tap column keeps at least 0.30 from that rail, so that a
       grid's via stack on the rail under a strap over KAPWR keeps met2
       spacing.
   * - Tap reach
     - Every diffusion lies within 15 um of a tap of its well, so a slice needs
       no tap cell beside it.
   * - Supply order
     - KAPWR rises first and falls last, and VPWR never exceeds KAPWR by more
       than 0.3 V, because every p-diffusion on VPWR sits in a KAPWR well.

3.4 Wells beside other cells
----------------------------

The n-well of a slice ends on its side edges and on its VPWR edge, so that the
wells of neighbouring slices and of a mirrored neighbouring column merge edge
to edge. A kit cell placed against a column would merge its VPWR-tied n-well
with the column's KAPWR-tied one. For a column whose VPWR and KAPWR are both
always on, this only joins two supplies at one potential. For a column whose
VPWR is gated, it would feed the gated VPWR from KAPWR through the well and the
kit's taps, and VPWR would not collapse in sleep.

A column whose VPWR is gated must therefore keep at least 1.27 um, the n-well
spacing, between its KAPWR-tied n-wells and any other n-well. The column's
wells end on its edges and a kit cell's n-well overhangs its own edge by 0.19
um, so the gap between the edges must be at least 1.27 + 0.19 = 1.46 um. On
the site grid this is a placement halo of 4 sites (1.84 um) from each side
edge. A 4-bit column ends in VGND at both its bottom and top edges, where the
nearest n-well of the column ends 1.305 um inside the edge. A column of an odd
number of slices ends at a VPWR edge and needs the halo there too. The check
of one header-gated column placed beside kit rows is planned with that column.

3.5 Pins and ports
------------------

Every slice has the ports below, in this order, labelled on metal in its top
cell. The baseline leaves SLEEP, SLEEPB, SAVE, SAVEB and CLAMP unconnected,
and the sleep buffer has A in place of D and no CLK or Q.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 54

   * - Port
     - Direction
     - Layer
     - Shape
   * - CLK
     - input
     - met2
     - the whole CLK track
   * - D
     - input
     - met2
     - the D stub
   * - SLEEP
     - input
     - met2
     - the whole SLEEP track
   * - SLEEPB
     - input
     - met2
     - the whole SLEEPB track
   * - SAVE
     - input
     - met2
     - the whole SAVE track
   * - SAVEB
     - input
     - met2
     - the whole SAVEB track
   * - CLAMP
     - input
     - met2
     - the whole CLAMP track
   * - KAPWR
     - inout
     - met3
     - the whole KAPWR track
   * - VGND
     - inout
     - met1
     - the VGND half rail
   * - VPWR
     - inout
     - met1
     - the VPWR half rail
   * - Q
     - output
     - met2
     - the Q stub

The LEF view of a slice is written by Magic with only the labelled shapes as
pins and every other shape as an obstruction, so a router connects to D and Q on
met2 or by a via2 from met3, and to the tracks anywhere along them.

4. Columns
==========

A 4-bit column holds bits 0 to 3 from the bottom, bit 0 in R0 at y 0, bit 1 in
MX with its VPWR rail shared with bit 0, and so on. It is 18.40 by 10.88 um,
CLASS BLOCK, and is the placeable unit. VGND lies at y 0, 5.44 and 10.88, and
VPWR at y 2.72 and 8.16, with half rails at the column's bottom and top edges.
These rail pieces are joined by the level above. CLK, SLEEP, SLEEPB, SAVE,
SAVEB, CLAMP and KAPWR are each one piece over the whole column.

Each column is listed as a cell of its own, so that DRC and LVS see its slices
abutted above and below. The pair ir_col4x2_c2mos is listed as well. It places
two baseline columns side by side, the second mirrored about the y axis, so
that DRC and LVS see columns abutted on their sides, with their rails, wells
and implants merged on the shared edge. Its tracks keep a suffix [0] or [1] for
the left and right column, and its two KAPWR tracks are one port, because the
merged wells join them.

The ports of a column and of the pair are given below, in the order of their
schematics.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Port
     - Column
     - Pair
   * - CLK
     - CLK
     - CLK[0], CLK[1]
   * - D
     - D[0] to D[3]
     - D[0] to D[7]
   * - SLEEP
     - SLEEP
     - SLEEP[0], SLEEP[1]
   * - SLEEPB
     - SLEEPB
     - SLEEPB[0], SLEEPB[1]
   * - SAVE
     - SAVE
     - SAVE[0], SAVE[1]
   * - SAVEB
     - SAVEB
     - SAVEB[0], SAVEB[1]
   * - CLAMP
     - CLAMP
     - CLAMP[0], CLAMP[1]
   * - KAPWR
     - KAPWR
     - KAPWR
   * - VGND
     - VGND
     - VGND
   * - VPWR
     - VPWR
     - VPWR
   * - Q
     - Q[0] to Q[3]
     - Q[0] to Q[7]

5. Baseline layout
==================

5.1 Placement
-------------

ir_dffp_c2mos_1 is drawn at the kit's 0.46 um gate pitch, with the 22
transistors in two diffusion islands, each shared by the n row and the p row.
Two islands are the fewest that the netlist allows, because VPWR and three
output nodes (mb, clkb and Q) end an odd number of p devices. The islands
read, from left to right, with gate signals in bars and the p-half signal first
at a cut column:

.. code-block:: text

   island A  mb |m| VPWR |D| a1 |CLK,CLKB| m |CLKB,CLK| a2 |mb| VPWR
   island B  CLKB |CLK| VPWR |mb| a3 |CLKB,CLK| n |CLK,CLKB| a4 |Q| VPWR |n| Q

Gates are 0.46 apart across a contacted node, 0.48 or 0.51 beside a cut gate,
and 0.69 or 0.775 across the output node between the two cut gates of a pair.
Island A spans x 1.945 to 4.91 and island B x 5.18 to 8.49. The logic lies
around the CLK track, so that the clock wires are short, and the D wire is 2.1
um long. The Q wire runs 10.0 um on met1 from the slave feedback gate to the
fixed Q pin.

5.2 Rows and tracks
-------------------

The baseline uses the rows below inside the frame. They are the baseline's own
and are not frozen.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Use
   * - ndiff, y 0.235 to 0.655
     - nfets, W 0.42, contacts at y 0.445
   * - pdiff, y 1.78 to 2.48
     - pfets, W 0.70, contacts at y 1.925 and 2.335 on output nodes, at y
       2.335 alone on VPWR nodes
   * - Poly pads, y 0.94
     - the n half of a cut gate, and the gates of m, CLK at the clock
       inverter and Q
   * - Poly pads, y 1.40
     - the gates of mb and n
   * - Poly pads, y 1.46
     - the p half of a cut gate, 0.33 wide, and the gate of D
   * - met1, y 0.55
     - CLKB to the outer cut gates, by li along the gate over the channel
   * - met1, y 0.94
     - m, then CLK to the inner cut gates and the clock inverter, then Q to
       its pin
   * - met1, y 1.33
     - mb, then n
   * - met1, y 1.72
     - D from its pin, then CLKB to the inner cut gates
   * - met1, y 2.11
     - CLK to the outer cut gates, by li along the gate over the channel

A poly pad keeps 0.235 from p-diffusion (licon.9 with psdm.5a), which sets the
high pad row at 1.46 and makes the p-half pad of a cut gate 0.33 wide, so that
it keeps 0.21 of poly from the low pad below it. The output node between two
cut gates joins its n and p contacts with an li column, and at an island end
that column steps 0.11 outward, clear of the end gate's pad.

5.3 Density
-----------

The table below compares the baseline at the former 0.92 um gate pitch with
the redrawn one, and both with the kit's dfxtp_1. Wiring capacitance is the sum
of the coupling capacitors in the netlist that `signoff extract` writes, which
signoff reports as ir_dffp_c2mos_1.wiring_fF. Diffusion area is the sum of AD
and AS over the devices of the same netlist. Each row comes from one run of
signoff 1.6c, `signoff extract signoff/retention.toml ir_dffp_c2mos_1
sky130_fd_sc_hd__dfxtp_1`, on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 34 30 18 18

   * - Layout
     - Run
     - Wiring capacitance (fF)
     - Diffusion area (um2)
   * - ir_dffp_c2mos_1 at 0.92 um pitch
     - commit 2ac4bec
     - 18.25
     - 10.14
   * - ir_dffp_c2mos_1 at 0.46 um pitch
     - commit 90aca65
     - 14.61
     - 5.18
   * - sky130_fd_sc_hd__dfxtp_1
     - either run, the kit's layout
     - 11.54
     - 5.00

A drawn 0.70 um pfet had 0.27 um2 of drain area between two gates and 0.37 um2
at an island end. It now has 0.109 um2 on a contacted node shared by two gates,
0.116 to 0.126 um2 on an uncontacted series node, 0.189 to 0.219 um2 on the
output node between two cut gates and 0.196 um2 at an island end. The redrawn area was
checked by hand from the drawing: each island's diffusion length times 1.12 um
of n and p width, less 0.15 um of gate per column, gives 2.481 um2 for island
A and 2.699 um2 for island B, 5.180 um2 in all, as extracted. The wiring
capacitance that remains is mostly the frame's own. KAPWR (its met3 track and
n-well) carries 4.90 fF, 3.39 fF of it to VGND, and the SLEEP and SLEEPB
tracks, which the baseline leaves unconnected, carry 0.76 fF.

6. Stick plans
==============

6.1 Method
----------

Each variant was planned as one row of pfets in the n-well and one row of nfets
below it, with a poly column shared by a pfet and an nfet where both take the
same gate signal and cut in two where they do not. The p row is the longer row
in every sleep-embedded variant, so its length sets the width. The length of a
row of k gates in one diffusion island at the kit's 0.46 um gate pitch is k
times 0.46 plus 0.25 for the contacts at its ends, and each further island adds
0.27 of spacing. A node between two series gates that needs no contact saves
0.10. The tap column breaks the p row for 0.44 more than an ordinary island
spacing, and the slice edges take 0.27 in all.

6.2 Device counts
-----------------

The counts below are by role. A path is one of the seven pull-up and pull-down
pairs of the C2MOS register (clock inverter, master input, master inverter,
master feedback, slave input, slave inverter and slave feedback).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 44

   * - Group
     - pfets
     - nfets
     - Content
   * - Baseline paths
     - 11
     - 11
     - four clocked stages of two and two, three inverters
   * - Sleep devices, sleep-embedded
     - 14
     - 7
     - P0 (SLEEPB) and P1 (hvt, SLEEP) per path, N0 (SLEEP) per path
   * - State-saving gate
     - 1
     - 2
     - hvt pfet and two stacked nfets between N and S
   * - Reading inverter and pull-up
     - 2
     - 2
     - hvt inverter on VPWR with a stacked pull-down, hvt pull-up with L 0.35
   * - Header-gated slave on KAPWR
     - 8
     - 16
     - NAND of CLK and SLEEPB with its inverter, slave stages with every
       pull-down a stacked pair, all on KAPWR (it replaces the baseline's
       slave, 5 pfets and 5 nfets)
   * - Sleep buffer
     - not yet
     - not yet
     - paths from A to the five tracks, counted when the buffer is planned

The gate between N and S takes SAVE on its pfet and SAVEB on its nfets, and
N0 of the two stages on N takes CLAMP. These three tracks come from the
column's buffer, so the slice holds no control of its own (review DR22).

6.3 Widths
----------

The estimated length of the longer row of each variant is given below, with the
common frame width of 18.40 um. Taps and edges are included.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 12 14 28

   * - Variant
     - pfets
     - nfets
     - Islands in the longer row
     - Longer row (um)
     - Columns
   * - ir_dffp_c2mos_1 as drawn
     - 11
     - 11
     - 2
     - 6.5
     - 15 used of 40, at a 0.46 um gate pitch
   * - ir_dffp_sleep_1 as drawn
     - 28
     - 22
     - 6 (p row)
     - 17.99
     - 40, 0.085 um to spare before the tap column
   * - ir_dffp_header_1
     - 14
     - 22
     - 3 (n row)
     - 11.1
     - 25
   * - ir_sleepbuf_1
     - not yet
     - not yet
     - not yet
     - not yet
     - not yet

The drawn baseline is 0.4 um longer than its stick estimate of 6.1 um, because
its four cut gates need room for two pads each and their output nodes need li
columns between the pad rows (section 5). The sleep-embedded slice is
described as drawn in section 6.4. Its first stick plan counted 33 pfets in
five islands with the gate control in every bit, and it did not fit (review
DR22).

6.4 Sleep-embedded slice as drawn
---------------------------------

The devices of ir_dffp_sleep_1 are placed by magic/ir_dffp_sleep_1.tcl, and
those left of the tap column are wired. The drawing passes Magic's full DRC
rules. The devices right of the tap column are placed but not wired, so the
slice is not a cell of the library yet and is not in signoff's cell list.

Each path keeps its sleep devices beside its logic, so that P1 sits next to
the pull-up's lower node. That node has a second contact at the island end,
joined by met1 along the p row. The clocked devices of the master and slave
stages sit at the outer ends of their islands, and in both slave stages the
clocked device of each stack sits at the rail, as the schematic lists them.
The table below gives the p row island by island, from the left edge.

.. list-table::
   :header-rows: 1
   :widths: 30 18 10 42

   * - Island
     - x (um)
     - Gates
     - Chain
   * - Clock inverter
     - 0.18 to 1.86
     - 3
     - P0, clock pfet, P1, CLKB
   * - Master input and feedback
     - 2.13 to 6.49
     - 8
     - CLK and D stack, P0, P1, m, P1, P0, MB and CLKB stack
   * - Master inverter
     - 6.83 to 8.51
     - 3
     - P0, pfet on m, P1, MB
   * - Slave input and feedback
     - 8.83 to 13.13
     - 8
     - MB and CLKB stack, P0, P1, n, P1, P0, CLK and Q stack
   * - Gate, pull-up and slave inverter
     - 14.14 to 16.68
     - 4
     - n, gate pfet (hvt), s, pull-up (hvt, L 0.35), VPWR, pfet on s, P1, Q
   * - Reading inverter
     - 16.95 to 18.17
     - 2
     - r, reading pfet (hvt), VPWR, P0 of the slave inverter

The clock inverter's CLKB column faces the first master cut gate and feeds
its n half by li. The last master cut gate and the first slave cut gate each
take one pad past their own gate, so that the CLK and CLKB stacks of a cut
gate stand at different x. Only two met3 tracks fit in the supply via
column, and they carry CLKB and SLEEP. The wiring left of the tap column
uses the levels below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Level
     - Use
   * - met1, y 0.505
     - n-row nodes (clkb, m, mb and n), with m taken on by li to the
       gate of the master inverter
   * - met1, y 0.94
     - D at its gate, mb from the master inverter to both stages on mb
   * - met1, y 1.46
     - CLK from its track to the clock inverter and both master cut gates
   * - met1, y 1.83
     - SLEEPB from its track to every P0
   * - met1, y 2.20
     - the second contact of each pull-up's lower node
   * - met2, y 2.04 to 2.18
     - D from its stub over the pad rows
   * - met3, y 0.765
     - CLKB from the clock inverter to the four cut gates
   * - met3, y 1.655
     - SLEEP from its track to every P1, then CLAMP from the slave N0 pair
       to the tap column
   * - met3, y 2.365
     - CLK from its track to both slave cut gates, outside the supply via
       column

Five nets still have to reach the devices right of the tap column: n, Q,
SLEEP, SLEEPB and CLAMP. Between the tap column and the CLAMP track (x 13.80
to 15.48) met2 cannot cross the SAVE, SAVEB and CLAMP tracks, and met3 keeps
0.30 from the KAPWR track, so all five and the local wiring of the devices
under the tracks must share met1 there. Beside the KAPWR stack the tap column
leaves met1 only at y 0.435 to 1.46 and 2.0 to 2.34, and these levels do not
line up with the gaps between the SAVE and SAVEB vias and the pad contacts of
the gate devices as placed. The right of the tap column is therefore to be
placed again, with devices that need no met1 under the three tracks. Poly
can also cross the tap column between the two taps (y 0.92 to 1.45), and met2
can cross it below y 1.365.
