# -----------------------------------------------------------------------------
# search.test   constraint search on stand-in cells
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases search]
source [file join $root char search.tcl]
source [file join $root char ngspice.tcl]
source [file join $root char cells.tcl]
source [file join $root char decks.tcl]
source [file join $root char session.tcl]

# =============================================================================
# Stand-in cells
# =============================================================================

# Clock-to-Q of 200 ps, whose excess over the settled value grows tenfold
# every 11.5 ps towards the boundary, where it reaches 10%, and Q ends at
# the wrong level 3 ps below it. Offsets in ps.
proc cliff {boundary offset} {
    set ps [expr {$offset * 1e12}]
    if {$ps < $boundary - 3} {
        return [dict create good 0 delays {}]
    }
    set excess [expr {0.1 * exp(-($ps - $boundary) / 5.0)}]
    return [dict create good 1 delays [list [expr {200e-12 * (1 + $excess)}]]]
}

# The same for two outputs, the second degrading like a cell whose boundary
# lies at the given second value.
proc pair {first second offset} {
    set one [cliff $first $offset]
    set two [cliff $second $offset]
    if {![dict get $one good] || ![dict get $two good]} {
        return [dict create good 0 delays {}]
    }
    return [dict create good 1 delays [concat [dict get $one delays] [dict get $two delays]]]
}

# A cell that works with no delay at or above the boundary and fails below
# it with a degradation that falls only slowly towards it, so that a line
# through two failing runs points far above the bracket.
proc ledge {boundary offset} {
    set ps [expr {$offset * 1e12}]
    if {$ps >= $boundary} {
        return [dict create good 1 delays {200e-12}]
    }
    set degradation [expr {1.15 + 1e-4 * ($boundary - $ps)}]
    return [dict create good 1 delays [list [expr {200e-12 * $degradation}]]]
}

proc flat {offset} {
    return [dict create good 1 delays {200e-12}]
}

proc broken {offset} {
    return [dict create good 0 delays {}]
}

proc settings {args} {
    return [dict merge {near -1.5e-9 far 1.5e-9 tolerance 1e-12 limit 20 ratio 1.1} $args]
}

proc methods {result} {
    return [lmap step [dict get $result trace] {lindex $step 0}]
}

# value in ps less the boundary, to 0.1 ps
proc above {result boundary} {
    return [format %.1f [expr {[dict get $result value] * 1e12 - $boundary}]]
}

# =============================================================================
# Search
# =============================================================================

test search-full-range {without a guess the whole range is searched} -body {
    set result [search::boundary {cliff 150} [settings]]
    list [expr {[above $result 150] >= 0 && [above $result 150] <= 1.0}] \
        [expr {[dict get $result width] <= 1e-12}] [lrange [methods $result] 0 1]
} -result {1 1 {reference near}}

test search-guess-above {a guess above the boundary finds it} -body {
    set result [search::boundary {cliff 150} [settings guess 180e-12 span 250e-12 step 20e-12]]
    list [expr {[above $result 150] >= 0 && [above $result 150] <= 1.0}] [lindex [methods $result] 1]
} -result {1 guess}

test search-guess-below {a guess below the boundary finds the same point} -body {
    set result [search::boundary {cliff 150} [settings guess 120e-12 span 250e-12 step 20e-12]]
    expr {[above $result 150] >= 0 && [above $result 150] <= 1.0}
} -result 1

test search-neighbours-both-orders {unequal neighbours above and below agree within the tolerance} -body {
    set up [search::boundary {cliff 150} [settings guess 151e-12 span 250e-12]]
    set down [search::boundary {cliff 150} [settings guess 149e-12 span 250e-12]]
    expr {abs([dict get $up value] - [dict get $down value]) <= 1e-12}
} -result 1

test search-close-seed {a seed within the tolerance needs two runs after the reference} -body {
    set result [search::boundary {cliff 150} [settings guess 150.3e-12 span 250e-12]]
    dict get $result steps
} -result 3

test search-widen-down {a guess far above leaves the narrow bracket for the near end} -body {
    set result [search::boundary {cliff 150} [settings guess 800e-12 span 250e-12 step 20e-12]]
    set trace [methods $result]
    list [expr {"near" in $trace}] [expr {[above $result 150] >= 0 && [above $result 150] <= 1.0}]
} -result {1 1}

test search-widen-up {a guess far below leaves the narrow bracket for the far end} -body {
    set result [search::boundary {cliff 150} [settings guess -600e-12 span 250e-12 step 20e-12]]
    set offsets [lmap step [dict get $result trace] {lindex $step 1}]
    set beyond [llength [lmap offset [lrange $offsets 1 end] {
        expr {$offset > -350e-12 ? 1 : [continue]}
    }]]
    list [expr {$beyond > 0}] [expr {[above $result 150] >= 0 && [above $result 150] <= 1.0}]
} -result {1 1}

test search-outside-falls-back {an estimate above the bracket gives way to halving} -body {
    set result [search::boundary {ledge 150} [settings]]
    set trace [methods $result]
    set first [lsearch $trace interpolate]
    list [expr {$first > 0 && "halve" in [lrange $trace $first end]}] \
        [expr {[above $result 150] >= 0 && [above $result 150] <= 1.0}]
} -result {1 1}

test search-estimate-outside {the line through two slow failing runs points above the bracket} -body {
    set state [dict create ratio 1.1 slope {} high 150e-12 low 75e-12 \
        points [list [list 0.0 1.165] [list 75e-12 1.1575] [list 150e-12 1.0]]]
    expr {[search::Estimate $state] > 150e-12}
} -result 1

test search-estimate-slope {one run with an excess and a neighbour's slope give an estimate} -body {
    set state [dict create ratio 1.1 slope -2e11 high 160e-12 low {} \
        points [list [list 160e-12 [expr {1 + 0.1 * exp(-2.0)}]]]]
    format %.1f [expr {[search::Estimate $state] * 1e12}]
} -result 150.0

test search-estimate-noise {runs with an excess under a fiftieth of the ratio's give none} -body {
    set state [dict create ratio 1.1 slope {} high 300e-12 low {} \
        points [list [list 300e-12 1.001] [list 400e-12 1.0005]]]
    search::Estimate $state
} -result {}

test search-worst-output-first {the slower output decides, listed first} -body {
    set result [search::boundary {pair 170 150} [settings]]
    expr {[above $result 170] >= 0 && [above $result 170] <= 1.0}
} -result 1

test search-worst-output-last {the slower output decides, listed last} -body {
    set result [search::boundary {pair 150 170} [settings]]
    expr {[above $result 170] >= 0 && [above $result 170] <= 1.0}
} -result 1

test search-reference-given {a given settled clock-to-Q saves the far end's run} -body {
    set own [search::boundary {cliff 150} [settings guess 150.3e-12 span 250e-12]]
    set given [search::boundary {cliff 150} [settings guess 150.3e-12 span 250e-12 reference {200e-12}]]
    list [expr {[dict get $own steps] - [dict get $given steps]}] \
        [expr {[dict get $own value] == [dict get $given value]}]
} -result {1 1}

test search-works-everywhere {a cell that works at the near end does not bracket} -body {
    search::boundary flat [settings]
} -returnCodes error -match glob -result {the cell works at the near end of the search*}

test search-works-everywhere-guess {a guess does not hide a cell that works at the near end} -body {
    search::boundary flat [settings guess 100e-12 span 250e-12 step 20e-12]
} -returnCodes error -match glob -result {the cell works at the near end of the search*}

test search-fails-far {a cell that fails at the far end does not bracket} -body {
    search::boundary broken [settings]
} -returnCodes error -match glob -result {the cell fails at the far end of the search*}

test search-limit-exact {a search passes with exactly the runs it needs} -body {
    set steps [dict get [search::boundary {cliff 150} [settings]] steps]
    set result [search::boundary {cliff 150} [settings limit $steps]]
    expr {[dict get $result steps] == $steps}
} -result 1

test search-limit-one-short {a search that needs one more run than allowed fails} -body {
    set steps [dict get [search::boundary {cliff 150} [settings]] steps]
    search::boundary {cliff 150} [settings limit [expr {$steps - 1}]]
} -returnCodes error -match glob -result {the search took more than * runs*}

test search-setting-missing {a missing setting fails} -body {
    search::boundary {cliff 150} [dict remove [settings] tolerance]
} -returnCodes error -result {search setting tolerance is missing}

test search-span-missing {a guess without a span fails} -body {
    search::boundary {cliff 150} [settings guess 100e-12]
} -returnCodes error -result {search setting span is missing for the guess}

test search-settings-order {a near end above the far end fails} -body {
    search::boundary {cliff 150} [settings near 1.5e-9 far -1.5e-9]
} -returnCodes error -match glob -result {search settings are out of order*}

test search-probe-garbled {a probe that gives no level fails} -body {
    search::boundary {apply {{offset} {return {delays {}}}}} [settings]
} -returnCodes error -match glob -result {the probe at 1500.0 ps gave no good}

test search-probe-delays {a probe with too few delays fails} -body {
    search::boundary {pair 150 150} [settings reference {200e-12}]
} -returnCodes error -match glob -result {the probe gave 2 delays for 1 outputs}

test search-reference-garbled {a settled clock-to-Q that is no delay fails} -body {
    search::boundary {cliff 150} [settings reference {-2e-10}]
} -returnCodes error -result {the settled clock-to-Q "-2e-10" is not a delay}

# =============================================================================
# Runs read from ngspice
# =============================================================================

proc reply {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test probe-result-good {a good run gives its clock-to-Q} -body {
    session::probe_result [reply good.out] {{}}
} -result {good 1 delays 2.5312340e-10}

test probe-result-column {a column is good only where every bit is} -body {
    dict get [session::probe_result [reply column_one_bad.out] {_q0 _q1}] good
} -result 0

test probe-result-missing {a reply without a clock-to-Q fails} -body {
    session::probe_result [reply missing.out] {{}}
} -returnCodes error -result {no line for delay}

test probe-result-garbled {a garbled clock-to-Q fails} -body {
    session::probe_result [reply garbled.out] {{}}
} -returnCodes error -match glob -result {garbled line for delay*}

test probe-result-flag {a level flag other than 0 or 1 fails} -body {
    session::probe_result [reply flag.out] {{}}
} -returnCodes error -result {good is 5.0000000e-01, not 0 or 1}

# =============================================================================
# Starting guesses
# =============================================================================

test guess-seed {a seed's same point comes first} -body {
    session::guess {0,0 1e-10} {0,1 3e-10} {} 0 1
} -result 3e-10

test guess-plane {three found points give the fourth by a plane} -body {
    format %.3g [session::guess {0,0 1e-10 0,1 2e-10 1,0 1.5e-10} {} {} 1 1]
} -result 2.5e-10

test guess-partner-step {the partner's step along the data slew is added} -body {
    format %.3g [session::guess {0,0 1e-10} {} {0,0 5e-11 0,1 1.4e-10} 0 1]
} -result 1.9e-10

test guess-partner-step-down {a falling partner step is added too} -body {
    format %.3g [session::guess {0,0 1e-10} {} {0,0 1.4e-10 0,1 5e-11} 0 1]
} -result 1e-11

test guess-left {without a partner the left point is taken} -body {
    session::guess {0,0 1e-10} {} {} 0 1
} -result 1e-10

test guess-partner {a first point takes the partner's} -body {
    session::guess {} {} {0,0 7e-11} 0 0
} -result 7e-11

test guess-none {a first point with nothing known has no guess} -body {
    session::guess {} {} {} 0 0
} -result {}

test seed-table-missing {a seed log without a point fails} -body {
    session::seed_table [file join $cases seed_short.out] setup_rise \
        {clock_slews {5e-11 5e-10} data_slews {5e-11 5e-10}}
} -returnCodes error -result {no line for setup_rise_1_1}

test seed-table-absent {a seed log that is not there fails} -body {
    session::seed_table [file join $cases no_such_seed.out] setup_rise \
        {clock_slews {5e-11 5e-10} data_slews {5e-11 5e-10}}
} -returnCodes error -match glob -result {no ngspice log at *no_such_seed.out}

test seed-table-problem {a seed log that reports a problem fails} -body {
    session::seed_table [makeFile "setup_rise_0_0 = 1.0e-10\nError: no convergence" seed_bad.out] setup_rise \
        {clock_slews {5e-11} data_slews {5e-11}}
} -returnCodes error -match glob -result {ngspice reported a problem in *seed_bad.out*}

# =============================================================================
# Job files
# =============================================================================

test job-missing {a missing job file fails} -body {
    session::read_job [file join $cases no_such_job.tcl]
} -returnCodes error -match glob -result {no job file at *no_such_job.tcl}

test job-garbled {a job file that holds no dict fails} -body {
    session::read_job [makeFile "cell \{ir_dffp_c2mos_1" garbled_job.tcl]
} -returnCodes error -match glob -result {*garbled_job.tcl does not hold a dict}

test job-key-missing {a job file without a program fails} -body {
    session::read_job [makeFile "cell a corner {} plan {} kinds delay deck deck.sp" short_job.tcl]
} -returnCodes error -match glob -result {*short_job.tcl has no program}

test job-seeds-default {a job file without seeds has none} -body {
    dict get [session::read_job [makeFile "cell a corner {} plan {} kinds delay deck deck.sp program ngspice" job.tcl]] seeds
} -result {}

cleanupTests
