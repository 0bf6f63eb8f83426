.. ===========================================================================
.. block.rst   routed accumulator block on two register columns
.. ===========================================================================

=============
Routed block
=============

---------
1. Design
---------

The block acc8 accumulates an 8-bit sensor sample. Its eight state bits are
two baseline register columns (ir_col4_c2mos), instanced by name in the
Verilog and placed as fixed macros, and its logic is the kit's
sky130_fd_sc_hd cells after synthesis. On each rising edge of clk the state
takes the sum of the state and the sample when load is high, the sample alone
when clear is high, and keeps its value otherwise. The sum wraps at 8 bits.
The baseline slice leaves the columns' SLEEP, SLEEPB, SAVE, SAVEB and CLAMP
tracks unused. They are tied to their inactive levels by
sky130_fd_sc_hd__conb_1 cells, with SLEEP, SAVE and CLAMP low and SLEEPB and
SAVEB high.

The ports are given below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - clock, rising edge, period 10.0 ns in the SDC
   * - load
     - input
     - adds the sample to the state at the next edge
   * - clear
     - input
     - loads the sample at the next edge, and takes precedence over load
   * - sample[7:0]
     - input
     - sample to add
   * - acc[7:0]
     - output
     - state, straight from the columns' Q pins
   * - VDD, VSS
     - supply
     - met5 pins of the power grid

The SDC budgets 20% of the period for the outside world on every input and
output port. The columns' KAPWR is joined to VDD, because this block has no
gated domain.

--------
2. Flow
--------

``make block`` runs the installed OpenROAD-flow-scripts on the platform
sky130hd, with the column's LEF, tt Liberty and GDS added to the platform's
own. The flow runs on two cores, under ``taskset -c 0,1`` and with NUM_CORES
set to 2. Any change to a file under block/, to the column's LEF, GDS or
Liberty reruns the whole flow from an empty work folder, because the flow's
steps do not depend on the scripts that they source. The make variable
BLOCK_LIBERTY names the column's Liberty and defaults to the committed tt
library. The flow first checks that the LEF, the Liberty and the GDS each
hold the column, and that the LEF makes it CLASS BLOCK.

The outputs below are written under build/block.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Content
   * - acc8.odb, acc8.gds
     - the flow's final database and GDS
   * - logs/, reports/, results/
     - the flow's own logs, reports and results

The project's scripts enter the flow at the steps below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Script
   * - Macro placement
     - block/macro_place.tcl places the columns from block/columns.txt
   * - Taps
     - block/tapcell.tcl cuts the rows with the columns' halo and taps every
       row piece that the tapcell command leaves bare
   * - Power grid
     - block/pdn.tcl defines the core grid and one grid for each column
   * - After the grid
     - block/post_pdn.tcl repairs each column's grid and checks it for
       shorts

-------------
3. Placement
-------------

The die is 71.76 by 68.00 um and the core spans x 5.52 to 66.24 and y 5.44
to 62.56, in rows of the unithd site. The columns are placed as listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 20 25

   * - Instance
     - x (um)
     - y (um)
     - Orientation
     - Bits
   * - column_low
     - 14.72
     - 27.20
     - R0
     - acc[3:0]
   * - column_high
     - 42.32
     - 27.20
     - R0
     - acc[7:4]

A column must lie in the core on the site grid, with its bottom edge on a row
edge that carries VGND, and in R0 or MX, which keep its supply via column and
its KAPWR track at their x. Its bottom edge must also lie at y 27.20 plus a
multiple of 10.88 um, where the core grid's met5 crosses it with both
supplies (section 4). Every column of the design must be in the table and
every column of the table in the design, and the placement script moves none
of them if any is refused.

Each column has a halo of 4 sites (1.84 um) on every side, which the rows
and the core grid keep clear. The flow's MACRO_PLACE_HALO reaches only the
macro placer, which leaves fixed macros alone, so the halo is given to the
tapcell command and to each column's grid. The tapcell command places taps
on one grid over the core and leaves a row piece beside a column bare when
no point of that grid falls in it. Each bare piece then gets taps at the
centres of equal parts no wider than twice the tap distance of 14 um.

--------------
4. Power grid
--------------

The core grid is given below. Offsets are those of add_pdn_stripe.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Layer
     - Width (um)
     - Pitch (um)
     - Offset (um)
     - Use
   * - met1
     - 0.48
     - 5.44
     - 0
     - rails along the rows
   * - met4
     - 1.60
     - 27.14
     - 13.57
     - straps
   * - met5
     - 1.60
     - 10.88
     - 1.92, spacing 3.84
     - straps, VSS 1.92 um and VDD 7.36 um above a column's bottom edge

Each column has a grid of its own, with the met4 straps below. Their x is
the strap's centre from the column's left edge, and each runs the column's
height. The VPWR and VGND straps lie in the supply via column (Slice frame,
section 3.2), and the KAPWR strap covers the KAPWR track.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - Strap
     - Centre x (um)
     - Width (um)
     - Connections
   * - VPWR
     - 1.96
     - 1.60
     - via stacks onto the VPWR rails, via4 to met5 VDD
   * - VGND
     - 4.94
     - 1.60
     - via stacks onto the three VGND rails, via4 to met5 VSS
   * - KAPWR
     - 13.57
     - 1.20
     - via3 along the KAPWR track, via4 to met5 VDD

A met4 strap narrower than about 1.2 um takes no via4 from pdngen
(PDN-0110), which sets the KAPWR strap's width. pdngen also drops its own
stacks onto the VPWR rails under the KAPWR strap and cannot place a via1 on
the half rails at the column's bottom and top edges. The script after the
grid therefore removes every VPWR shape under the KAPWR strap, so that the
KAPWR track reaches the grid through its own strap alone, and copies the
stack of the inner VGND rail onto each edge rail. A copied stack is centred
on the edge, so its met1 to met4 pads reach 0.24 um into the halo. The
script fails if a column has no KAPWR strap over its track, or if the strap
is left without a via3 onto the track.

A via stack on a rail leaves met2 and met3 pads, and the router reports no
violation where such a pad meets a column's track. After the repair the
script therefore fails on any supply shape that touches a column pin of
another net. The flow's final report also checks that every supply pin
reaches the grid (PSM-0069).

----------
5. Results
----------

The figures of this section come from the run of 2026-12-20T19:24Z, ``make
block`` with an empty build/block and the committed tt Liberty
iron_retain__tt_027C_1v80, whose column tables the block uses. The flow ran
on cores 2 and 3, with ``BLOCK_TASKSET="taskset -c 2,3"`` on the make command
line, and its steps took 61 s.

The block holds the cells below.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Cell
     - Count
     - Use
   * - ir_col4_c2mos
     - 2
     - state
   * - sky130_fd_sc_hd__fa_1
     - 6
     - adder
   * - sky130_fd_sc_hd__nand2_1
     - 8
     - logic
   * - sky130_fd_sc_hd__inv_1
     - 7
     - logic
   * - sky130_fd_sc_hd__o21ai_0
     - 7
     - logic
   * - sky130_fd_sc_hd__mux2i_1
     - 5
     - logic
   * - sky130_fd_sc_hd__mux2_2, a21boi_1, a32o_1, nor2b_1, nor3b_1,
       o211ai_1, o221a_1, o22a_1
     - 1 each
     - logic
   * - sky130_fd_sc_hd__clkdlybuf4s50_1
     - 18
     - port buffers
   * - sky130_fd_sc_hd__clkbuf_8
     - 3
     - clock tree
   * - sky130_fd_sc_hd__conb_1
     - 10
     - ties of the five sleep tracks, one for each column pin
   * - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 56
     - taps, 18 of them in bare row pieces
   * - sky130_fd_sc_hd__fill_1, fill_2, fill_4, fill_8
     - 62, 63, 54, 158
     - fill

The figures of the run are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Die area
     - 4879.7 um2
   * - Core area
     - 3468.3 um2
   * - Cell area, fill excluded
     - 1061.0 um2 (columns 400.4 um2, kit cells 660.6 um2)
   * - Utilisation of the core
     - 30.6%
   * - Worst setup slack at tt, period 10.0 ns
     - 5.04 ns, from sample[0] to D of column_high
   * - Worst setup slack between registers
     - 6.90 ns
   * - Worst hold slack at tt
     - 0.48 ns
   * - Routed wire length
     - 1446 um (met1 581, met2 734, met3 130)
   * - Routing and antenna violations
     - none

------------
6. Sign-off
------------

signoff judges the block through its routed check, which takes a block whose
only library cells are columns. It reads the database and the final GDS from
the lines below in the sign-off configuration.

.. code-block:: toml

   [routed]
   odb = "build/block/acc8.odb"
   gds = "build/block/acc8.gds"

On the run of section 5 the routed check passed with the items below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Result
   * - uses/ir_col4_c2mos
     - the columns are as now drawn
   * - lvs
     - 772 devices match
   * - drc/Magic
     - no violation
   * - drc/KLayout
     - no violation

The block was also tried as a listed cell, with the final GDS as its layout
and a CDL of the final netlist as its schematic. DRC passed, but LVS found
each of the 19 signal ports on a net of its own. The flow's GDS gives a
signal port only a label and a shape on the pin layer of met2 or met3 at the
die's edge, and Magic extracts no metal under the label. The routed check is
therefore the block's route, and no netlist is written for it.

The fault tests/faults/block_no_kapwr_strap.patch leaves out the KAPWR strap
of column_high. The grid repair script after pdngen then stops the flow
(column column_high has no KAPWR strap over its track), so no GDS is
written. signoff's faults check takes a build that refuses a fault only as a
command with the text that it prints, as below.

.. code-block:: toml

   [[fault]]
   name    = "block_no_kapwr_strap"
   patch   = "tests/faults/block_no_kapwr_strap.patch"
   command = "make block"
   says    = "has no KAPWR strap over its track"

Before the script checked for the strap, the same fault was stopped by the
flow's final report on PSM-0069, and a GDS written from that run's final
database failed the routed LVS, with the n-well of column_high on a net of
its own (44 pfet bodies missing from VDD). That run is not part of CI.
