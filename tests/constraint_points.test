# -----------------------------------------------------------------------------
# constraint_points.test   off-grid setup and hold bench
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases constraint_points]
source [file join $root benches constraint_points.tcl]
source [file join $root char session.tcl]

set ss_liberty [file join $root lib iron_retain__ss_125C_1v62.lib]

proc ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

proc case_table {name} {
    return [liberty::read [file join $::cases $name]]
}

# =============================================================================
# Margin and verdict
# =============================================================================

test margin-floor {a small figure takes the 2 ps floor} -body {
    list [ps [constraint_points::margin 39e-12]] [ps [constraint_points::margin -10e-12]]
} -result {2.0 2.0}

test margin-fraction {a large figure takes 5% of its size, either sign} -body {
    list [ps [constraint_points::margin 41e-12]] [ps [constraint_points::margin -460e-12]]
} -result {2.0 23.0}

test margin-garbled {a figure that is no number fails} -body {
    constraint_points::margin abc
} -returnCodes error -result {constraint figure "abc" is not a number}

test check-offset-safe-side {the check moves the read figure to the greater offset} -body {
    list [ps [constraint_points::check_offset -460e-12]] [ps [constraint_points::check_offset 10e-12]]
} -result {-437.0 12.0}

test verdict-short-past-limit {a read figure short by just over 5% misses} -body {
    dict get [constraint_points::verdict hold_fall -399.1e-12 -380e-12 1 1.0 1.1] verdict
} -result misses

test verdict-short-within-limit {a read figure short by just under 5% meets} -body {
    dict get [constraint_points::verdict hold_fall -398.9e-12 -380e-12 1 1.0 1.1] verdict
} -result meets

test verdict-floor-past-limit {a small figure short by just over 2 ps misses} -body {
    dict get [constraint_points::verdict hold_rise -20e-12 -17.9e-12 1 1.0 1.1] verdict
} -result misses

test verdict-floor-within-limit {a small figure short by just under 2 ps meets} -body {
    dict get [constraint_points::verdict hold_rise -20e-12 -18.1e-12 1 1.0 1.1] verdict
} -result meets

test verdict-pessimistic {a read figure above the simulated one meets} -body {
    dict get [constraint_points::verdict setup_rise 400e-12 300e-12 1 1.0 1.1] verdict
} -result meets

test verdict-setup-ratio-past {a setup check slower than the ratio fails} -body {
    dict get [constraint_points::verdict setup_fall 200e-12 190e-12 1 1.1001 1.1] check
} -result fails

test verdict-setup-ratio-within {a setup check within the ratio works} -body {
    dict get [constraint_points::verdict setup_fall 200e-12 190e-12 1 1.0999 1.1] check
} -result works

test verdict-hold-ratio {a hold check keeps the old value and takes no ratio} -body {
    dict get [constraint_points::verdict hold_rise 200e-12 190e-12 1 1.5 1.1] verdict
} -result meets

test verdict-check-fails {a failed check misses even where the table meets} -body {
    dict get [constraint_points::verdict hold_fall 200e-12 190e-12 0 0.0 1.1] verdict
} -result misses

test verdict-garbled-good {a check result other than 0 or 1 fails} -body {
    constraint_points::verdict hold_fall 200e-12 190e-12 x 0.0 1.1
} -returnCodes error -result {check result "x" is not 0 or 1}

test verdict-no-ratio {a working check with no clock-to-Q ratio fails} -body {
    constraint_points::verdict setup_rise 200e-12 190e-12 1 0.0 1.1
} -returnCodes error -result {check run works with a clock-to-Q ratio of 0.0}

test verdict-garbled-figure {a simulated figure that is no number fails} -body {
    constraint_points::verdict setup_rise 200e-12 {} 1 1.0 1.1
} -returnCodes error -result {simulated "" is not a number}

test verdict-unknown-kind {an unknown kind fails} -body {
    constraint_points::verdict recovery_rise 200e-12 190e-12 1 1.0 1.1
} -returnCodes error -result {unknown constraint kind recovery_rise}

# =============================================================================
# Reading the tables as a timer does
# =============================================================================

# Hand calculation on the setup table of no_hold.lib, whose rows are CLK
# transitions of 0.05 and 0.5 ns and whose columns are D transitions of the
# same values.
#   D rising at CLK 1.2 ns, D 0.05 ns: 0.149 + (0.126 - 0.149) * 1.15 / 0.45
#   = 0.09022 ns
#   D falling at CLK 0.05 ns, D 1.2 ns: 0.174 + (0.287 - 0.174) * 1.15 / 0.45
#   = 0.46278 ns
#   D rising at CLK 0.01 ns, D 0.01 ns: rows 0.14064 and 0.11782 ns at D
#   0.01 ns, so 0.14064 + (0.11782 - 0.14064) * (-0.04 / 0.45) = 0.14267 ns
test read-beyond-clock {a CLK transition past the last entry is extrapolated} -body {
    ps [constraint_points::read_figure [case_table no_hold.lib] ir_dffp_c2mos_1 setup_rise 1.2e-9 5e-11]
} -result 90.2

test read-beyond-data {a D transition past the last entry is extrapolated} -body {
    ps [constraint_points::read_figure [case_table no_hold.lib] ir_dffp_c2mos_1 setup_fall 5e-11 1.2e-9]
} -result 462.8

test read-below-both {transitions below the first entries are extrapolated} -body {
    ps [constraint_points::read_figure [case_table no_hold.lib] ir_dffp_c2mos_1 setup_rise 1e-11 1e-11]
} -result 142.7

test read-entry {a table entry is read as it stands} -body {
    ps [constraint_points::read_figure [case_table no_hold.lib] ir_dffp_c2mos_1 setup_fall 5e-10 5e-11]
} -result 313.0

test interpolate-still-refuses {interpolation alone still refuses a point outside the range} -body {
    set cell [liberty::find_cell [case_table no_hold.lib] ir_dffp_c2mos_1]
    set timing [lindex [liberty::find_timing [liberty::find_pin $cell D] CLK setup_rising] 0]
    liberty::interpolate [liberty::read_table $timing rise_constraint] 1.2 0.05
} -returnCodes error -result {index_1 point 1.2 is outside the table's range 0.05 to 0.5}

test read-no-table {a missing hold group fails} -body {
    constraint_points::read_figure [case_table no_hold.lib] ir_dffp_c2mos_1 hold_rise 1e-10 1e-10
} -returnCodes error -result {no hold_rising timing group in pin D of ir_dffp_c2mos_1}

test read-swapped-axes {a template with the transitions swapped fails} -body {
    constraint_points::read_figure [case_table swapped_axes.lib] ir_dffp_c2mos_1 setup_rise 1e-10 1e-10
} -returnCodes error -result {lu_table_template constraint_2x2 of table rise_constraint has variable_1 constrained_pin_transition, expected related_pin_transition}

test read-no-library {a missing library fails} -body {
    liberty::read [file join $cases absent.lib]
} -returnCodes error -match glob -result {*absent.lib*}

# OpenSTA reads the committed ss_hot library at one point of the bench,
# hold with D falling at a 0.05 ns CLK and a 1.2 ns D transition, and its
# library hold time must equal the bench's figure to the printed digit.
test read-second-source {OpenSTA's library hold time equals the bench's read figure} -body {
    set script [file join [tcltest::temporaryDirectory] hold_read.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        "read_liberty $ss_liberty" \
        "read_verilog [file join $cases one_flop.v]" \
        "link_design one_flop" \
        "create_clock -name clk -period 10 \[get_ports clk\]" \
        "set_clock_transition 0.05 \[get_clocks clk\]" \
        "set_input_transition 1.2 \[get_ports d\]" \
        "set_input_delay 0 -clock clk \[get_ports d\]" \
        "report_checks -path_delay min -fall_to \[get_pins flop/D\] -format full -digits 4" \
        "exit"] \n]
    close $handle
    set report [exec sta -no_init -no_splash -exit $script 2>@1]
    if {![regexp -line {^\s*(-?[0-9.]+)\s+[-0-9.]+\s+library hold time} $report -> sta_ns]} {
        error "no library hold time in the OpenSTA report:\n$report"
    }
    set bench [constraint_points::read_figure [liberty::read $ss_liberty] ir_dffp_c2mos_1 hold_fall 5e-11 1.2e-9]
    expr {abs($sta_ns - $bench * 1e9) < 0.00051 ? "agree" : "OpenSTA $sta_ns ns, bench [expr {$bench * 1e9}] ns"}
} -cleanup {
    file delete $script
} -result agree

# =============================================================================
# Session points on a model of the cell
# =============================================================================

# The model fails below a boundary of 100 ps and slows towards it, reaching
# 1.1 times the settled 300 ps exactly at the boundary.
proc model_probe {sessionName cell corner plan kind clock_slew data_slew offset} {
    incr ::model_runs
    lappend ::model_calls [list $kind $clock_slew $data_slew]
    if {$offset < 70e-12} {
        return {good 0 delays {}}
    }
    return [dict create good 1 delays [list [expr {300e-12 * (1 + 0.1 * exp(-($offset - 100e-12) / 10e-12))}]]]
}

test session-points-model {points find the model's boundary and rate the check run} -setup {
    rename session::probe session::real_probe
    rename model_probe session::probe
    set ::model_runs 0
    set ::model_calls {}
} -body {
    set points [list \
        [dict create kind setup_rise clock 1e-10 data 1e-9 read 100e-12 check 105e-12] \
        [dict create kind hold_fall clock 1e-10 data 2e-10 read 57e-12 check 60e-12]]
    set result [session::points ::nothing [cells::get ir_dffp_c2mos_1] {} $char::plan $points]
    set values [ngspice::values [join [dict get $result lines] \n] \
        {point_0_value point_0_good point_0_ratio point_1_value point_1_good}]
    set settled [llength [lsearch -all -exact $::model_calls [list setup_rise 1e-10 5e-11]]]
    list [expr {abs([dict get $values point_0_value] - 100e-12) <= 1e-12}] \
        [expr {int([dict get $values point_0_good])}] \
        [format %.4f [dict get $values point_0_ratio]] \
        [expr {abs([dict get $values point_1_value] - 100e-12) <= 1e-12}] \
        [expr {int([dict get $values point_1_good])}] \
        $settled [expr {[dict get $result runs] == $::model_runs}]
} -cleanup {
    rename session::probe model_probe
    rename session::real_probe session::probe
} -result {1 1 1.0607 1 0 1 1}

test session-point-seeded {a seeded point searches from its seed in small steps} -setup {
    rename session::probe session::real_probe
    rename model_probe session::probe
    set ::model_runs 0
    set ::model_calls {}
} -body {
    set point [dict create kind setup_fall clock 2e-10 data 2e-10 read 80e-12 check 84e-12 seed 100.4e-12]
    set result [session::point ::nothing [cells::get ir_dffp_c2mos_1] {} $char::plan $point {3e-10}]
    list [expr {abs([dict get $result value] - 100e-12) <= 1e-12}] [dict get $result good] \
        [expr {[dict get $result steps] <= 3}]
} -cleanup {
    rename session::probe model_probe
    rename session::real_probe session::probe
} -result {1 1 1}

test seed-points-read {seeds are read from another session's log in point order} -body {
    set path [makeFile "point_0_value = 1.0000000e-10\npoint_1_value = -2.0000000e-10" seed_points.log]
    set seeded [session::seed_points $path {{kind setup_rise} {kind hold_fall}}]
    lmap point $seeded {dict get $point seed}
} -cleanup {
    removeFile seed_points.log
} -result {1.0000000e-10 -2.0000000e-10}

test seed-points-missing {a seed log without one of the points fails} -body {
    set path [makeFile "point_0_value = 1.0000000e-10" seed_points.log]
    session::seed_points $path {{kind setup_rise} {kind hold_fall}}
} -cleanup {
    removeFile seed_points.log
} -returnCodes error -result {no line for point_1_value}

test seed-points-no-log {a missing seed log fails} -body {
    session::seed_points [file join $cases absent.log] {{kind setup_rise}}
} -returnCodes error -match glob -result {no ngspice log at *absent.log}

test session-point-no-kind {a point without its kind fails} -body {
    session::point ::nothing [cells::get ir_dffp_c2mos_1] {} $char::plan {clock 1e-10 data 1e-10 read 0 check 0} {3e-10}
} -returnCodes error -result {constraint point has no kind}

# =============================================================================
# Result rows
# =============================================================================

set two_points [list \
    [dict create kind hold_fall clock 5e-11 data 1.2e-9 read -460e-12 check -437e-12] \
    [dict create kind setup_rise clock 1.2e-9 data 5e-11 read 9e-12 check 11e-12]]

test rows-from-log {each point gives one row with its verdict} -body {
    set text [join {
        "point_0_value = -3.7700000e-10" "point_0_good = 0.0000000e+00" "point_0_ratio = 0.0000000e+00"
        "point_1_value = 1.0000000e-11" "point_1_good = 1.0000000e+00" "point_1_ratio = 1.0500000e+00"
    } \n]
    set rows [constraint_points::rows ir_dffp_c2mos_1 ss_hot $two_points $text]
    list [join [lindex $rows 0] ,] [join [lindex $rows 1] ,] [llength [constraint_points::misses $rows]]
} -result {ir_dffp_c2mos_1,ss_hot,hold_fall,0.05,1.2,-460.0,-437.0,fails,-377.0,83.0,18.9,misses ir_dffp_c2mos_1,ss_hot,setup_rise,1.2,0.05,9.0,11.0,works,10.0,1.0,2.0,meets 1}

test rows-missing-line {a log without one of the values fails} -body {
    set text [join {
        "point_0_value = -3.7700000e-10" "point_0_good = 0.0000000e+00" "point_0_ratio = 0.0000000e+00"
        "point_1_value = 1.0000000e-11" "point_1_good = 1.0000000e+00"
    } \n]
    constraint_points::rows ir_dffp_c2mos_1 ss_hot $two_points $text
} -returnCodes error -result {no line for point_1_ratio}

test rows-garbled-line {a garbled value fails} -body {
    set text [join {
        "point_0_value = -3.7700000e-10" "point_0_good = 0.0000000e+00" "point_0_ratio = 0.0000000e+00"
        "point_1_value = nan" "point_1_good = 1.0000000e+00" "point_1_ratio = 1.0500000e+00"
    } \n]
    constraint_points::rows ir_dffp_c2mos_1 ss_hot $two_points $text
} -returnCodes error -result {garbled line for point_1_value: "point_1_value = nan"}

test misses-both-orders {misses keeps the missing rows whatever their order} -body {
    set meets {a b c d e f g h i j k meets}
    set misses {a b c d e f g h i j k misses}
    list [llength [constraint_points::misses [list $meets $misses]]] \
        [llength [constraint_points::misses [list $misses $meets]]]
} -result {1 1}

test main-unknown-option {an unknown option fails} -body {
    constraint_points::main {-fast}
} -returnCodes error -result {unknown option "-fast" (only -jobs N is known)}

test main-lib-without-folder {-lib without its folder fails} -body {
    constraint_points::main {-jobs 2 -lib}
} -returnCodes error -result {-lib needs a folder}

cleanupTests
