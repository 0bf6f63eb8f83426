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
            dict set results is $device $corner $celsius [expr {$value * 0.4}]
            set value [expr {$value * 1.3}]
        }
    }
    dict set results is pfet_01v8_hvt_l0p15 tt 27 3.0e-15
    return $results
}

proc deck_geometry {} {
    set handle [open [file join [file dirname $::here] benches leakage_probe.sp]]
    set geometry [probe::instances [read $handle]]
    close $handle
    return $geometry
}

proc full_geometry {} {
    return [deck_geometry]
}

proc kit_rules {} {
    return $probe::rules
}

# least drain of one kind at a width, rounded for comparison
proc least {rules width kind} {
    set least [dict get [probe::least_drain $rules $width] $kind]
    lmap key {length area perimeter} {format %.4f [dict get $least $key]}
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
        [dict get $run values id_pfet_01v8_hvt_l0p35_least_uncontacted_t125] \
        [dict get $run values is_nfet_01v8_stack2_l0p15_least_shared_t125] \
        [dict get $run temperatures]
} -result {52 3.5858469e-14 2.9286469e-15 3.0285513e-12 8.4537830e-13 {27.000000 125.000000}}

test read-wide-pfet {the 0.70 um pfet is read at both temperatures} -body {
    set run [ngspice::read_log [file join $cases good.out] [probe::names tt]]
    list [dict get $run values id_pfet_01v8_w0p70_l0p15_t27] \
        [dict get $run values is_pfet_01v8_w0p70_l0p15_t125]
} -result {1.6026031e-10 1.5497282e-08}

test names-every-source {every device is read for drain and source current} -body {
    set names [probe::names ss]
    list [llength $names] [lindex $names 0] [lindex $names 1] [lindex $names end]
} -result {26 id_nfet_01v8_l0p15_t125 is_nfet_01v8_l0p15_t125 is_pfet_01v8_hvt_l0p35_least_uncontacted_t125}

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
} -returnCodes error -match glob -result {ngspice reported a problem in *failed.out: Error: RHS "i(vd14)" invalid}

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
    set results [probe::collect {} tt [file join $cases good.out]]
    list [dict get $results id pfet_01v8_l0p15 tt 125] \
        [dict get $results is pfet_01v8_hvt_l0p35_least_contacted tt 125] \
        [lsort [dict keys [dict get $results id]]] \
        [expr {[lsort [dict keys [dict get $results id]]] eq [lsort [dict keys [dict get $results is]]]}]
} -result {2.8040937e-09 1.9007539e-13 {nfet_01v8_l0p15 nfet_01v8_l0p50 nfet_01v8_stack2_l0p15 nfet_01v8_stack2_l0p15_least_contacted nfet_01v8_stack2_l0p15_least_shared nfet_01v8_stack2_l0p15_least_uncontacted pfet_01v8_hvt_l0p15 pfet_01v8_hvt_l0p35 pfet_01v8_hvt_l0p35_least_contacted pfet_01v8_hvt_l0p35_least_shared pfet_01v8_hvt_l0p35_least_uncontacted pfet_01v8_l0p15 pfet_01v8_w0p70_l0p15} 1}

test collect-temperature {a run that stayed at 27 C is refused} -body {
    probe::collect {} tt [file join $cases stuck.out]
} -returnCodes error -match glob -result {an analysis ran at 27.000000 C where 125 C was set, see *stuck.out}

test collect-other-corner {a log holds the temperatures of its own corner only} -body {
    probe::collect {} ss [file join $cases good.out]
} -returnCodes error -match glob -result {*good.out shows 2 analyses, not 1}

test collect-sense {a current of the wrong sense is refused} -setup {
    set folder [scratch]
    set handle [open [file join $cases good.out]]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder ngspice.log] w]
    puts $handle [string map {"id_nfet_01v8_l0p15_t27 = 3.5858469e-14" "id_nfet_01v8_l0p15_t27 = -3.5858469e-14"} $text]
    close $handle
} -body {
    probe::collect {} tt [file join $folder ngspice.log]
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {id_nfet_01v8_l0p15_t27 is -3.5858469e-14 A in corner tt, not a current of the expected sense}

test collect-source-sense {a source current of the wrong sense is refused} -setup {
    set folder [scratch]
    set handle [open [file join $cases good.out]]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder ngspice.log] w]
    puts $handle [string map {"is_pfet_01v8_hvt_l0p35_least_shared_t125 = 1.9007539e-13" "is_pfet_01v8_hvt_l0p35_least_shared_t125 = -1.9007539e-13"} $text]
    close $handle
} -body {
    probe::collect {} tt [file join $folder ngspice.log]
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {is_pfet_01v8_hvt_l0p35_least_shared_t125 is -1.9007539e-13 A in corner tt, not a current of the expected sense}

test complete-missing-corner {a corner missing from the results stops the run} -body {
    set results [probe::collect {} tt [file join $cases good.out]]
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

test complete-missing-source {a source current missing from one column stops the run} -body {
    set results [full_results]
    dict unset results is nfet_01v8_stack2_l0p15_least_shared ss
    probe::complete $results
} -returnCodes error -result {no source current for nfet_01v8_stack2_l0p15_least_shared at ss 125 C}

test complete-garbled-source {a source current that is not a number stops the run} -body {
    set results [full_results]
    dict set results is pfet_01v8_hvt_l0p35_least_uncontacted fs 125 1.2e-1x
    probe::complete $results
} -returnCodes error -result {source current for pfet_01v8_hvt_l0p35_least_uncontacted at fs 125 C is "1.2e-1x"}

# =============================================================================
# Drain-to-body part
# =============================================================================

proc pair {drain source} {
    set results [dict create]
    dict set results id dev ss 125 $drain
    dict set results is dev ss 125 $source
    return $results
}

test drain-body-split {drain less source, and its share of the drain} -body {
    lassign [probe::drain_body [pair 1.0e-11 4.0e-12] dev ss 125] part share
    list [format %.4e $part] [format %.4f $share]
} -result {6.0000e-12 0.6000}

test drain-body-source-larger {a source current above the drain current is refused} -body {
    probe::drain_body [pair 4.0e-12 1.0e-11] dev ss 125
} -returnCodes error -result {drain-to-body current of dev at ss 125 C is not resolved (drain 4.0000000e-12 A, source 1.0000000e-11 A)}

test drain-body-order {the split is not symmetric in drain and source} -body {
    list [catch {probe::drain_body [pair 1.0e-11 4.0e-12] dev ss 125}] \
        [catch {probe::drain_body [pair 4.0e-12 1.0e-11] dev ss 125}]
} -result {0 1}

test drain-body-equal {equal drain and source currents are refused} -body {
    probe::drain_body [pair 2.5e-12 2.5e-12] dev ss 125
} -returnCodes error -match glob -result {drain-to-body current of dev at ss 125 C is not resolved *}

test drain-body-resolution-inside {a part of 1.1 millionths of the drain passes} -body {
    lassign [probe::drain_body [pair 1.0e-9 [expr {1.0e-9 - 1.1e-15}]] dev ss 125] part share
    format %.2e $share
} -result 1.10e-06

test drain-body-resolution-past {a part of 0.9 millionths of the drain is refused} -body {
    probe::drain_body [pair 1.0e-9 [expr {1.0e-9 - 0.9e-15}]] dev ss 125
} -returnCodes error -match glob -result {drain-to-body current of dev at ss 125 C is not resolved *}

test drain-body-floor-inside {a part of 1.1e-17 A passes} -body {
    lassign [probe::drain_body [pair 2.0e-15 [expr {2.0e-15 - 1.1e-17}]] dev ss 125] part share
    format %.2e $part
} -result 1.10e-17

test drain-body-floor-past {a part of 0.9e-17 A is refused} -body {
    probe::drain_body [pair 2.0e-15 [expr {2.0e-15 - 0.9e-17}]] dev ss 125
} -returnCodes error -match glob -result {drain-to-body current of dev at ss 125 C is not resolved *}

test drain-body-no-source {a missing source current is an error} -body {
    set results [pair 1.0e-11 4.0e-12]
    dict unset results is
    probe::drain_body $results dev ss 125
} -returnCodes error -result {no is for dev at ss 125 C}

test drain-body-garbled {a drain current that is not a number is an error} -body {
    probe::drain_body [pair 1.0e-1x 4.0e-12] dev ss 125
} -returnCodes error -result {id for dev at ss 125 C is "1.0e-1x"}

test drain-body-zero-source {a zero source current is an error} -body {
    probe::drain_body [pair 1.0e-11 0] dev ss 125
} -returnCodes error -result {is for dev at ss 125 C is "0"}

test hot-columns {the 125 C columns in table order} -body {
    probe::hot_columns
} -result {tt 125 ss 125 ff 125 sf 125 fs 125}

test hot-columns-none {a column set without 125 C is an error} -setup {
    set saved $probe::columns
    set probe::columns {tt 27 tt 100}
} -body {
    probe::hot_columns
} -cleanup {
    set probe::columns $saved
} -returnCodes error -result {no column at 125 C}

# =============================================================================
# Least drain
# =============================================================================

test least-drain-kit {the kit's rules at W 0.42 um} -body {
    set rules [kit_rules]
    list [least $rules 0.42 contacted] [least $rules 0.42 shared] [least $rules 0.42 uncontacted]
} -result {{0.2650 0.1113 1.3700} {0.1400 0.0588 0.7000} {0.1050 0.0441 0.6300}}

test least-drain-width-inside {at W 0.29 um the one-way enclosure still fits across} -body {
    least [kit_rules] 0.29 contacted
} -result {0.2650 0.0769 1.1100}

test least-drain-width-past {at W 0.289 um the one-way enclosure moves along the drain} -body {
    least [kit_rules] 0.289 contacted
} -result {0.2850 0.0824 1.1480}

test least-drain-contact-fits {at W 0.25 um a contact just fits} -body {
    least [kit_rules] 0.25 contacted
} -result {0.2850 0.0713 1.0700}

test least-drain-too-narrow {at W 0.249 um no contact fits} -body {
    probe::least_drain [kit_rules] 0.249
} -returnCodes error -result {a contact does not fit a drain 0.249 um wide}

test least-drain-gate-rule-larger {a longer poly.7 overhang sets the contacted drain} -body {
    set rules [kit_rules]
    dict set rules diffusion_past_gate 0.30
    lindex [least $rules 0.42 contacted] 0
} -result 0.3000

test least-drain-gate-rule-smaller {a shorter poly.7 overhang leaves the contact stack} -body {
    set rules [kit_rules]
    dict set rules diffusion_past_gate 0.20
    lindex [least $rules 0.42 contacted] 0
} -result 0.2650

test least-drain-spacing-larger {a poly spacing above the contact stack sets the shared node} -body {
    set rules [kit_rules]
    dict set rules poly_spacing 0.30
    list [lindex [least $rules 0.42 shared] 0] [lindex [least $rules 0.42 uncontacted] 0]
} -result {0.1500 0.1500}

test least-drain-spacing-smaller {a poly spacing below the contact stack leaves the shared node} -body {
    set rules [kit_rules]
    dict set rules poly_spacing 0.20
    list [lindex [least $rules 0.42 shared] 0] [lindex [least $rules 0.42 uncontacted] 0]
} -result {0.1400 0.1000}

test least-drain-missing-rule {a missing rule is an error} -body {
    set rules [kit_rules]
    dict unset rules contact_to_gate
    probe::least_drain $rules 0.42
} -returnCodes error -result {no rule for contact_to_gate}

test least-drain-garbled-rule {a rule that is not a number is an error} -body {
    set rules [kit_rules]
    dict set rules contact 0.17x
    probe::least_drain $rules 0.42
} -returnCodes error -result {rule contact is "0.17x"}

test least-drain-garbled-width {a width that is not a number is an error} -body {
    probe::least_drain [kit_rules] 0.42u
} -returnCodes error -result {width is "0.42u"}

test check-drains-deck {the deck's least drains match the rules} -body {
    probe::check_drains [deck_geometry]
} -result {}

test check-drains-area-inside {AD 0.00004 um2 off the least passes} -body {
    set geometry [deck_geometry]
    dict set geometry x7 ad 0.11134
    probe::check_drains $geometry
} -result {}

test check-drains-area-past {AD 0.00006 um2 off the least is refused} -body {
    set geometry [deck_geometry]
    dict set geometry x7 ad 0.11136
    probe::check_drains $geometry
} -returnCodes error -result {AD of x7 is 0.11136, the least contacted drain gives 0.1113}

test check-drains-perimeter-past {PD 0.00006 um below the least is refused} -body {
    set geometry [deck_geometry]
    dict set geometry x12a pd 0.69994
    probe::check_drains $geometry
} -returnCodes error -result {PD of x12a is 0.69994, the least shared drain gives 0.7000}

test check-drains-no-far-end {a contacted drain without its far end is refused} -body {
    set geometry [deck_geometry]
    dict set geometry x9a pd 0.95
    probe::check_drains $geometry
} -returnCodes error -result {PD of x9a is 0.95, the least contacted drain gives 1.3700}

test check-drains-missing {a least-drain device missing from the deck is an error} -body {
    set geometry [deck_geometry]
    dict unset geometry x11
    probe::check_drains $geometry
} -returnCodes error -result {deck has no instance x11 for pfet_01v8_hvt_l0p35_least_shared}

test check-drains-garbled {an AD that is not a number is refused} -body {
    set geometry [deck_geometry]
    dict set geometry x8 ad 0.0441x
    probe::check_drains $geometry
} -returnCodes error -result {AD of x8 is 0.0441x, the least uncontacted drain gives 0.0441}

test check-drains-kind {an unknown drain kind is an error} -setup {
    set saved $probe::drains
    set probe::drains {pfet_01v8_hvt_l0p35_least_shared narrow}
} -body {
    probe::check_drains [deck_geometry]
} -cleanup {
    set probe::drains $saved
} -returnCodes error -result {drain kind of pfet_01v8_hvt_l0p35_least_shared is "narrow"}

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

test model-card-kit-bins {the deck's two pfet_01v8 widths fall in different kit bins} -body {
    set geometry [deck_geometry]
    set models [dict get [probe::section [probe::library] tt] models]
    lmap instance {x4 x13} {
        set values [dict get $geometry $instance]
        lindex [probe::model_card $models [dict get $values subckt] \
                    [dict get $values w] [dict get $values l]] 0
    }
} -result {pshort_model.48 pshort_model.40}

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
} -result {81 {# Generated by "tclsh benches/leakage_probe.tcl", do not edit.} {# Run RUN.} device,corner,temperature_c,drain_current_a,source_current_a nfet_01v8_l0p15,tt,27,1.0000e-14,4.0000e-15}

test csv-missing-source {a missing source current stops the table} -body {
    set results [full_results]
    dict unset results is pfet_01v8_l0p15 ff
    probe::csv "RUN" $results
} -returnCodes error -result {no source current for pfet_01v8_l0p15 at ff 125 C}

test format-share {shares take three figures} -body {
    lmap share {0.421 0.0987 0.00301 0.000427 0.999 1.0 0.00000100} {
        probe::format_share $share
    }
} -result {{42.1 %} {9.87 %} {0.301 %} {0.0427 %} {99.9 %} {100 %} {0.000100 %}}

test format-share-rounding {99.95 % rounds up to 100 %, 99.94 % does not} -body {
    list [probe::format_share 0.99951] [probe::format_share 0.99949] [probe::format_share 0.099951]
} -result {{100 %} {99.9 %} {10.0 %}}

test format-share-past {a share just above 1 is never written} -body {
    probe::format_share 1.000001
} -returnCodes error -result {cannot format "1.000001" as a share}

test format-share-zero {a zero share is never written} -body {
    probe::format_share 0
} -returnCodes error -result {cannot format "0" as a share}

test format-share-text {text is not a share} -body {
    probe::format_share 0.4x
} -returnCodes error -result {cannot format "0.4x" as a share}

test skew-note-sf-fast-n {sf with the faster nfet and slower pfet is called out} -body {
    set results [full_results]
    dict set results id nfet_01v8_l0p15 sf 125 2.0e-11
    dict set results id nfet_01v8_l0p15 fs 125 1.0e-11
    dict set results id pfet_01v8_l0p15 sf 125 1.0e-11
    dict set results id pfet_01v8_l0p15 fs 125 2.0e-11
    string range [probe::skew_note $results] 0 40
} -result {Note that the sf section gives the faster}

test skew-note-sf-fast-p {sf with the slower nfet and faster pfet follows the library} -body {
    set results [full_results]
    dict set results id nfet_01v8_l0p15 sf 125 1.0e-11
    dict set results id nfet_01v8_l0p15 fs 125 2.0e-11
    dict set results id pfet_01v8_l0p15 sf 125 2.0e-11
    dict set results id pfet_01v8_l0p15 fs 125 1.0e-11
    string range [probe::skew_note $results] 0 45
} -result {The sf section gives the slower nfet and the f}

test skew-note-same {no opposite skew is said so} -body {
    set results [full_results]
    dict set results id nfet_01v8_l0p15 sf 125 2.0e-11
    dict set results id nfet_01v8_l0p15 fs 125 1.0e-11
    dict set results id pfet_01v8_l0p15 sf 125 2.0e-11
    dict set results id pfet_01v8_l0p15 fs 125 1.0e-11
    string range [probe::skew_note $results] 0 40
} -result {The sf and fs sections do not skew the nf}

test rst-table {the datasheet section names its run and fills every cell} -body {
    set text [probe::rst "RUN" [full_results] [full_check] [full_geometry]]
    set lines [split $text \n]
    set row [lsearch -inline $lines "*pfet_01v8_hvt, L 0.35 um  *"]
    list [lindex $lines 0] [lindex $lines 1] [regexp {AD = AS = 0.1218 um²} $text] \
        [regexp {0.21 um\s+long} $text] [llength [regexp -all -inline {[0-9.]+ [fpn]A} $row]] \
        [regexp {Ratio of probe to estimate  1.0002} $text]
} -result {{.. Generated by "tclsh benches/leakage_probe.tcl", do not edit.} {.. Run RUN.} 1 1 6 1}

test rst-least-drain {the least drains are given from the deck} -body {
    set text [probe::rst "RUN" [full_results] [full_check] [full_geometry]]
    list [regexp {0.265 um long,\s+AD = 0.1113 um² and\s+PD = 1.37 um} $text] \
        [regexp {0.28 um long[^.]*AD = 0.0588 um² and\s+PD = 0.70 um} $text] \
        [regexp {AD = 0.0441 um² and\s+PD = 0.63 um} $text] \
        [regexp {licon.11\s+Contact to gate\s+0.055 um} $text]
} -result {1 1 1 1}

test rst-wide-pfet {the 0.70 um pfet is described and given at every column} -body {
    set text [probe::rst "RUN" [full_results] [full_check] [full_geometry]]
    set row [lsearch -inline [split $text \n] "   pfet_01v8, W 0.70 um, L 0.15 um  *"]
    list [regexp {AD = AS = 0.203 um² and\s+PD = PS = 1.98 um at\s+0.70 um} $text] \
        [regexp {pfet_01v8 model changes parameter bin with width, so a\s+current at\s+0.42 um does not scale to 0.70 um\.} $text] \
        [llength [regexp -all -inline {[0-9.]+ [fpn]A} $row]]
} -result {1 1 6}

test rst-drain-body {tables 3 and 4 give every device at every 125 C corner} -body {
    set text [probe::rst "RUN" [full_results] [full_check] [full_geometry]]
    set lines [split $text \n]
    set third [lsearch $lines "*Table 3. Drain-to-body current"]
    set fourth [lsearch $lines "*Table 4. Drain-to-body share*"]
    set label "two nfet_01v8 in series, L 0.15 um, least shared contacted drain"
    set current [lsearch -inline [lrange $lines $third $fourth] "*$label*"]
    set share [lsearch -inline [lrange $lines $fourth end] "*$label*"]
    list [lrange [lindex $lines [expr {$third + 3}]] 1 end] \
        [llength [regexp -all -inline {[0-9.]+ [fpn]A} $current]] \
        [regexp -all -inline {[0-9.]+ %} $share]
} -result {{tt 125 C ss 125 C ff 125 C sf 125 C fs 125 C} 5 {{60.0 %} {60.0 %} {60.0 %} {60.0 %} {60.0 %}}}

test rst-drain-body-unresolved {a source current above the drain at 125 C stops the table} -body {
    set results [full_results]
    dict set results is pfet_01v8_hvt_l0p35_least_contacted ff 125 1.0
    probe::rst "RUN" $results [full_check] [full_geometry]
} -returnCodes error -match glob -result {drain-to-body current of pfet_01v8_hvt_l0p35_least_contacted at ff 125 C is not resolved *}

test rst-table-blank {a missing cell stops the table} -body {
    set results [full_results]
    dict unset results id nfet_01v8_l0p50 sf
    probe::rst "RUN" $results [full_check] [full_geometry]
} -returnCodes error -result {no result for nfet_01v8_l0p50 at sf 125 C}

test rst-source-blank {a missing source current stops the table} -body {
    set results [full_results]
    dict unset results is nfet_01v8_l0p15 tt
    probe::rst "RUN" $results [full_check] [full_geometry]
} -returnCodes error -result {no source current for nfet_01v8_l0p15 at tt 27 C}

# =============================================================================
# Deck
# =============================================================================

test deck-instances {every device instance states W, L, AD, AS, PD and PS} -body {
    set geometry [deck_geometry]
    list [lsort -dictionary [dict keys $geometry]] [dict get $geometry x3b ad] \
        [dict get $geometry x5 subckt] [dict get $geometry x9a pd] [dict get $geometry x10b as]
} -result {{x1 x2 x3a x3b x4 x5 x6 x7 x8 x9a x9b x10a x10b x11 x12a x12b x13} 0.0441 sky130_fd_pr__pfet_01v8_hvt 1.37 0.1218}

test deck-wide-pfet {the 0.70 um pfet has the contacted ends of the other devices} -body {
    set geometry [deck_geometry]
    set wide [dict get $geometry x13]
    set ends [expr {[dict get $geometry x1 ad] / [dict get $geometry x1 w]}]
    list [dict get $wide subckt] [dict get $wide w] [dict get $wide l] \
        [format %.4f [expr {[dict get $wide ad] / [dict get $wide w]}]] [format %.4f $ends] \
        [format %.4f [expr {2.0 * ($ends + [dict get $wide w])}]] \
        [dict get $wide as] [dict get $wide pd] [dict get $wide ps]
} -result {sky130_fd_pr__pfet_01v8 0.70 0.15 0.2900 0.2900 1.9800 0.203 1.98 1.98}

test deck-devices {every device of the tables has its instances in the deck} -body {
    set geometry [deck_geometry]
    set missing {}
    foreach {device label instance} $probe::devices {
        foreach name $instance {
            if {![dict exists $geometry $name]} {
                lappend missing $name
            }
        }
    }
    list [expr {[llength $probe::devices] / 3}] $missing
} -result {13 {}}

test deck-instance-incomplete {an instance without PS is refused} -body {
    probe::instances "x9 d 0 s 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1.4\n"
} -returnCodes error -result {instance x9 in the deck has no ps}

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
