# -----------------------------------------------------------------------------
# leakage_probe.test   parsing and tables of the leakage probe
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases probe]
source [file join [file dirname $here] benches leakage_probe.tcl]

# =============================================================================
# Helpers
# =============================================================================

# a full result set, every device at every column
proc full_results {} {
    set results [dict create]
    set value 1.0e-14
    foreach {device label instance} $probe::devices {
        foreach {corner celsius} $probe::columns {
            dict set results id $device $corner $celsius $value
            set value [expr {$value * 1.3}]
        }
    }
    dict set results is pfet_01v8_hvt_l0p15 tt 27 3.0e-15
    return $results
}

proc full_geometry {} {
    return {
        x1  {subckt sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 ad 0.1218 as 0.1218 pd 1.42 ps 1.42}
        x3a {subckt sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 ad 0.1218 as 0.0441 pd 1.42 ps 0.63}
    }
}

proc full_check {} {
    return {
        card phighvt_model.48 models continuous/models_fet.spice
        fet continuous/parameters_fet_tt.spice drain 2.25e-12 source 2.9e-15
        probe 2.247e-12 gidl 2.246e-12 junction 5.6e-16 estimate 2.2466e-12
        ratio 1.0002
    }
}

proc scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base leakage_probe_test_[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# =============================================================================
# ngspice output
# =============================================================================

test read-good {well-formed output gives every value and both temperatures} -body {
    set run [ngspice::read_log [file join $cases good.out] [probe::names tt]]
    list [dict size [dict get $run values]] \
        [dict get $run values id_nfet_01v8_l0p15_t27] \
        [dict get $run values is_pfet_01v8_hvt_l0p15_t27] \
        [dict get $run temperatures]
} -result {13 3.5858469e-14 2.9282132e-15 {27.000000 125.000000}}

test read-missing-line {a missing measure line is an error} -body {
    ngspice::read_log [file join $cases missing.out] [probe::names tt]
} -returnCodes error -match glob -result {no line for id_pfet_01v8_l0p15_t125 in *missing.out}

test read-garbled-line {a value line without a number is an error} -body {
    ngspice::read_log [file join $cases garbled.out] [probe::names tt]
} -returnCodes error -match glob -result {garbled line for id_nfet_01v8_l0p50_t27: *}

test read-not-a-number {nan is not a value} -body {
    ngspice::values "id_x_t27 = nan\n" id_x_t27
} -returnCodes error -result {garbled line for id_x_t27: "id_x_t27 = nan"}

test read-twice {a name printed twice is an error} -body {
    ngspice::values "id_x_t27 = 1e-12\nid_x_t27 = 2e-12\n" id_x_t27
} -returnCodes error -result {2 lines for id_x_t27}

test read-failed-run {error lines fail a run that exited with 0} -body {
    ngspice::read_log [file join $cases failed.out] [probe::names tt]
} -returnCodes error -match glob -result {ngspice reported a problem in *failed.out: Error: RHS "i(vd7)" invalid}

test read-no-file {a missing log is an error} -body {
    ngspice::read_log [file join $cases absent.out] [probe::names tt]
} -returnCodes error -match glob -result {no ngspice log at *absent.out}

test problems-none {a clean log has no problem lines} -body {
    set handle [open [file join $cases good.out]]
    set text [read $handle]
    close $handle
    ngspice::problems $text
} -result {}

# =============================================================================
# Result set
# =============================================================================

test collect-good {a good corner fills its columns} -body {
    set results [probe::collect {} tt [file join $cases good.out] 0]
    list [dict get $results id pfet_01v8_l0p15 tt 125] [dict keys [dict get $results id]]
} -result {2.8040937e-09 {nfet_01v8_l0p15 nfet_01v8_l0p50 nfet_01v8_stack2_l0p15 pfet_01v8_l0p15 pfet_01v8_hvt_l0p15 pfet_01v8_hvt_l0p35}}

test collect-exit-status {a non-zero exit stops the run} -body {
    probe::collect {} ss [file join $cases good.out] 1
} -returnCodes error -match glob -result {ngspice for corner ss exited with status 1, see *}

test collect-not-run {a corner that never ran stops the run} -body {
    probe::collect {} fs [file join $cases good.out] {}
} -returnCodes error -result {corner fs did not run}

test collect-temperature {a run that stayed at 27 C is refused} -body {
    probe::collect {} tt [file join $cases stuck.out] 0
} -returnCodes error -match glob -result {corner tt ran at 27.000000 C where 125 C was set, see *}

test collect-sense {a current of the wrong sense is refused} -setup {
    set folder [scratch]
    set handle [open [file join $cases good.out]]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder ngspice.log] w]
    puts $handle [string map {"id_nfet_01v8_l0p15_t27 = 3.5858469e-14" "id_nfet_01v8_l0p15_t27 = -3.5858469e-14"} $text]
    close $handle
} -body {
    probe::collect {} tt [file join $folder ngspice.log] 0
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {id_nfet_01v8_l0p15_t27 is -3.5858469e-14 A in corner tt, not a current of the expected sense}

test complete-missing-corner {a corner missing from the results stops the run} -body {
    set results [probe::collect {} tt [file join $cases good.out] 0]
    probe::complete $results
} -returnCodes error -result {no result for nfet_01v8_l0p15 at ss 125 C}

test complete-missing-device {a device missing from one column stops the run} -body {
    set results [full_results]
    dict unset results id pfet_01v8_hvt_l0p35 fs
    probe::complete $results
} -returnCodes error -result {no result for pfet_01v8_hvt_l0p35 at fs 125 C}

test complete-full {a full result set passes} -body {
    probe::complete [full_results]
} -result {}

# =============================================================================
# Second source
# =============================================================================

test compare-equal {equal currents give a ratio of 1} -body {
    probe::compare 2.0e-12 2.0e-12 1.5
} -result 1.0

test compare-larger-inside {probe 1.49 times the estimate passes} -body {
    format %.2f [probe::compare 1.49e-12 1.0e-12 1.5]
} -result 1.49

test compare-larger-past {probe 1.51 times the estimate fails} -body {
    probe::compare 1.51e-12 1.0e-12 1.5
} -returnCodes error -match glob -result {second source: probe 1.51e-12 A and estimate 1e-12 A differ by a ratio of 1.510, outside a factor of 1.5}

test compare-smaller-inside {probe 1/1.49 of the estimate passes} -body {
    format %.3f [probe::compare 1.0e-12 1.49e-12 1.5]
} -result 0.671

test compare-smaller-past {probe 1/1.51 of the estimate fails} -body {
    probe::compare 1.0e-12 1.51e-12 1.5
} -returnCodes error -match glob -result {*ratio of 0.662, outside a factor of 1.5}

test compare-double {a factor of 2 is caught either way} -body {
    list [catch {probe::compare 2.0e-12 1.0e-12 1.5}] [catch {probe::compare 1.0e-12 2.0e-12 1.5}]
} -result {1 1}

test compare-sense {a probe of the wrong sense fails} -body {
    probe::compare -2.0e-12 2.0e-12 1.5
} -returnCodes error -result {second source: probe current is "-2.0e-12", not a positive number}

test evaluate-expression {card expressions take the section's parameters} -body {
    set section [probe::section [file join $cases library.spice] tt]
    format %.4e [probe::evaluate {{9.364E-9+sw_activecd}} [dict get $section parameters]]
} -result 1.0364e-08

test evaluate-unknown {an unknown parameter is an error} -body {
    probe::evaluate {{1+sw_nothing}} {}
} -returnCodes error -result {unknown parameter sw_nothing in "1+sw_nothing"}

test section-missing {a section the library lacks is an error} -body {
    probe::section [file join $cases library.spice] ff
} -returnCodes error -result {model library has no section ff}

test model-card-bin {the bin covering W and L is chosen, lower edge inclusive} -body {
    set models [file join $cases models_fet.spice]
    list [lindex [probe::model_card $models demo_pfet 0.42 0.15] 0] \
        [lindex [probe::model_card $models demo_pfet 0.55 0.15] 0]
} -result {demo_model.1 demo_model.2}

test model-card-none {a size outside every bin is an error} -body {
    probe::model_card [file join $cases models_fet.spice] demo_pfet 2.0 0.15
} -returnCodes error -result {0 bins of demo_model cover W 2.0 um L 0.15 um}

test estimate-junction {junction part uses AD in um2 and PD less the gate edge} -body {
    set models [file join $cases models_fet.spice]
    set section [probe::section [file join $cases library.spice] tt]
    lassign [probe::model_card $models demo_pfet 0.42 0.15] name card
    set geometry {w 0.42 l 0.15 ad 0.1218 pd 1.42}
    set estimate [probe::drain_body_estimate $card [dict get $section parameters] $geometry 27 1.8]
    list [dict get $estimate gidl] [format %.4e [dict get $estimate junction]]
} -result {0.0 1.1218e-16}

# =============================================================================
# Tables
# =============================================================================

test format-units {currents take three figures in the fitting unit} -body {
    lmap amps {3.5858e-14 1.0995e-13 2.2521e-12 1.6771e-11 2.8041e-09 1.3463e-08 5.6e-16} {
        probe::format_current $amps
    }
} -result {{35.9 fA} {110 fA} {2.25 pA} {16.8 pA} {2.80 nA} {13.5 nA} {0.56 fA}}

test format-rounding {rounding up to 1000 moves to the next unit} -body {
    list [probe::format_current 9.996e-13] [probe::format_current 999.4e-15]
} -result {{1.00 pA} {999 fA}}

test format-zero {zero is never written} -body {
    probe::format_current 0
} -returnCodes error -result {cannot format "0" as a current}

test format-negative {a negative current is never written} -body {
    probe::format_current -1e-12
} -returnCodes error -result {cannot format "-1e-12" as a current}

test format-text {text is not a current} -body {
    probe::format_current 1.2e-1x
} -returnCodes error -result {cannot format "1.2e-1x" as a current}

test csv-lines {the table names its run and holds every cell} -body {
    set lines [split [string trim [probe::csv "RUN" [full_results]]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines 3]
} -result {39 {# Generated by "tclsh benches/leakage_probe.tcl", do not edit.} {# Run RUN.} device,corner,temperature_c,current_a nfet_01v8_l0p15,tt,27,1.0000e-14}

test rst-table {the datasheet section names its run and fills every cell} -body {
    set text [probe::rst "RUN" [full_results] [full_check] [full_geometry]]
    set lines [split $text \n]
    set row [lsearch -inline $lines "*pfet_01v8_hvt, L 0.35 um*"]
    list [lindex $lines 0] [lindex $lines 1] [regexp {AD = AS = 0.1218 um²} $text] \
        [regexp {0.21 um long} $text] [llength [regexp -all -inline {[0-9.]+ [fpn]A} $row]] \
        [regexp {Ratio of probe to estimate  1.0002} $text]
} -result {{.. Generated by "tclsh benches/leakage_probe.tcl", do not edit.} {.. Run RUN.} 1 1 6 1}

test rst-table-blank {a missing cell stops the table} -body {
    set results [full_results]
    dict unset results id nfet_01v8_l0p50 sf
    probe::rst "RUN" $results [full_check] [full_geometry]
} -returnCodes error -result {no result for nfet_01v8_l0p50 at sf 125 C}

# =============================================================================
# Deck and options
# =============================================================================

test deck-instances {every device instance states W, L, AD, AS, PD and PS} -body {
    set handle [open [file join [file dirname $here] benches leakage_probe.sp]]
    set geometry [probe::instances [read $handle]]
    close $handle
    list [lsort [dict keys $geometry]] [dict get $geometry x3b ad] [dict get $geometry x5 subckt]
} -result {{x1 x2 x3a x3b x4 x5 x6} 0.0441 sky130_fd_pr__pfet_01v8_hvt}

test deck-instance-incomplete {an instance without PS is refused} -body {
    probe::instances "x9 d 0 s 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1.4\n"
} -returnCodes error -result {instance x9 in the deck has no ps}

test pool-size {pool size comes from -jobs, then IR_JOBS, then 2} -setup {
    set saved [array get ::env IR_JOBS]
    unset -nocomplain ::env(IR_JOBS)
} -body {
    set sizes [list [probe::pool_size {}]]
    set ::env(IR_JOBS) 3
    lappend sizes [probe::pool_size {}] [probe::pool_size {-jobs 4}]
    lappend sizes [catch {probe::pool_size {-jobs 0}}] [catch {probe::pool_size {-jobs two}}]
} -cleanup {
    unset -nocomplain ::env(IR_JOBS)
    array set ::env $saved
} -result {2 3 4 1 1}

# =============================================================================
# Worker pool
# =============================================================================

test pool-runs-all {every job runs in its own folder and logs its output} -setup {
    set base [scratch]
    set jobs {}
    foreach name {alpha beta gamma} {
        file mkdir [file join $base $name]
        set handle [open [file join $base $name deck.sp] w]
        puts $handle 0
        close $handle
        lappend jobs [dict create name $name folder [file join $base $name] deck deck.sp]
    }
} -body {
    set program [list [info nameofexecutable] [file join $cases stand_in.tcl]]
    set outcome [ngspice::pool $jobs 2 $program]
    set run [ngspice::read_log [file join $base gamma ngspice.log] gamma]
    list [lsort [dict keys $outcome]] [lsort -unique [dict values $outcome]] [dict get $run values]
} -cleanup {
    file delete -force $base
} -result {{alpha beta gamma} 0 {gamma 0}}

test pool-stops {after a failed exit no further job starts} -setup {
    set base [scratch]
    set jobs {}
    foreach {name status} {alpha 3 beta 0 gamma 0} {
        file mkdir [file join $base $name]
        set handle [open [file join $base $name deck.sp] w]
        puts $handle $status
        close $handle
        lappend jobs [dict create name $name folder [file join $base $name] deck deck.sp]
    }
} -body {
    set program [list [info nameofexecutable] [file join $cases stand_in.tcl]]
    ngspice::pool $jobs 1 $program
} -cleanup {
    file delete -force $base
} -result {alpha 3}

test pool-bad-size {a pool size of zero is refused} -body {
    ngspice::pool {} 0 true
} -returnCodes error -result {pool size must be a whole number of at least 1, not "0"}

cleanupTests
