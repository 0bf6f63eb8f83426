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

The width was set from the stick plan of the sleep-embedded slice in section 5,
the widest variant. The numbers in sections 2 to 4 are frozen. Coordinates are
in microns from the lower left corner of the slice boundary, with the slice in
R0.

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
   * - Site
     - unithd, symmetry X Y
     - LEF class CORE for a slice, BLOCK for a column
   * - VGND rail
     - met1, y -0.24 to 0.24, full width
     - li under it, y -0.085 to 0.085, full width
   * - VPWR rail
     - met1, y 2.48 to 2.96, full width
     - li under it, y 2.635 to 2.805, full width
   * - CLK track
     - met2, 0.14 wide, centre x 6.21
     - y 0 to 2.72
   * - SLEEP track
     - met2, 0.14 wide, centre x 7.13
     - y 0 to 2.72
   * - SLEEPB track
     - met2, 0.14 wide, centre x 7.59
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
   * - N-well
     - y 1.305 to 2.91, x -0.19 to 18.59
     - tied to KAPWR, never to VPWR

Every met2 track and stub centre lies on the kit's met2 grid (0.23 plus a
multiple of 0.46), so that a router reaches them on its own tracks.

3. Rules of the frame
=====================

3.1 Rails and contacts
----------------------

The rules below keep a slice clean beside itself, beside its mirror image and
beside the kit's cells in rows that share rails.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Subject
     - Rule
   * - Rail contacts
     - An mcon on a rail is placed only at a site column centre (x = 0.23 plus a
       multiple of 0.46), where the kit's cells place theirs, because two
       contacts of neighbouring rows on one rail must either coincide or keep
       0.19 apart.
   * - Li near the rails
     - Li of any other net stays between y 0.255 and 2.465, 0.17 clear of the
       rail li that every kit cell draws along its whole width.
   * - Inner metal at the sides
     - No inner li, met1 or met2 reaches a side edge. Only the rails and the
       n-well cross the sides.
   * - Implants
     - nsdm covers y -0.19 to 1.015 and psdm covers y 1.355 to 2.91 over the
       whole width, as in the kit's cells, except in the tap column, which
       carries the kit tap's arrangement (nsdm y -0.19 to 0.19 and 1.395 to
       2.53, psdm y 0.19 to 0.975 and 2.53 to 2.91). Magic writes them from
       mask hints in the .mag file.
   * - Threshold implant
     - No hvtp band is drawn across the frame. A slice with pfet_01v8_hvt
       devices draws hvtp over them alone, at least 0.38 from the side edges.
   * - Marker
     - No areaid.sc is drawn, so the least transistor width is 0.42.

3.2 Wells and taps
------------------

Every slice ties its own wells.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Subject
     - Rule
   * - P-tap
     - psubdiff at x 13.485 to 13.655, y 0.32 to 0.845, with its contact 0.12
       from both ends, tied to the VGND rail through li and an mcon at x 13.57.
   * - N-tap
     - nsubdiff at x 13.485 to 13.655, y 1.525 to 2.40, with two contacts 0.12
       from the ends, tied to the KAPWR track through li, mcon, via1 and via2
       stacked at (13.57, 2.195).
   * - Tap reach
     - Every diffusion lies within 15 um of a tap of its well, so a slice needs
       no tap cell beside it.
   * - Supply order
     - KAPWR rises first and falls last, and VPWR never exceeds KAPWR by more
       than 0.3 V, because every p-diffusion on VPWR sits in a KAPWR well.

3.3 Wells beside other cells
----------------------------

The n-well of a slice extends 0.19 past both side edges and 0.19 past the VPWR
edge, so that the wells of neighbouring slices merge. A kit cell placed against
a slice merges its VPWR-tied n-well with the slice's KAPWR-tied one in the same
way. For a column whose VPWR and KAPWR are both always on, this only joins two
supplies at one potential. For a column whose VPWR is gated, it would feed the
gated VPWR from KAPWR through the well and the kit's taps, and VPWR would not
collapse in sleep.

A column whose VPWR is gated must therefore keep at least 1.27 um, the n-well
spacing, between its KAPWR-tied n-wells and any other n-well on every side.
Until a well end slice exists, this is a placement halo of 1.46 um from each
side edge (1.27 um beyond the 0.19 um overhang). A 4-bit column ends in VGND at
both its bottom and top edges, where the nearest n-well of a column ends 1.305
um inside the edge. A column of an odd number of slices ends at a VPWR edge and
needs the halo there too. The check of one header-gated column placed beside
kit rows is planned with that column.

3.4 Pins and ports
------------------

Every slice has the ports below, labelled on metal in its top cell. The
baseline leaves SLEEP and SLEEPB unconnected, and the sleep buffer has A in
place of D and no CLK or Q.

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
   * - KAPWR
     - inout
     - met3
     - the whole KAPWR track
   * - VGND
     - inout
     - met1
     - the VGND rail
   * - VPWR
     - inout
     - met1
     - the VPWR rail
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
MX with its VPWR rail shared with bit 0, and so on. It is 18.40 by 10.88 um.
VGND lies at y 0, 5.44 and 10.88, and VPWR at y 2.72 and 8.16. These rail pieces
are joined by the level above, as a row cell's rails are. CLK, SLEEP, SLEEPB and
KAPWR are each one piece over the whole column. The ports are CLK, D[0] to
D[3], SLEEP, SLEEPB, KAPWR, VGND, VPWR and Q[0] to Q[3].

5. Stick plans
==============

5.1 Method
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

5.2 Device counts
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
   * - Break-before-make control
     - 4
     - 4
     - SLEEPn = not SLEEP, X = NAND(SLEEPn, SLEEPB) with a slow stacked
       pull-down that sets the wake delay, SAVE = not X; the gate's pfet takes
       X and its nfets take SAVE
   * - Reserve on N
     - 1
     - 1
     - an inverter of SAVE that drives N0 of the two stages on N, so that they
       switch only after the gate is off (second reading of the plan, case S3)
   * - Header-gated slave on KAPWR
     - 8
     - 16
     - NAND of CLK and SLEEPB with its inverter, slave stages with every
       pull-down a stacked pair, all on KAPWR (it replaces the baseline's
       slave, 5 pfets and 5 nfets)
   * - Sleep buffer
     - 6
     - 12
     - two paths from A to SLEEP and SLEEPB, pfets in three fingers and nfets
       in stacked pairs

5.3 Widths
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
     - 12.3
     - 30 used of 40, at a 0.92 um gate pitch
   * - ir_dffp_c2mos_1 at 0.46 pitch
     - 11
     - 11
     - 2
     - 6.1
     - 14
   * - ir_dffp_sleep_1
     - 33
     - 27
     - 5 (p row)
     - 18.0
     - 40
   * - ir_dffp_header_1
     - 14
     - 22
     - 3 (n row)
     - 11.1
     - 25
   * - ir_sleepbuf_1
     - 6
     - 12
     - 2 (n row)
     - 6.4
     - 14

The sleep-embedded p row is built from two islands of eight gates (each
clocked pair shares its output node, with P1 of both stages on either side of
it and P0 at the two ends), one island of the three inverters' pull-ups and
sleep devices, and two islands of the latch and its control. Its 33 gates come
to 15.18 um at 0.46 pitch. The four uncontacted series nodes save 0.40 um, the
longer pull-up adds 0.20 um, the five islands add 2.33 um, the tap column 0.44
um and the edges 0.27 um, so 18.02 um in all, 39.2 columns. The common width is
therefore 40 columns, which is also the plan's limit. It leaves 0.38 um, less
than one gate, so P1 can be drawn wider than 0.42 um only by folding it into a
gate position that the estimate spends on an island break.

The baseline is drawn at a 0.92 um gate pitch because the frame gives it the
room. Its wiring then needs only li and five met1 tracks, and every contact
lies on a site column centre.

5.4 Tracks and contact rows of the baseline
-------------------------------------------

The baseline uses the rows below inside the frame. They are the baseline's own
and are not frozen.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Use
   * - ndiff, y 0.27 to 0.69
     - nfets, W 0.42
   * - pdiff, y 1.77 to 2.47
     - pfets, W 0.70
   * - Poly contacts, y 0.965
     - gates of the n half of a cut poly column, and any full column
   * - Poly contacts, y 1.445
     - gates of the p half of a cut poly column, and any full column
   * - met1, y 0.595
     - m, and CLK to the n-half gates
   * - met1, y 0.965
     - CLKB to the n-half gates, and Q
   * - met1, y 1.445
     - D, and CLKB to the p-half gates
   * - met1, y 1.815
     - mb, and n
   * - met1, y 2.185
     - CLK to the p-half gates

The two chains of the baseline are, from left to right, with gate signals in
bars and the p-half signal first at a cut column:

.. code-block:: text

   chain 1  mb |m| VPWR |D| a1 |CLK,CLKB| m |CLKB,CLK| a2 |mb| VPWR |CLK| CLKB
   chain 2  VPWR |mb| a3 |CLKB,CLK| n |CLK,CLKB| a4 |Q| VPWR |n| Q
