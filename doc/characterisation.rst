.. ===========================================================================
.. characterisation.rst   Liberty and Verilog views of the slices
.. ===========================================================================

================
Characterisation
================

---------
1. Method
---------

Every Liberty figure is simulated with ngspice 45 on the netlist that
``signoff extract signoff/retention.toml CELL`` writes from the drawn layout,
with the kit's combined device models (``libs.tech/combined``) in the section
of the corner's process. ``make lib`` runs ``tclsh char/char.tcl`` on every
characterised cell, the baseline slice ir_dffp_c2mos_1 and the 4-bit column
ir_col4_c2mos, and it writes one library per corner into build/lib. The
committed copies under lib/ are written by ``make update-lib``, which also
writes the Verilog models from them.

Each cell at each corner is characterised by two ngspice processes, each in
a run folder of its own under build/char/CELL/CORNER/. The first is a
session (``char/session.tcl``) that keeps one ngspice open in pipe mode,
loads the cell's bench once and runs the delay, constraint and pin tables
in turn, each from a template in char/templates. The second is a deck of
copies of the cell, one for each leakage state, which needs nodesets of its
own. Loading the kit's models takes about 6 s, so each process loads them
once. Every ngspice runs one thread with a fixed random seed, and the
processes share the cores through a pool whose size is a count (``make lib
JOBS=N``, 2 by default). A column's session starts after its slice's,
because its constraint searches start from the slice's results.

The corners are read from the locked limits file and are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - VDD
     - Temperature
     - Library
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - iron_retain__tt_027C_1v80
   * - ss_hot
     - ss
     - 1.62 V
     - 125 C
     - iron_retain__ss_125C_1v62

--------------
2. Definitions
--------------

Inputs are straight ramps, so a transition of T between 20% and 80% is a
ramp of T / 0.6 from rail to rail. Delays are taken between the 50% points,
and transitions between 20% and 80%. Supply energy and leakage count every
power pin of the cell (VPWR and KAPWR) and never the input sources. The
figures are defined below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - Clock-to-Q
     - CLK rising to Q, rising and falling, over CLK transitions of 0.01,
       0.04, 0.12, 0.4 and 1.2 ns and loads of 0.5, 2, 6, 15 and 40 fF. D
       moves with CLK low, half a clock phase before the edge. Each event has
       a window of its own, and Q must lie within 10% of its rail at the end
       of every window. The run at the first load also holds Q high over a
       clock cycle for the clock energies, and the runs at the other loads
       leave that cycle out.
   * - Setup, hold
     - The least offset between the 50% points of D and CLK at which Q takes
       the right value and its clock-to-Q stays within 1.1 times the settled
       value, for D rising and falling, with 2 fF on Q. The tables hold CLK
       transitions of 0.01, 0.03, 0.08, 0.15, 0.25, 0.4, 0.6, 0.9 and 1.2 ns
       and D transitions of 0.01, 0.35 and 1.2 ns, so they span the pins'
       max_transition and a timer never extrapolates them (section 6). The
       settled value is the clock-to-Q with D moved 1.5 ns before the clock,
       at the far end of the search range of 1.5 ns on either side of it. It
       is taken once for each CLK transition and each edge of Q, at a D
       transition of 0.05 ns, and the hold tables take it from the setup
       table whose Q moves the same way. Each run clocks in the starting
       level with a 1 ns CLK pulse, moves D at least 1.5 ns later and reads
       Q 1 ns after the last edge. The search is described in section 2.2.
   * - Pin capacitance
     - Charge taken from the input's source over a 0.1 ns edge, divided by
       VDD. D is taken with CLK low and with CLK high, and the greater is
       published. CLK is moved with D equal to the stored value.
   * - Leakage
     - Power drawn from the supplies at an operating point, one value for
       each of the eight states of CLK, D and the stored value, with gmin set
       to 1e-18 S. Every state is a copy of the cell on its own supply, held
       in its state by nodesets on the latch nodes, and its Q must lie at the
       stored level. cell_leakage_power is the mean of the eight states.
   * - Internal energy
     - Supply energy of an event's window less the mean leakage over the
       window. The CLK groups hold a clock edge that does not move Q, the D
       groups a D edge with CLK low. The Q group holds a clock edge that
       moves Q, less the energy of the clock edge alone and, for a rising Q,
       less the load's C times VDD squared. The D groups carry the condition
       !CLK, because a D edge with CLK high moves only the master's input
       stage and costs about 0.7 fJ for a rise and a fall at tt.

2.1 Columns
-----------

A column is characterised on its own extracted netlist, with its four bits
in the same state in every run. One source drives D of every bit, and each
output has its own load. The figures of a column follow from the rules below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - Clock-to-Q
     - One table for each output, from the same run.
   * - Setup, hold
     - One search for all four bits, in which an offset works only where
       every bit works, starting from the slice's same point. Every D bit
       carries the same table.
   * - Pin capacitance
     - Each D bit is fed through a 0 V sense source of its own, so its charge
       is its own. CLK carries the whole column.
   * - Leakage
     - The whole column in each of the eight states, every bit alike.
   * - Internal energy
     - The CLK groups hold the whole column's clock energy. A D or Q event of
       the run moves all four bits, so each D and Q bit carries a quarter of
       the event's energy, after the clock energy and the loads are taken off.

The Liberty writes the column's D and Q as buses of type bus_4 with an
ff_bank of four bits.

2.2 Constraint search
---------------------

The search keeps the least offset at which the cell works and the greatest
at which it fails, and it ends when the two lie within 1 ps. It reads the
degradation of each run, the worst ratio of clock-to-Q to its settled value
over the outputs. The excess of the degradation over 1 grows about
exponentially towards the boundary, so each estimate of the boundary is a
straight line through the logarithm of the excess of two runs. Runs whose
excess is under 0.002 are not used for it, because there the simulator's
noise dominates. An estimate that cannot be made, or that falls outside the
bracket, gives way to halving, and so do three estimates in a row that do
not halve the bracket. After two estimates that fell on the same side of
the boundary, the next run goes past the estimate by the last step. An
estimate within 0.5 ps of an end is moved to 0.99 ps from that end, and a
bracket under 2 ps is halved, so that a good estimate closes the bracket
with the next run.

Each point starts from a guess. The points of a table are taken in the
order of its indices, and a point's guess is the points already found,
extended along both indices, or along the data transition by the step that
the partner table (setup rising for setup falling, hold rising for hold
falling) took there. The first point of a table starts from the partner's,
and the first point of the first table from 0 ps. A column's points start
from its slice's same points, because its bits are copies of the slice.
The probes first stay within 0.25 ns of the guess, stepping away from it by
20 ps (50 ps at a table's first point, 1 ps at a column's), four times
further at each step, and they widen to the ends of the full range only
where that narrow bracket does not hold the boundary. A neighbour's slope
of the logarithm of the excess gives the first estimate from a single run.

The parameters are given below. A point that needs more runs than the
limit stops the build.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Parameter
     - Value
   * - Full range
     - -1.5 to +1.5 ns
   * - Tolerance
     - 1 ps
   * - Runs of one point, at most
     - 20
   * - Degradation at the boundary
     - 1.1
   * - Narrow bracket around the guess
     - 0.25 ns on either side

A point's value lies between its boundary and 1 ps above it, and which
point in that interval it takes depends on the guesses. The guesses are
fixed for a given set of cells, so ``make lib`` is repeatable, but a column
characterised without its slice can differ from one characterised with it
by up to 1 ps.

------------------------------------
3. Checks that stop the build
------------------------------------

A characterisation either writes a complete library or stops with a message
that names the run and its log. It stops on any of the conditions below.

* ngspice exits with an error, or cannot be started.
* The log holds an error, a failed measure, a time step too small, or no
  convergence.
* An analysis ran at a temperature other than the corner's, or none ran.
* A value is missing, printed twice, or not a number.
* A search finds no failing offset, the far end of its range fails, or its
  bracket is still wider than 1 ps after 20 runs.
* A session cannot start ngspice, ngspice ends before a table is done, or a
  reply holds a command that ngspice does not know.
* Q had not settled at the end of a window, a leakage state was not kept, or
  a leakage or a charge has the wrong sign.
* A table does not match its indices.

-------------------
4. Verilog models
-------------------

The function of each model is written by hand in char/models/CELL.v. The
script ``tclsh char/specify.tcl`` fills in its specify block from the
committed typical library and writes cells/CELL/CELL.v, which marks itself as
generated. The clock-to-Q delays are the table entries nearest a 0.1 ns
transition and a 5 fF load, and each setup and hold limit is the greatest
entry of its table. The column's model is a 4-bit register with one path and
two setup and hold checks for each bit, taken from the column's own tables.
signoff's liberty check requires the delays of a cell's model to come from
that cell's Liberty, so the column model does not instance the slice model.

------------------------------------
5. Column data energy, second source
------------------------------------

Each D bit of the column holds 39.06 fJ at tt in its Liberty (rise and fall
together, at a 10 ps transition). While the D groups carried no condition,
signoff's arcs check was free to move D with CLK high and found 0.66 to 0.79
fJ, so the item was listed as open. With the condition !CLK the check finds
39.27 to 39.47 fJ at tt and 32.64 to 32.72 fJ at ss_hot, where the Liberty
holds 32.57 fJ.

``make column-energy`` is a second source. It runs the extracted column at
tt with CLK low and D[0] alone rising and then falling at a 0.04 ns
transition, with the other bits held at 0, and compares the supply energy of
each window, less leakage, with the D[0] rise_power and fall_power of the
committed typical Liberty. Each edge must agree within 10%, which catches a
share by the wrong number of bits and a swap of the edges, which differ by a
factor of about 1.5. The run of 2026-12-20 gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - D[0] edge at tt
     - One bit alone
     - Liberty
     - Difference
   * - Rising
     - 15.60 fJ
     - 15.52 fJ
     - 0.5%
   * - Falling
     - 23.03 fJ
     - 23.34 fJ
     - 1.3%

-------------------------------------
6. Setup and hold between the entries
-------------------------------------

A timer reads a constraint table along straight lines between its entries,
and beyond the last entry along the line through the last two. ``make
constraint-points`` (benches/constraint_points.tcl) re-simulates both cells
at both corners where a timer reads the committed tables between their
entries. For each pair of transitions below and each of setup and hold with
D rising and falling, it reads the figure as OpenSTA does and runs the
extracted cell in one ngspice session for each cell and corner, with 2 fF
on Q and the held inputs of the tables. It makes two measurements at each
point.

* A check run with D at the read figure, moved to the side where the cell
  works by 5% of it or 2 ps, whichever is greater. For hold the cell must
  keep the old value. For setup it must capture the new value with a
  clock-to-Q of at most 1.1 times the settled value.
* A search of the figure by the definitions of sections 2 and 2.2, started
  from the check run. The read figure may lie below the simulated one by at
  most 5% of the simulated figure or 2 ps, whichever is greater.

A point meets where both hold, and any other point fails the bench and CI.
The column's searches start from the slice's figures at the same point. The
pairs of CLK and D transitions are given below. Every pair is taken for all
four tables.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - CLK, D transition (ns)
     - Where a timer reads the tables
   * - 0.01, 0.01
     - The first entries
   * - 0.05, 1.2; 1.2, 0.05; 1.2, 1.2; 0.25, 0.05; 0.05, 0.25; 0.25, 0.25;
       0.8, 0.8
     - Points where tables of two entries a side, at 0.05 and 0.5 ns,
       were read beyond or between their entries
   * - 0.05, 0.1; 0.2, 0.2; 0.32, 0.7; 0.5, 0.1; 0.75, 0.7; 1.05, 0.2
     - Between the entries of the present tables

The run of 2026-12-21T02:58Z on 2 cores gave the results below, which
doc/constraint_points.csv lists point by point. Every check run worked.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 32 30

   * - Cell
     - Corner
     - Points met
     - Largest shortfall of the read figure
     - Least margin to the limit
   * - ir_dffp_c2mos_1
     - tt
     - 56 of 56
     - 11.1 ps, setup, D rising at CLK 0.32 ns, D 0.7 ns
     - 1.2 ps, setup, D rising at CLK 0.32 ns, D 0.7 ns
   * - ir_dffp_c2mos_1
     - ss_hot
     - 56 of 56
     - 11.6 ps, setup, D falling at CLK 0.32 ns, D 0.7 ns
     - 2.9 ps, setup, D rising at CLK 1.2 ns, D 0.05 ns
   * - ir_col4_c2mos
     - tt
     - 56 of 56
     - 10.3 ps, setup, D rising at CLK 0.32 ns, D 0.7 ns
     - 2.0 ps, setup, D rising at CLK 0.32 ns, D 0.7 ns
   * - ir_col4_c2mos
     - ss_hot
     - 56 of 56
     - 11.7 ps, setup, D falling at CLK 0.32 ns, D 0.7 ns
     - 2.9 ps, setup, D rising at CLK 1.2 ns, D 0.05 ns

Setup bends over the D transition, so the tables come nearest the limit
between the D entries of 0.35 and 1.2 ns, at tt. Hold with D rising bends
over the whole CLK range, which sets the nine CLK entries.

tests/constraint_points.test holds the bench's limits to cases just past
them, its reading of the tables to hand calculations beyond both ends of the
index, and its logs and library input to missing and garbled cases. It also
reads the committed ss_hot library with OpenSTA (``report_checks``, hold
with D falling at a 0.05 ns CLK and a 1.2 ns D transition) and requires its
library hold time to equal the bench's figure to 0.5 ps.

-------------------------
7. Baseline at a glance
-------------------------

The figures of ir_dffp_c2mos_1 below are read from the committed libraries.
``make lib`` wrote their delay, energy, capacitance and leakage tables on
2026-12-20 with ngspice-45 after the frame gained its SAVE, SAVEB and CLAMP
tracks, and their setup and hold tables on 2026-12-21 with the indices of
section 2. The Q wire crosses the three tracks, which
add 0.07 fF to Q and 0.5 to 0.8 ps to the clock-to-Q of the libraries written
at commit 25762b4. Clock-to-Q is interpolated at a 0.12 ns CLK transition and
6 fF, and setup and hold at 0.05 ns on both pins, as a timer reads them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss_hot
   * - Clock-to-Q, Q rising
     - 191 ps
     - 274 ps
   * - Clock-to-Q, Q falling
     - 290 ps
     - 430 ps
   * - Setup, D rising and falling
     - 146 ps, 172 ps
     - 244 ps, 229 ps
   * - Hold, D rising and falling
     - -37 ps, -150 ps
     - -73 ps, -193 ps
   * - Capacitance of D and CLK
     - 2.20 fF, 7.79 fF
     - 2.19 fF, 7.80 fF
   * - Mean leakage
     - 0.658 nW
     - 13.4 nW

The baseline's pull-ups are pfet_01v8 devices. In state !CLK&!D&!Q at tt the
two that are off carry all but 0.04% of the leakage (Leakage hand sum,
section 3).

The column's figures from the same libraries are given below, with the same
points. Its outer bits Q[0] and Q[3] are up to 1 ps slower than the inner
ones.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss_hot
   * - Clock-to-Q, Q rising
     - 191 ps
     - 273 ps
   * - Clock-to-Q, Q falling
     - 289 ps
     - 429 ps
   * - Setup, D rising and falling
     - 145 ps, 172 ps
     - 243 ps, 229 ps
   * - Hold, D rising and falling
     - -36 ps, -149 ps
     - -72 ps, -192 ps
   * - Capacitance of each D bit and of CLK
     - 2.18 fF, 30.9 fF
     - 2.17 fF, 31.0 fF
   * - Mean leakage
     - 2.63 nW
     - 53.7 nW

-----------
8. Run time
-----------

8.1 Profile of the characteriser of commit d0f53e4
--------------------------------------------------

The characteriser of commit d0f53e4 ran every table of a cell and corner in
an ngspice process of its own, 28 processes for the baseline slice and its
column at both corners, two at a time. The profile below is of one ``make
lib`` of that commit on 2 cores (``taskset -c 0,1``) with an empty HOME,
started at 2026-12-20T15:34Z, which took 431 s. Each process's wall time
was recorded by a wrapper around ngspice. The model-load time is that of a
copy of each deck that loads its circuit and stops, run two at a time on the
same cores after that run, because the run itself does not report it. A
constraint process ran 14 transients for each of its 4 points, 56 in all.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 24 24

   * - Cell
     - Table
     - Runs
     - Load, tt / ss_hot (s)
     - Wall, tt / ss_hot (s)
   * - ir_dffp_c2mos_1
     - setup_rise
     - 56
     - 6.8 / 5.6
     - 15.9 / 16.6
   * - ir_dffp_c2mos_1
     - setup_fall
     - 56
     - 5.1 / 5.1
     - 14.7 / 16.0
   * - ir_dffp_c2mos_1
     - hold_rise
     - 56
     - 5.3 / 5.2
     - 22.5 / 21.8
   * - ir_dffp_c2mos_1
     - hold_fall
     - 56
     - 6.5 / 5.6
     - 18.5 / 19.5
   * - ir_dffp_c2mos_1
     - delay
     - 25
     - 5.3 / 4.8
     - 19.1 / 19.3
   * - ir_dffp_c2mos_1
     - pins
     - 1
     - 6.1 / 5.6
     - 5.3 / 5.3
   * - ir_dffp_c2mos_1
     - leakage
     - 1 operating point
     - 6.7 / 6.4
     - 5.5 / 6.9
   * - ir_col4_c2mos
     - setup_rise
     - 56
     - 5.2 / 6.2
     - 51.5 / 51.6
   * - ir_col4_c2mos
     - setup_fall
     - 56
     - 5.2 / 5.6
     - 52.2 / 65.2
   * - ir_col4_c2mos
     - hold_rise
     - 56
     - 5.6 / 5.6
     - 68.4 / 64.9
   * - ir_col4_c2mos
     - hold_fall
     - 56
     - 6.4 / 6.3
     - 61.2 / 59.3
   * - ir_col4_c2mos
     - delay
     - 25
     - 6.4 / 6.0
     - 62.0 / 53.5
   * - ir_col4_c2mos
     - pins
     - 1
     - 6.8 / 6.1
     - 6.7 / 7.2
   * - ir_col4_c2mos
     - leakage
     - 1 operating point
     - 15.2 / 13.6
     - 15.9 / 17.2

The processes took 844 core-seconds, of which about 180 were spent loading
models. The constraint tables took 70% of them (586 core-seconds in 448
transients), and the column 75%. A column's run costs about four times a
slice's, because the column holds four times the transistors.

8.2 Profile of the characteriser now
------------------------------------

Each cell and corner takes one session for its delay, constraint and pin
tables and one deck for its leakage states. ``make lib`` writes the profile
of its own run to build/char/profile.csv, with each session's time per table
and number of transients. The profile below is of the CI run of commit
fa3c70b on a clean clone, on 2 cores (``taskset -c 0,1``) with an empty
HOME, started at 2026-12-21T03:12Z, in which ``make lib`` took 502 s. The
session's load includes starting ngspice and reading the bench, and a
leakage deck's time is its whole run.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 24 24

   * - Cell
     - Table
     - Runs
     - Process
     - Time, tt / ss_hot (s)
   * - ir_dffp_c2mos_1
     - load
     - none
     - session
     - 8.0 / 8.1
   * - ir_dffp_c2mos_1
     - delay
     - 25 / 25
     - session
     - 17.3 / 17.0
   * - ir_dffp_c2mos_1
     - setup_rise
     - 102 / 103
     - session
     - 25.1 / 28.4
   * - ir_dffp_c2mos_1
     - setup_fall
     - 146 / 129
     - session
     - 34.3 / 32.1
   * - ir_dffp_c2mos_1
     - hold_rise
     - 126 / 125
     - session
     - 22.8 / 29.6
   * - ir_dffp_c2mos_1
     - hold_fall
     - 121 / 120
     - session
     - 24.8 / 28.0
   * - ir_dffp_c2mos_1
     - pins
     - 1 / 1
     - session
     - 1.1 / 0.7
   * - ir_dffp_c2mos_1
     - leakage
     - 1 operating point
     - deck
     - 9.7 / 9.0
   * - ir_col4_c2mos
     - load
     - none
     - session
     - 8.3 / 9.0
   * - ir_col4_c2mos
     - delay
     - 25 / 25
     - session
     - 57.0 / 57.3
   * - ir_col4_c2mos
     - setup_rise
     - 76 / 83
     - session
     - 62.8 / 68.1
   * - ir_col4_c2mos
     - setup_fall
     - 86 / 89
     - session
     - 68.1 / 78.5
   * - ir_col4_c2mos
     - hold_rise
     - 64 / 65
     - session
     - 53.1 / 52.5
   * - ir_col4_c2mos
     - hold_fall
     - 67 / 69
     - session
     - 58.8 / 69.4
   * - ir_col4_c2mos
     - pins
     - 1 / 1
     - session
     - 3.3 / 3.6
   * - ir_col4_c2mos
     - leakage
     - 1 operating point
     - deck
     - 28.3 / 26.5

The processes took 1,001 core-seconds. The constraint tables took 736 of
them, 74%, in 27 points a table. A slice's point takes 4.5 runs on average
and a column's, which starts from its slice's point, 2.8. A slice's run
takes about 0.23 s and a column's 0.85 s, against 0.11 s and 0.62 s with
entries at 0.05 and 0.5 ns only, because the runs at the long transitions
are longer. The column waits for its slice, so the two sessions of a corner
run one after the other, the slice's for 134 to 144 s and the column's for
312 to 339 s.

8.3 Sessions against processes
------------------------------

``make lib`` was run on clean clones of commit d0f53e4 (before) and commit
569053f (after) on 2 cores (``taskset -c 0,1``) with an empty HOME, in
turn, four times each, on 2026-12-20. Commit 569053f wrote the same
libraries as commit 25762b4, whose constraint runs were 0.4 ns and half a D
ramp longer. The times are given below.

.. list-table::
   :header-rows: 1
   :widths: 12 20 22 22 24

   * - Pair
     - After, commit
     - Before (s)
     - After (s)
     - After over before
   * - 1
     - 25762b4
     - 419
     - 129
     - 0.31
   * - 2
     - 25762b4
     - 409
     - 154
     - 0.38
   * - 3
     - 569053f
     - 318
     - 138
     - 0.43
   * - 4
     - 569053f
     - 382
     - 127
     - 0.33

The same run of the same commit took between 318 and 431 s on this
machine, so a single pair can show a ratio from about 0.3 to 0.45. Over the
four pairs the after runs took 137 s and the before runs 382 s on average, a
ratio of 0.36, which misses the third set for this change. Every after run
met the 2.7 minutes (162 s). The miss is listed in signoff/pending.

8.4 Sessions against processes, tables
--------------------------------------

Commit 569053f kept the simulator's options, the table indices, the benches
of the delay, pin and leakage tables and the definitions of commit d0f53e4,
except where given below. The libraries that the two characterisers wrote
from the same extracted netlists differed as follows. Every other value was
equal to the last printed digit.

.. list-table::
   :header-rows: 1
   :widths: 26 20 54

   * - Tables
     - Largest change
     - Cause
   * - Setup and hold
     - 1.04 ps (ss_hot, hold_fall of ir_dffp_c2mos_1)
     - A value lies within 1 ps above the boundary in both, at a point that
       depends on the runs that the search made.
   * - CLK rise_power
     - 0.14 fJ on -2.7 fJ (5%), ir_dffp_c2mos_1 at tt
     - The first run of each CLK transition after the first now follows a
       shorter run. The operating point at the start of a run depends on the
       run before it in the same ngspice, and this entry, a small
       difference of large currents, moves with it.
   * - Q rise_power and fall_power
     - 0.14 fJ (0.9%)
     - Each Q entry has the CLK rise_power of its row taken off, and the
       runs at loads above the first, which leave out the cycle that holds
       Q high, move the Q falling energy by up to 0.04 fJ more.
   * - cell_fall, fall_transition
     - 0.03 ps
     - Q falls after a shorter history in the runs at loads above the first.
   * - SLEEPB capacitance
     - 0.6% (2.8 aF)
     - The pin run is made in the session's circuit, whose output loads are
       set to 0 F for it, where the earlier deck had no load on Q. The
       simulator then takes other time steps.

signoff's liberty, arcs and rebuilt checks passed on the libraries of both
commits, the column's D energies aside (section 5).
