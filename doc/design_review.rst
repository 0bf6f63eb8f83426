.. ===========================================================================
.. design_review.rst   review findings, fixes and coverage
.. ===========================================================================

=============
Design review
=============

---------
1. Design
---------

The iron-retain library holds positive-edge D flip-flops for SKY130 at 1.8 V,
each drawn as a one-bit slice. Three rival topologies share one slice frame,
so any of them stacks into the same 4-bit register column and their area,
delay and energy compare directly. The topologies are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 47 35

   * - Cell
     - Topology
     - State during sleep
   * - ir_dffp_c2mos_1
     - Static C2MOS master-slave flip-flop, the baseline
     - Kept by staying powered with CLK stopped
   * - ir_dffp_sleep_1
     - Sleep-embedded C2MOS flip-flop with a state-saving transmission-gate
       latch
     - Kept on the storage node S, a stored 1 by leakage only
   * - ir_dffp_header_1
     - Master on the header-gated VPWR, slave as an always-on high-threshold
       retention latch
     - Kept in the slave on KAPWR

The sleep devices of ir_dffp_sleep_1 follow Figure 3.1 of Novel
Energy-Efficient Leakage Current Minimization Techniques for CMOS VLSI
Circuits (P. Lakshmikanthan, 2007). The buffer ir_sleepbuf_1 drives the SLEEP,
SLEEPB, SAVE, SAVEB and CLAMP tracks of a column from KAPWR. The kit's
sky130_fd_sc_hd__dfxtp_1 is run on the same benches as the reference cell.

The plan, iron-retain: retention register slices for SKY130, went through a
design review before any design work began. Its findings are DR1 to DR10 of
Design review of the plan. That review worked by reading, with hand
calculations and small ngspice runs on rough netlists without layout
parasitics, so its figures show direction and size, not final values. The
plan and the specification were then read a second time, which gave the cases
S1 to S6. The findings DR11 to DR16 of the same document came after the frame
and the baseline had landed, from a reading of the plan's routed block, its
retention benches and the work items that follow against the frozen frame and
the probe results.

A test or run is marked existing when it is in the repository.
The existing items are the device off-current probe (bench leakage_probe,
tabled in Device off current), the CI stage-time table, signoff's area goal
for ir_dffp_c2mos_1 with the area figures of the columns, signoff's lef and
rebuilt checks, the side-by-side pair ir_col4x2_c2mos under DRC and LVS, the
frame's keep-out test, the constraint search's tests, the characterisation
profile with its pairs of runs, and the signoff run in CI with its pending
list. Every other bench, fault, test and study named below is planned.

---------------------------------
2. Findings of the design reviews
---------------------------------

The findings of Design review of the plan and the fixes now in the plan are
given in the table below. DR1 to DR10 came before design work, DR11 to DR16
from the review of the first landing, DR19 from the review of the budgets
after the third landing, DR22 and DR23 from the review of the frame
against the sleep-embedded slice, and DR24 from a re-simulation of the
baseline's constraints.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Coverage
   * - DR1
     - ir_dffp_sleep_1 holds a stored 1 (S low) by leakage only, and the off
       pull-up charges S to the reading inverter's threshold in about 13 us
       to 0.1 s, depending on corner and the capacitance on S. At the
       profile's 1 s sleep, energy, break-even and ranking would describe a
       cell that has already lost its state.
     - High
     - The pull-up is drawn with L of at least 0.35 um and the least drain
       area. The energy model marks every sleep beyond a variant's published
       longest sleep as state lost, never ranked or picked. A static-keeper
       variant (ir_dffp_sleepkeep_1) follows the first release (the plan,
       sections 2, 5.2 and 8.3).
     - Planned: margin_sleep, and a ranking test with a sleep just past the
       margin, which must be excluded.
   * - DR2
     - At wake every path releases at once. With CLK and CLKB low the slave
       can only pull N up, so the open gate lifts a low S past the threshold
       (ss 125 C, and tt with SLEEP lagging SLEEPB by 0.4 ns), and a 0.2 ns
       against 1.0 ns edge mismatch drives a high S to 0.
     - High
     - A local break-before-make pair on VPWR closes the gate at the first
       edge of entry and reopens it a fixed delay after wake. The buffer is
       sized for matched edges and states a crossing-skew limit (the plan,
       sections 5.2 and 5.4). A 1.5 ns later reopening cut the bump on S
       from 0.86 V to 0.03 V.
     - Planned: retention_sleep through ir_sleepbuf_1 with the 4-bit load at
       tt, ss_hot, sf and fs, once at the buffer's worst skew, and a case
       just past the skew limit.
   * - DR3
     - With the pull-up present S high never crosses the threshold, so a
       crossing measure fails a correct cell, and 1.1 times a 13 us limit
       keeps the value at tt and ss_hot. With no_pullup applied, the ss_hot
       margin grows about seven times and no margin row fails.
     - High
     - The rows are split. hold_high_sleep is a DC point in sleep reporting
       V(S) less the threshold (about +0.84 V with the pull-up, negative
       without). margin_sleep covers a stored 1 read at Q, with its 0.9 and
       1.1 times cases at the limiting corner, which joins signoff's corners
       (the plan, sections 8.1 and 9.2).
     - Planned: hold_high_sleep, margin_sleep and the no_pullup fault.
   * - DR4
     - Removal measured as SLEEP falling after CLK rising lies in the
       CLK-high phase, where a wake makes the slave transparent to a master
       that lost its state. The bisection returns the bench's high time, STA
       accepts a corrupting wake, and SLEEP rising is never measured.
     - Medium
     - Both SLEEP edges are referenced to the CLK-low phase. Removal is
       measured against CLK falling, recovery against the next CLK rise, and
       an entry arc bounds SLEEP rising after CLK falls. The logic check uses
       ``legal = "(SLEEP ^ SLEEPB) & !(SLEEP & CLK)"`` (the plan, section 6).
     - Planned: the Liberty arcs under signoff's arcs check, or a 'tool:' row
       with a project bench in their place, and wake_clock_high, which must
       lose the value.
   * - DR5
     - With VPWR at 1.8 V and KAPWR at 0 V (power-up or a KAPWR drop-out),
       every p-source on VPWR forward-biases into its KAPWR-tied well. KAPWR
       is back-fed to about 1.2 V, the always-on parts run on an uncontrolled
       supply, and a latch-up path exists.
     - Medium
     - KAPWR must rise first and fall last, and VPWR must never exceed KAPWR
       by more than 0.3 V. The testbench header is fed from KAPWR (the plan,
       sections 3 and 6).
     - Planned: power_order, which ramps VPWR 1 us before KAPWR and reports
       the KAPWR current, SLEEP and SLEEPB. Misbehaviour is a listed miss.
   * - DR6
     - dfxtp_1 draws about 21 to 29 pA at ss 125 C, 1.62 V, while seven off
       hvt sleep devices alone draw about 8 to 21 pA, so ten times below
       dfxtp_1 cannot be met. At tt 27 C the sleeping cell (about 20 pA)
       leaks more than dfxtp_1 awake (7 to 10 pA), which makes the break-even
       denominator negative.
     - High
     - Sleep leakage must be ten times below the baseline's idle leakage at
       ss_hot, and matching dfxtp_1 is a stretch target. Break-even is
       reported as never where the difference is zero or negative. A quarter
       of the buffer is charged to each bit, and the leakage bench is checked
       against a hand sum of probe off-currents, not the kit's Liberty (the
       plan, sections 8.2, 8.3 and 11).
     - Existing: leakage_probe, which supplies the off-currents, and the
       baseline's Liberty leakage of state !CLK&!D&!Q at tt against a hand
       sum of them, which agree within 0.1% (Leakage hand sum, section 4).
       The datasheet bench run of 2026-12-20T19:44Z gives dfxtp_1 a mean
       leakage of 152 pW (94 pA) at ss_hot, about four times the figure
       above (Datasheet bench, section 2). Planned: break-even tests with a non-positive denominator in both
       orders.
   * - DR7
     - One ngspice process spends 4.5 to 6.8 s loading the kit's models. With
       one process per measurement, about 714 processes take about 36 minutes
       on two cores against a 15-minute budget, and CI comes to about 70
       minutes.
     - High
     - Each process runs a whole table, sweep or bisection in a ``.control``
       loop, and constraint tables stay small. The width sweep and the
       multi-corner margin study are committed studies whose code CI tests
       (the plan, sections 8.2 and 8.4).
     - Existing: the CI stage-time table under ``taskset -c 0,1``, and a
       characteriser that runs two processes for each cell and corner
       (DR19). Planned: stage times at every later cell, against the plan,
       section 11.
   * - DR8
     - With one common slice width the header-gated slice has the area of the
       sleep-embedded one, so separate goals of 2.5 and 2 times dfxtp_1 hold
       only at 32 columns. The sleep-embedded slice needs about 39 columns,
       and a P1 of 2 to 4 um in fingers widens it to 3 to 4.2 times.
     - Medium
     - Every slice has one goal of at most 40 columns (50.0 um2), and the
       width pick is limited to widths that can be drawn in the frozen frame
       (the plan, sections 3, 8.4 and 11).
     - Existing: signoff's area goal for ir_dffp_c2mos_1. Planned: the area
       goals of the other slices as each is built.
   * - DR9
     - No term of the profile energy falls as P1 widens, and clock-to-Q does
       not improve (0.47 ns at 0.42 um, 0.62 ns at 4 um, 0.196 ns for dfxtp_1
       at tt). The pick always lands on 0.42 um, at about 2.4 times dfxtp_1's
       clock-to-Q against a 1.5 times budget.
     - Medium
     - The pick is the least-energy width among those meeting 1.5 times
       dfxtp_1 at tt and the cycle at ss_hot, with logic-stage sizing swept
       as a second knob. An unmet bound is listed with the drawn sizes, and
       energy is plotted against width (the plan, section 8.4).
     - Planned: the sweep report, and picker tests with unequal energies in
       both orders and a width just past the delay bound.
   * - DR10
     - At the fs corner (the faster pfet in this kit) and 1.8 V, a
       minimum-length pull-up on S overpowers the four series nfets that
       write S low, so the cell never captures a 1. With L = 0.35 um it
       captures.
     - Medium
     - The pull-up is drawn with L of at least 0.35 um, and the study checks
       capture at every corner (the plan, section 5.2).
     - Planned: retention_sleep at the sf and fs corners, and the study's
       capture check.
   * - DR11
     - Slices placed in standard rows end their met2 tracks on the row
       boundary, so slice A at x 10.12 in one row and slice B at x 11.04 in
       the next join A's SLEEP to B's CLK at x 17.25, and KAPWR on a
       vertical met3 track cannot reach a row's power grid.
     - High
     - A slice is a column cell, never a row cell. Slices, columns and pairs
       are LEF CLASS BLOCK with ``row = false`` in signoff, and the column is
       the placeable macro. Every slice keeps a supply via column clear of
       met2 and met3 at the rails (the plan, section 3, and Slice frame,
       sections 1 and 3.2).
     - Existing: signoff's lef check of the CLASS BLOCK abstracts, and the
       frame's keep-out test on every committed slice. Planned: the routed
       block with the columns as macros (pending as
       ``library:block:routed``).
   * - DR12
     - The platform's grid connects VPWR, VPB, VGND and VNB only, and the
       router does not route supplies, so a slice's KAPWR reaches the grid
       only through its n-tap and the merged well. LVS passes with no metal
       path, and a source on KAPWR fed only through a well is open.
     - High
     - The block places columns as macros, and a macro grid lays a met4
       strap over each column's KAPWR track and drops via stacks onto the
       rails at the supply via column. The KAPWR stack's met2 keeps 0.30 from
       the VPWR rail (the plan, section 7.1, and Slice frame, section 3.3).
     - Existing: the frame's keep-out test of the supply via column and of
       the KAPWR stack. Planned: the routed block's LVS with KAPWR as its own
       net, and a fault that removes one via of the grid.
   * - DR13
     - After the drawing scripts write into build/mag only, a fault patch to
       a drawing script changes build/mag while signoff still reads the
       committed layout, so the unswapped layout meets the swapped CDL and
       the extraction fails, which is no catch.
     - Medium to high
     - The drawing scripts save with a fixed timestamp into build/mag, which
       signoff's layout key and mag_path name. A [[rebuilt]] entry compares
       the committed .mag files with the fresh drawings byte for byte, and
       every layout fault patches the drawing script and the CDL with
       ``build = "make mag"`` (the plan, sections 7 and 9.2).
     - Existing: signoff's rebuilt check on every committed .mag file, with
       CI drawing every cell before the run. The project's own comparison of
       layouts is removed. Planned: the layout faults with their cells.
   * - DR14
     - In both retaining flip-flops any SLEEP rise after CLK falls keeps the
       value, so an entry arc from CLK falling has no boundary, and signoff's
       arcs check, which disturbs a constraint 30% short of its value, fails
       a correct cell.
     - Medium
     - SLEEP rising is characterised against the last CLK rise (entry hold)
       and against the next CLK rise at the buffer's worst skew (entry
       setup). That SLEEP rises while CLK is low stays a protocol rule held
       by the ``legal`` expression (the plan, sections 6 and 8.2).
     - Planned: the arcs check on both constraints, or a 'tool:' row with the
       project's bench in its place, with the retaining cells.
   * - DR15
     - The slice's n-well ended 0.19 um past its side edge and a kit cell's
       starts 0.19 um before its own, so a 1.46 um halo left 1.08 um, under
       the 1.27 um n-well spacing.
     - Medium
     - The column's wells end on its edges, so the halo is at least 1.27 +
       0.19 = 1.46 um, which is 4 sites (1.84 um) from each side edge of a
       gated column (Slice frame, section 3.4).
     - Existing: the rule in Slice frame, and the pair ir_col4x2_c2mos, whose
       merged wells pass DRC and LVS. Planned: the kit-row well case with the
       4-site halo and its no-halo fault (pending as
       ``library:review:kit_row_well``).
   * - DR16
     - signoff measures a block cell's area as its drawn extent. With rails
       centred on the edges and the n-well 0.19 um past three edges, the
       baseline measured 60.096 um2 against the locked 50.05 um2, and the
       column 213.34 um2 for a 200.19 um2 boundary.
     - High
     - Nothing is drawn outside a slice's boundary. Each slice draws the
       0.24 um half of each rail inside its edge, and the n-well and
       implants end on the edges (the plan, section 3, and Slice frame,
       section 3.1).
     - Existing: signoff's area goal for ir_dffp_c2mos_1 (50.048 um2) and
       the column's area figure (200.192 um2, equal to its boundary). Planned:
       the area goals of the other slices.
   * - DR19
     - Halving a 300 ps bracket to 1 ps takes nine runs and the bracket's
       ends two more, eleven for each constraint point, and a column's run
       costs about three times a slice's. The seven cells of the first
       release then take about 1,200 core-seconds per corner, 20 minutes on
       2 cores against 15, and a 5-minute target for the baseline pair
       projects to about 27 minutes for the release.
     - High
     - Each cell and corner loads the models once, in a session that runs
       the delay, constraint and pin tables, beside one deck of leakage
       states. The constraint search interpolates on the clock-to-Q
       degradation and starts each point from the nearest one found, a
       column's from its slice's. The baseline pair is held to 2.7 minutes
       and to a third of its time before the change (the plan, section 11).
     - Existing: the search's tests, the before and after pair of ``make
       lib`` with its profile (Characterisation, section 8), the projection
       in the README's stage table, and the CI run on a clean clone.
   * - DR22
     - With its break-before-make control and a reserve inverter in every
       bit, the sleep-embedded slice has sixteen p-side nodes with an odd
       number of pfets, so its p row needs at least eight islands and about
       20.1 to 20.7 um against the frame's 18.40 um.
     - High
     - The gate control moves to the column's always-on buffer, which drives
       SAVE, SAVEB and CLAMP on three more met2 tracks at x 14.49, 14.95 and
       15.41 through every slice (the plan, sections 3, 5.2 and 5.4).
     - Existing: the three tracks in every slice, column, pair and the routed
       block, with the frame's track test, and the slice's 50 devices placed
       in 40 columns in four islands on the left of the tap and two on the
       right (Slice frame, section 6.4). Planned: signoff's area goal of
       ir_dffp_sleep_1 once its wiring is drawn (pending as
       ``retention:goals:ir_dffp_sleep_1.area_um2``).
   * - DR23
     - A gate control made in the buffer on two tracks would clamp N while
       the gate's nfets still conduct, which discharges a stored 0 through
       the gate (S3), and a wake delay set at one corner can be short at
       another.
     - High
     - N0 of the two stages on N takes CLAMP, which rises only after SAVEB
       has fallen. The wake delay covers the slave's settling at the slowest
       corner with Q at its largest load (the plan, sections 5.2 and 6).
     - Existing: the sleep order bench on the schematic netlist (Sleep track
       order of ir_dffp_sleep_1), where CLAMP leading the gate loses a stored
       0 at all twelve corners, the chosen order and every edge moved by
       0.3 ns keep both values, and the wake delay is 1.4 ns. Planned: the
       same bench on the extracted slice, retention_sleep, and the column's
       bench through the buffer.
   * - DR24
     - Constraint tables with entries at 0.05 and 0.5 ns only made a timer
       extrapolate to 1.2 ns, reading hold up to 97 ps short.
     - High
     - CLK entries at nine transitions, D at three, from 0.01 to 1.2 ns.
     - Existing: ``make constraint-points`` in CI.

-----------------------------------------------------
3. Findings from reading the plan and specification
-----------------------------------------------------

Every case of the second reading held when checked against the plan. S1 and
S3 have been simulated on the schematic of ir_dffp_sleep_1 only, because its
wiring is not drawn yet, and the other cases not at all, because their cells
are not built yet. The second reading rated no case, so no severity is given. The rule for S1 to S5 is
added to the description of the part when that part is built, and the rule
for S6 is stated in Slice frame, in its section on wells. Each case stays on
the pending list, which the signoff run in CI reports, under the key given in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 29 7 27 19 13

   * - No.
     - Failing case
     - Severity
     - Rule
     - Coverage
     - Status
   * - S1
     - A heavy load on Q can lose a stored 1 of ir_dffp_sleep_1 at wake,
       because the slave inverter must raise Q and its load before the
       feedback stage pulls N low. At ss_hot, 50 fF on Q and about 30 uA of
       pull-up take about 1.4 ns to half supply, so a 1 ns reopening delay
       opens the gate with N high and Q settles at 0.
     - Not rated
     - The stored value must survive at every load that Liberty allows, for
       example with feedback taken from an internal copy of Q, or with the
       delay sized at the max_capacitance of Q.
     - Existing: the sleep order bench on the schematic netlist, with 40 fF
       on Q, the largest load of the delay table, where the least wake delay
       for a stored 1 is 1.055 ns at ss_hot. Planned: the same bench and
       retention_sleep on the extracted slice. Pending as
       ``library:review:q_load_wake``.
     - Schematic only
   * - S2
     - No limit keeps the next rising CLK edge away from sleep entry. If
       SLEEP rises just before a CLK rise while SLEEPB lags within the
       allowed skew, the NAND of CLK and SLEEPB in ir_dffp_header_1 sends the
       slave a short pulse that can overwrite the stored value.
     - Not rated
     - The least time from SLEEP rising, and from SLEEPB falling at worst
       skew, to the next CLK rise must be characterised and published in
       Liberty and in the operating protocol.
     - Planned: retention at that limit. Pending as
       ``library:review:entry_next_clock``.
     - Not built yet
   * - S3
     - With SLEEP leading SLEEPB at entry, N0 of both stages that drive N
       turns on while the state-saving gate is still on for at least one gate
       delay. N falls, and only three series nfets oppose the pull-up, so a
       stored 0 can be discharged.
     - Not rated
     - The sleep devices of the stages on N must switch only after the gate
       is off, or an equivalent order must be used.
     - Existing: the CLAMP track, and the sleep order bench on the
       schematic netlist, where CLAMP rising with SLEEP before the gate
       closes loses a stored 0 at every corner and the chosen order keeps it.
       Planned: retention_sleep on the extracted slice with both signs of
       skew and both stored values. Pending as
       ``library:review:entry_discharge_zero``.
     - Schematic only
   * - S4
     - An ideal source drives CLK, so the charge into the CLK pin is missing
       from the energy figure. Each fF on CLK costs about 13 pJ per
       4,096-cycle burst at 1.8 V, more than the 8.4 pJ that dfxtp_1 leaks
       over a 1 s sleep, which can reverse the ranking.
     - Not rated
     - CLK and D must be driven in the energy benches from identical buffers
       on a metered supply, and their energy less that of the unloaded
       buffers is counted for every variant and for dfxtp_1.
     - Planned: the energy benches with these drivers. Pending as
       ``library:review:clock_pin_energy``.
     - Not built yet
   * - S5
     - The break-even time against another cell leaves out the difference in
       burst energy. With 5 fJ more per cycle, 0.1 pJ for entry and exit and
       50 pW saved, the formula gives 2 ms, while the profiles break even
       only near 0.4 s.
     - Not rated
     - Against another cell, the difference in burst energy, active leakage
       included, must be added to the numerator.
     - Planned: an energy-model test that both profile energies are equal at
       the reported time. Pending as ``library:review:break_even_burst``.
     - Not built yet
   * - S6
     - A kit row beside a header-gated column joins KAPWR to the gated VPWR
       through merged n-wells, because the kit's tap cells tie the merged
       well to VPWR. A column of five alternating slices also ends in an open
       n-well at a VPWR edge. VPWR then does not collapse when the header
       opens.
     - Not rated
     - A column whose VPWR is gated must keep at least 1.27 um (the n-well
       spacing) between its KAPWR-tied n-wells and any other n-well on every
       side, by a placement halo, until a well end slice exists. The baseline
       column runs VPWR and KAPWR at one potential, so merged wells there
       join only equal supplies.
     - Planned: one header-gated column placed beside kit rows. Pending as
       ``library:review:kit_row_well``.
     - Not built yet (rule stated in the frame)

------------------------------------------
4. Probe results that differ from the plan
------------------------------------------

The device off-current probe (Device off current, run of 2026-12-20T11:34Z,
ngspice-45, 8 host cores) includes the drain junction and gate-induced drain
leakage (GIDL), which the plan's earlier figures left out. It also gives the
drain-to-body part of every device at the five 125 C corners and draws
pfet_01v8_hvt (L 0.35 um) and the pair of nfet_01v8 with the least drains that
the kit's rules allow (Device off current, section 1). Every figure in this
section comes from that run. The table below sets five statements of the
plan's section 4 against the probe. Most of them hold only at some corners or
only in part.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Statement in the plan
     - Probe result
   * - At 27 C the drain-to-body current of an off hvt pfet is almost all
       GIDL.
     - Holds at tt 27 C, the only 27 C corner probed. For pfet_01v8_hvt
       (L 0.15 um) the drain-to-body part is 2.25 pA, of which the junction
       gives 0.56 fA by the estimate in Device off current, section 4. For
       L 0.35 um the drain current is 1.14 pA with the 0.29 um contacted
       drain and with each least drain. Drain area therefore does little at
       tt 27 C.
   * - At 125 C the drain junction dominates, so the least drain area on
       every off device of a storage node matters when hot.
     - Holds for pfet_01v8_hvt (L 0.35 um) at every 125 C corner. Its
       drain-to-body part is 9.1 to 9.3 pA at tt, ss, ff, sf and fs 125 C,
       which is 87 % (fs) to 99.6 % (sf) of the drain current. GIDL does not
       depend on drain area, and the least uncontacted drain takes 6.4 pA off
       that part at each of these corners, so the junction carries at least
       60 % of the drain current there. The statement does not hold for
       every device. The channel carries 94 % of the current of
       pfet_01v8_hvt (L 0.15 um) at ff 125 C and 97 % at fs 125 C, and 90 %
       of that of nfet_01v8 (L 0.15 um) at ff 125 C and 93 % at sf 125 C, so
       drain area does little for those devices at those corners.
   * - pfet_01v8_hvt, L 0.35 um, at ss 125 C leaks 10.3 pA with a contacted
       drain and 2.24 pA with AD 0.02 um².
     - The 10.3 pA holds. AD 0.02 um² is smaller than any drain the rules
       allow. At ss 125 C the least contacted drain (0.265 um long) gives
       9.93 pA, only 4 % less, a contact shared with a neighbouring gate gives
       4.51 pA and an uncontacted drain 3.94 pA. Only a drain without a
       contact of its own pays off when hot. A storage node such as S needs a
       contact, so its pull-up gains 2.2 to 2.7 times at the 125 C corners
       only where S is shared with another pfet_01v8_hvt gate, because rule
       hvtp.4 keeps a pfet_01v8 gate 0.36 um away.
   * - Two stacked nfet_01v8 leak two to six times less than one.
     - Ten times less at tt 27 C (3.49 fA against 35.9 fA) and 4.5 and 4.7
       times less at ff and sf 125 C, but only 1.6 times at tt 125 C and about
       the same at ss and fs 125 C (7.44 pA against 7.50 pA, 7.80 pA against
       8.01 pA). At ss and fs 125 C the drain-to-body part, which holds the
       junctions of the upper drain and the inner node, is 99.9 % and 99.7 %
       of the pair's current. With a least shared contacted drain on the upper
       device the pair leaks 2.6 times less than one device at ss 125 C
       (2.87 pA) and 2.5 times less at fs 125 C (3.23 pA), the single device
       keeping its 0.29 um drain.
   * - A longer hvt pfet leaks far less when hot.
     - Holds at ff and fs 125 C (9.65 pA against 172 pA, 10.6 pA against
       315 pA) and halves the current at tt 125 C (9.42 pA against 18.4 pA).
       At ss and sf 125 C the drain junction sets the current of both lengths
       (96 % and 97 % drain-to-body at L 0.15 um), so L 0.35 um leaks only
       7 % and 13 % less there.

The drain current of pfet_01v8_hvt (L 0.35 um) with each drain is given in the
table below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Drain
     - tt 27 C
     - tt 125 C
     - ss 125 C
     - ff 125 C
     - sf 125 C
     - fs 125 C
   * - Contacted, 0.29 um
     - 1.14 pA
     - 9.42 pA
     - 10.3 pA
     - 9.65 pA
     - 9.26 pA
     - 10.6 pA
   * - Least contacted, 0.265 um
     - 1.14 pA
     - 9.01 pA
     - 9.93 pA
     - 9.25 pA
     - 8.86 pA
     - 10.2 pA
   * - Least shared contacted, half of 0.28 um
     - 1.14 pA
     - 3.60 pA
     - 4.51 pA
     - 3.83 pA
     - 3.44 pA
     - 4.79 pA
   * - Least uncontacted, half of 0.21 um
     - 1.14 pA
     - 3.03 pA
     - 3.94 pA
     - 3.26 pA
     - 2.87 pA
     - 4.22 pA

The fix of DR1 draws the pull-up with the least drain area. At the 125 C
corners this cuts its current 2.2 to 2.7 times when S is a contacted node
shared with another pfet_01v8_hvt gate, and by about 4 % when S ends in a
contact of its own. The retention margin of DR1 depends on the charge that
the pull-up's drain current puts on S, so its estimates are to be taken again
from extracted netlists when ir_dffp_sleep_1 is drawn.
