# -----------------------------------------------------------------------------
# sleep_order.test   wake delay search, order runs and the write of s low
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set fixtures [file join $here cases sleep_order]
source [file join $root benches sleep_order.tcl]

set vdd     1.8
set limit   0.16
set limits  {1 0.16 0 0.16}
set tt      {name tt process tt vdd 1.80 temp 27}

# =============================================================================
# Helpers
# =============================================================================

# Printed values of a search of one stored value, with the changes given.
proc search_values {value changes} {
    set tag least_[expr {$value ? "one" : "zero"}]
    if {$value} {
        set values [dict create $tag 7.9101563e-10 ${tag}_width 9.7656250e-12 ${tag}_runs 11 \
            ${tag}_top_kept 1 ${tag}_bottom_lost 1 ${tag}_q_kept 1.799997 ${tag}_s_kept 5.08e-05 \
            ${tag}_q_lost 7.27e-06 ${tag}_s_lost 1.799977]
    } else {
        set values [dict create $tag 0 ${tag}_width 0 ${tag}_runs 2 \
            ${tag}_top_kept 1 ${tag}_bottom_lost 0 ${tag}_q_kept 6.03e-06 ${tag}_s_kept 1.799995 \
            ${tag}_q_lost 0 ${tag}_s_lost 0]
    }
    dict for {key number} $changes {
        dict set values $tag$key $number
    }
    return $values
}

proc least {value {changes {}}} {
    return [sleep_order::least [search_values $value $changes] $value $::vdd $::limit]
}

proc case_file {name} {
    return [file join $::fixtures $name]
}

# =============================================================================
# Judging a run
# =============================================================================

test kept-one-inside {a stored 1 with Q 0.1599 V below VDD is kept} -body {
    sleep_order::kept 1 [expr {$vdd - 0.1599}] 0.1 $vdd $limit
} -result 1

test kept-one-past {a stored 1 with Q 0.1601 V below VDD is lost} -body {
    sleep_order::kept 1 [expr {$vdd - 0.1601}] 0.1 $vdd $limit
} -result 0

test kept-zero-inside {a stored 0 with Q at 0.1599 V is kept} -body {
    sleep_order::kept 0 0.1599 1.7 $vdd $limit
} -result 1

test kept-zero-past {a stored 0 with Q at 0.1601 V is lost} -body {
    sleep_order::kept 0 0.1601 1.7 $vdd $limit
} -result 0

test kept-one-s-side {a stored 1 needs s below half the supply, and half itself is lost} -body {
    list [sleep_order::kept 1 $vdd 0.899 $vdd $limit] [sleep_order::kept 1 $vdd 0.901 $vdd $limit] \
        [sleep_order::kept 1 $vdd 0.9 $vdd $limit]
} -result {1 0 0}

test kept-zero-s-side {a stored 0 needs s above half the supply, and half itself is lost} -body {
    list [sleep_order::kept 0 0 0.901 $vdd $limit] [sleep_order::kept 0 0 0.899 $vdd $limit] \
        [sleep_order::kept 0 0 0.9 $vdd $limit]
} -result {1 0 0}

test kept-garbled {a level that is not a number is refused} -body {
    sleep_order::kept 1 1.8x 0.1 $vdd $limit
} -returnCodes error -result {Q is "1.8x", not a level}

# =============================================================================
# Search results
# =============================================================================

test least-searched {a converged search gives its least kept delay} -body {
    least 1
} -result 7.9101563e-10

test least-bottom-kept {a bottom that keeps the value is the least delay} -body {
    least 0
} -result 0

test least-top-lost {a value lost at the top of the range stops the bench} -body {
    least 1 {_top_kept 0 _runs 1}
} -returnCodes error -result {least wake delay of a stored 1: the value is lost at the top of the search (5000 ps)}

test least-kept-end-past-q {a kept end whose Q is 0.1601 V off its rail is refused} -body {
    least 1 [list _q_kept [expr {$vdd - 0.1601}]]
} -returnCodes error -match glob -result {least wake delay of a stored 1: the run at 791.016 ps counts as kept but Q is *}

test least-kept-end-inside-q {a kept end whose Q is 0.1599 V off its rail passes} -body {
    least 1 [list _q_kept [expr {$vdd - 0.1599}]]
} -result 7.9101563e-10

test least-kept-end-past-s {a kept end whose s is just above half the supply is refused} -body {
    least 1 {_s_kept 0.9001}
} -returnCodes error -match glob -result {*counts as kept but Q is 1.8 V and s 0.9001 V}

test least-lost-end-kept {a lost end that the limits would keep is refused} -body {
    least 1 {_q_lost 1.7 _s_lost 0.1}
} -returnCodes error -match glob -result {least wake delay of a stored 1: the run below 791.016 ps counts as lost but *}

test least-lost-end-past-q {a lost end whose Q is 0.1601 V off its rail counts as lost} -body {
    least 1 [list _q_lost [expr {$vdd - 0.1601}] _s_lost 0.1]
} -result 7.9101563e-10

test least-unconverged {a bracket wider than the tolerance is refused} -body {
    least 1 {_width 1.953125e-11}
} -returnCodes error -result {least wake delay of a stored 1 did not converge within 12 runs (bracket 19.5 ps)}

test least-over-limit {a search of more runs than the limit is refused} -body {
    least 1 {_runs 13}
} -returnCodes error -result {least wake delay of a stored 1 took 13 runs, more than the limit of 12}

test least-bottom-moved {a kept bottom whose delay is not the bottom is refused} -body {
    least 0 {{} 1e-10}
} -returnCodes error -result {least wake delay of a stored 0: the bottom of the search kept the value but the least delay is 1e-10 s}

test least-missing-value {a search without its kept end's Q is refused} -body {
    sleep_order::least [dict remove [search_values 1 {}] least_one_q_kept] 1 $vdd $limit
} -returnCodes error -result {no result least_one_q_kept}

# =============================================================================
# Search logs
# =============================================================================

test read-search {both least delays are read from a clean log} -body {
    sleep_order::read_search [case_file search.out] $tt $limits
} -result {1 7.9101563e-10 0 0.0000000e+00}

test read-search-top-lost {a log whose top run lost the value stops the bench} -body {
    sleep_order::read_search [case_file search_top_lost.out] $tt $limits
} -returnCodes error -match glob -result {least wake delay of a stored 1: the value is lost at the top of the search (5000 ps), see *search_top_lost.out}

test read-search-missing {a missing log is refused} -body {
    sleep_order::read_search [case_file absent.out] $tt $limits
} -returnCodes error -match glob -result {no ngspice log at *absent.out}

test read-search-garbled {a log with a garbled value is refused} -body {
    sleep_order::read_search [case_file search_garbled.out] $tt $limits
} -returnCodes error -match glob -result {garbled line for least_one: "least_one = 7.9101563e-1O" in *search_garbled.out}

test read-search-temperature {a log with one analysis at another temperature is refused} -body {
    sleep_order::read_search [case_file search_hot.out] $tt $limits
} -returnCodes error -match glob -result {an analysis ran at 125.000000 C where 27 C was set, see *search_hot.out}

test read-search-count {a log of more analyses than its runs is refused} -setup {
    set text [ngspice::read_text [case_file search.out] log]
    set path [makeFile "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n$text" extra.out]
} -body {
    sleep_order::read_search $path $tt $limits
} -cleanup {
    removeFile extra.out
} -returnCodes error -match glob -result {*extra.out shows 14 analyses, not 13}

# =============================================================================
# Published delay
# =============================================================================

test limiting-corner-order {the greater least delay wins whichever corner comes first} -body {
    list [sleep_order::limiting {tt {1 1e-9 0 0} ss_hot {1 2e-9 0 0}}] \
        [sleep_order::limiting {ss_hot {1 2e-9 0 0} tt {1 1e-9 0 0}}]
} -result {{ss_hot 1 2e-9} {ss_hot 1 2e-9}}

test limiting-value-order {the greater least delay wins whichever stored value comes first} -body {
    list [sleep_order::limiting {tt {1 1e-9 0 3e-9}}] [sleep_order::limiting {tt {0 3e-9 1 1e-9}}]
} -result {{tt 0 3e-9} {tt 0 3e-9}}

test limiting-tie {of equal least delays the first corner is taken} -body {
    sleep_order::limiting {tt {1 1e-9 0 0} ss_hot {1 1e-9 0 0}}
} -result {tt 1 1e-9}

test limiting-none {no least delays are refused} -body {
    sleep_order::limiting {}
} -returnCodes error -result {no least delays to compare}

test limiting-garbled {a least delay that is not a number is refused} -body {
    sleep_order::limiting {tt {1 1e-9x 0 0}}
} -returnCodes error -result {least delay of a stored 1 at tt is "1e-9x"}

test published-round-up {the margin is added and the sum rounded up to 100 ps} -body {
    format %.4g [sleep_order::published 7.9101563e-10]
} -result 1.1e-09

test published-whole {a sum on a whole 100 ps stays there} -body {
    format %.4g [sleep_order::published 1.2e-9]
} -result 1.5e-09

test published-just-past {a sum 1 ps past a whole 100 ps rounds up} -body {
    format %.4g [sleep_order::published 1.201e-9]
} -result 1.6e-09

test published-zero {a least delay of 0 publishes the margin} -body {
    format %.4g [sleep_order::published 0]
} -result 3e-10

test published-garbled {a greatest delay that is not a number is refused} -body {
    sleep_order::published none
} -returnCodes error -result {greatest least delay "none" is not a delay}

# =============================================================================
# Fixed runs
# =============================================================================

test read-checks {each case's levels and verdict are read from a clean log} -body {
    set cases [dict filter [sleep_order::cases] key chosen wake_no_delay]
    set outcomes [sleep_order::read_checks [case_file checks.out] $tt $cases $limits]
    list [dict get $outcomes chosen 1 kept] [dict get $outcomes chosen 0 kept] \
        [dict get $outcomes wake_no_delay 1 kept] [dict get $outcomes wake_no_delay 1 high] \
        [sleep_order::verdict [dict get $outcomes chosen]] [sleep_order::verdict [dict get $outcomes wake_no_delay]]
} -result {1 1 0 1.7999680e+00 kept {lost 1}}

test read-checks-missing-case {a log without a case's values is refused} -body {
    set cases [dict filter [sleep_order::cases] key chosen entry_together]
    sleep_order::read_checks [case_file checks.out] $tt $cases $limits
} -returnCodes error -match glob -result {no line for q_read_entry_together_one in *checks.out}

test read-checks-missing-log {a missing log is refused} -body {
    sleep_order::read_checks [case_file absent.out] $tt [dict filter [sleep_order::cases] key chosen] $limits
} -returnCodes error -match glob -result {no ngspice log at *absent.out}

test read-checks-garbled {a log with a garbled value is refused} -setup {
    set text [ngspice::read_text [case_file checks.out] log]
    set path [makeFile [string map {"q_read_chosen_one = 1.7999970e+00" "q_read_chosen_one = 1.7999970e+0O"} $text] garbled.out]
} -body {
    sleep_order::read_checks $path $tt [dict filter [sleep_order::cases] key chosen wake_no_delay] $limits
} -cleanup {
    removeFile garbled.out
} -returnCodes error -match glob -result {garbled line for q_read_chosen_one*}

test verdict-both {a case that lost both values names both} -body {
    sleep_order::verdict {1 {kept 0} 0 {kept 0}}
} -result {lost 1 and 0}

test where-lost {lost values are named by corner, or as every corner} -body {
    set outcomes {
        tt      {chosen {1 {kept 1} 0 {kept 1}} wake_no_delay {1 {kept 0} 0 {kept 1}}}
        ss_hot  {chosen {1 {kept 1} 0 {kept 0}} wake_no_delay {1 {kept 0} 0 {kept 1}}}
    }
    list [sleep_order::where_lost $outcomes chosen] [sleep_order::where_lost $outcomes wake_no_delay] \
        [join [sleep_order::order_summary $outcomes {chosen wake_no_delay}]]
} -result {{lost 0 at ss_hot} {lost 1 at every corner} {The chosen order lost a stored 0 at ss_hot. The order wake_no_delay lost a stored 1 at every corner.}}

test cases-count {the chosen order, four alternatives and twenty edge moves} -body {
    set cases [sleep_order::cases]
    list [dict size $cases] [llength [dict keys $cases move_*]]
} -result {25 20}

test cases-move-one-edge {a move shifts its own edge only} -body {
    set case [dict get [sleep_order::cases] move_wake_sleepb_early]
    list [dict get $case wake] [dict get $case entry]
} -result {{SAVE 0 SAVEB 0 SLEEP 0 SLEEPB -3e-10 CLAMP 0} {SAVE 0 SAVEB 0 SLEEP 1e-9 SLEEPB 1e-9 CLAMP 2e-9}}

test deck-threads {a deck runs one thread with a fixed seed} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /kit
} -body {
    set deck [sleep_order::deck "sleep order" $tt [case_file netlist.cdl] \
        [sleep_order::check_control $tt [dict filter [sleep_order::cases] key chosen] 1.1e-9]]
    bench::check_deck $deck
    list [regexp -line {^cload\s+q\s+0\s+40f$} $deck] [regexp -all {\ntran } $deck] \
        [regexp -line {^let delay = 1.0999999999999999e-09$} $deck]
} -cleanup {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
} -result {1 2 1}

# =============================================================================
# Inputs
# =============================================================================

test limits-locked {both retention rows give 0.16 V in the locked limits file} -body {
    sleep_order::limits [file join $root signoff retention.limits.toml]
} -result {1 0.16 0 0.16}

test limits-missing-row {a limits file without the stored-0 row is refused} -body {
    sleep_order::limits [case_file limits.toml]
} -returnCodes error -match glob -result {*limits.toml holds 0 spec rows named retain_zero_sleep, not 1}

test limits-garbled {a spec line without a value is refused} -body {
    sleep_order::spec_max [case_file limits_garbled.toml] retain_zero_sleep
} -returnCodes error -match glob -result {*limits_garbled.toml:12: garbled spec line "max"}

test limits-missing-file {a missing limits file is refused} -body {
    sleep_order::limits [case_file absent.toml]
} -returnCodes error -match glob -result {no limits file at *absent.toml}

test netlist-ports {ports over a continued .subckt line are read in order} -body {
    sleep_order::check_netlist [case_file netlist.cdl]
} -result {}

test netlist-swapped {a netlist with two ports exchanged is refused} -body {
    sleep_order::check_netlist [case_file swapped.cdl]
} -returnCodes error -match glob -result {*swapped.cdl gives ir_dffp_sleep_1 the ports "CLK D SLEEP SLEEPB SAVEB SAVE *}

test netlist-missing {a missing netlist is refused} -body {
    sleep_order::check_netlist [case_file absent.spice]
} -returnCodes error -match glob -result {no netlist at *absent.spice}

test netlist-fingerprint {a netlist's fingerprint is 16 hex digits, and a missing one has none} -body {
    list [regexp {^[0-9a-f]{16}$} [sleep_order::fingerprint [case_file netlist.cdl]]] \
        [catch {sleep_order::fingerprint [case_file absent.spice]}]
} -result {1 1}

test netlist-kind {a CDL file is the schematic, anything else extracted} -body {
    list [sleep_order::netlist_kind cells/x/x.cdl] [sleep_order::netlist_kind build/extracted/x.spice]
} -result {schematic extracted}

test options-netlist {-netlist sets the netlist and -jobs the pool} -body {
    sleep_order::options {-netlist a.cdl -jobs 3}
} -result {a.cdl 3}

test options-no-path {-netlist without its path is refused} -body {
    sleep_order::options {-jobs 3 -netlist}
} -returnCodes error -result {-netlist needs a path}

test corners-study {the signoff corners come first, then each study corner once} -body {
    dict keys [sleep_order::corners [file join $root signoff retention.limits.toml] $sleep_order::study]
} -result {tt ss_hot tt_125C_1v62 tt_125C_1v98 ss_125C_1v62 ss_125C_1v98 ff_125C_1v62 ff_125C_1v98 sf_125C_1v62 sf_125C_1v98 fs_125C_1v62 fs_125C_1v98}

# =============================================================================
# Writing s low
# =============================================================================

test write-low-read {a write that brings Q to VDD passes} -body {
    set figures [write_low::read [case_file write_low.out] $tt $limits]
    list [dict get $figures written] [lrange [write_low::row tt $figures] 4 end]
} -result {1 {0.000 181 1.800 2171 pass}}

test write-low-blocked {a write that never takes s below half fails with no times} -body {
    set figures [write_low::read [case_file write_low_blocked.out] $tt $limits]
    list [dict get $figures written] [lrange [write_low::row tt $figures] 4 end]
} -result {0 {1.700 never 0.001 never fail}}

test write-low-q-past {Q 0.1601 V below VDD at the end of the phase fails} -setup {
    set text [ngspice::read_text [case_file write_low.out] log]
    set path [makeFile [string map {"q_end = 1.7999960e+00" "q_end = 1.6399000e+00"} $text] past.out]
} -body {
    dict get [write_low::read $path $tt $limits] written
} -cleanup {
    removeFile past.out
} -result 0

test write-low-q-inside {Q 0.1599 V below VDD at the end of the phase passes} -setup {
    set text [ngspice::read_text [case_file write_low.out] log]
    set path [makeFile [string map {"q_end = 1.7999960e+00" "q_end = 1.6401000e+00"} $text] inside.out]
} -body {
    dict get [write_low::read $path $tt $limits] written
} -cleanup {
    removeFile inside.out
} -result 1

test write-low-not-stored {a write that did not start from a stored 0 stops the bench} -setup {
    set text [ngspice::read_text [case_file write_low.out] log]
    set path [makeFile [string map {"s_before = 1.8000170e+00" "s_before = 2.1000000e-01"} $text] unstored.out]
} -body {
    write_low::read $path $tt $limits
} -cleanup {
    removeFile unstored.out
} -returnCodes error -match glob -result {the stored 0 was not made before the write: s 0.210 V, Q 0.000 V, see *}

test write-low-missing {a missing write log is refused} -body {
    write_low::read [case_file absent.out] $tt $limits
} -returnCodes error -match glob -result {no ngspice log at *absent.out}

test write-low-garbled {a write log with a garbled flag is refused} -setup {
    set text [ngspice::read_text [case_file write_low.out] log]
    set path [makeFile [string map {"s_crossed = 1.0000000e+00" "s_crossed = 5.0000000e-01"} $text] flag.out]
} -body {
    write_low::read $path $tt $limits
} -cleanup {
    removeFile flag.out
} -returnCodes error -match glob -result {s_crossed is 5.0000000e-01, not 0 or 1, see *}

cleanupTests
