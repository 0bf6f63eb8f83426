# -----------------------------------------------------------------------------
# leakage_hand_sum.test   hand sum of the baseline's leakage power
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases hand_sum]
source [file join [file dirname $here] benches leakage_hand_sum.tcl]
source [file join [file dirname $here] char liberty_reader.tcl]

set typical [file join [file dirname $here] lib iron_retain__tt_027C_1v80.lib]

# =============================================================================
# Helpers
# =============================================================================

proc committed_text {} {
    return [ngspice::read_text $handsum::table "device table"]
}

# The committed table with one edit, written to a scratch file.
proc edited_table {from to} {
    set text [committed_text]
    set edited [string map [list $from $to] $text]
    if {$edited eq $text} {
        error "edit \"$from\" matched nothing in the committed table"
    }
    return [makeFile $edited edited_table.csv]
}

# Published leakage of the baseline in state !CLK&!D&!Q, in nW. The library
# must be at the hand sum's corner and state its power in nW.
proc liberty_leakage {path} {
    set library [liberty::read $path]
    set attributes [dict get $library attributes]
    foreach {key want} [list leakage_power_unit 1nW nom_voltage $handsum::bias \
                            nom_temperature $handsum::celsius] {
        if {![dict exists $attributes $key] || [dict get $attributes $key] != $want} {
            error "$path does not give $key $want"
        }
    }

    set cell [liberty::find_cell $library ir_dffp_c2mos_1]
    set values {}
    foreach group [dict get $cell groups] {
        if {[dict get $group type] ne "leakage_power"} {
            continue
        }
        set attributes [dict get $group attributes]
        if {[dict exists $attributes when] && [dict get $attributes when] eq "!CLK&!D&!Q"} {
            if {![dict exists $attributes value]} {
                error "leakage_power group of state !CLK&!D&!Q in $path has no value"
            }
            lappend values [dict get $attributes value]
        }
    }
    if {[llength $values] != 1} {
        error "$path gives [llength $values] leakage_power groups for state !CLK&!D&!Q"
    }
    return [lindex $values 0]
}

# The committed typical Liberty with the state's value scaled, written to a
# scratch file.
proc scaled_liberty {factor} {
    set text [ngspice::read_text $::typical "Liberty file"]
    set pattern {(when : "!CLK&!D&!Q";\s*value : )([0-9.eE+-]+)}
    if {![regexp $pattern $text -> head value]} {
        error "no value of state !CLK&!D&!Q in $::typical"
    }
    set scaled [format %.6g [expr {$value * $factor}]]
    regsub $pattern $text "\\1$scaled" text
    return [makeFile $text scaled.lib]
}

# =============================================================================
# Committed table
# =============================================================================

test sum-committed {the committed table sums to the figure worked by hand} -body {
    # two 0.70 um pfets, one full and two bound nfets, two pairs
    set amps [expr {2 * 1.6026e-10 + 3 * 3.5858e-14 + 3.4885e-15 + 3.4469e-15}]
    list [format %.6g [handsum::sum]] [format %.6g [expr {1.8 * $amps * 1e9}]]
} -result {0.577142 0.577142}

test table-committed {every off device is read, seven carry current} -body {
    set devices [handsum::read_table $handsum::table]
    set drain [dict get [handsum::read_probe $handsum::probe] drain]
    set counted {}
    foreach {instance current} [handsum::currents $devices $drain] {
        if {$current > 0} {
            lappend counted $instance
        }
    }
    list [llength $devices] $counted
} -result {11 {X21 X16 X13 X18 X2 X10 X20}}

test table-labelled {the table says how it was labelled} -body {
    regexp -line {^# Labelled by reading each transistor record of build/extracted/ir_dffp_c2mos_1.spice for this state\.$} \
        [committed_text]
} -result 1

test pfet-unscaled {a 0.7 um pfet takes the current of the 0.70 um probe device} -body {
    set devices [handsum::read_table $handsum::table]
    set drain [dict get [handsum::read_probe $handsum::probe] drain]
    format %.5e [dict get [handsum::currents $devices $drain] X21]
} -result 1.60260e-10

test device-width {probe device widths come from the w tag, else 0.42 um} -body {
    lmap device {pfet_01v8_w0p70_l0p15 pfet_01v8_l0p15 nfet_01v8_stack2_l0p15} {
        handsum::device_width $device
    }
} -result {0.70 0.42 0.42}

test probe-run {the probe run is read from the header} -body {
    dict get [handsum::read_probe $handsum::probe] run
} -result {2026-12-20T12:02Z, ngspice-45, 8 host cores}

# =============================================================================
# Published value
# =============================================================================

test liberty-value {the typical Liberty gives one value for the state} -body {
    string is double -strict [liberty_leakage $typical]
} -result 1

test liberty-agrees {the hand sum agrees with the typical Liberty within the factor} -body {
    set ratio [handsum::compare [handsum::sum] [liberty_leakage $typical] $handsum::factor]
    expr {$ratio > 0}
} -result 1

test liberty-doubled {a Liberty value doubled or halved fails the check} -body {
    set hand [handsum::sum]
    lmap scale {2.0 0.5} {
        catch {handsum::compare $hand [liberty_leakage [scaled_liberty $scale]] $handsum::factor}
    }
} -cleanup {
    removeFile scaled.lib
} -result {1 1}

test liberty-scaled-read {the scaled copy is read with the scaled value} -body {
    liberty_leakage [scaled_liberty 2.0]
} -cleanup {
    removeFile scaled.lib
} -result 1.15422

test liberty-no-state {a Liberty without the state fails the check} -body {
    set text [string map {{when : "!CLK&!D&!Q";} {when : "!CLK&!D&Q";}} [ngspice::read_text $typical "Liberty file"]]
    liberty_leakage [makeFile $text no_state.lib]
} -cleanup {
    removeFile no_state.lib
} -returnCodes error -match glob -result {*no_state.lib gives 0 leakage_power groups for state !CLK&!D&!Q}

test liberty-unit {a Liberty with power in another unit fails the check} -body {
    set text [string map {{leakage_power_unit : "1nW";} {leakage_power_unit : "1pW";}} [ngspice::read_text $typical "Liberty file"]]
    liberty_leakage [makeFile $text other_unit.lib]
} -cleanup {
    removeFile other_unit.lib
} -returnCodes error -match glob -result {*other_unit.lib does not give leakage_power_unit 1nW}

test liberty-missing {a missing Liberty file fails the check} -body {
    liberty_leakage [file join $cases absent.lib]
} -returnCodes error -match glob -result {no Liberty file *absent.lib}

# =============================================================================
# Comparison
# =============================================================================

test compare-equal {equal figures give a ratio of 1} -body {
    handsum::compare 0.5 0.5 $handsum::factor
} -result 1.0

test compare-factor {the factor lies below 1.5, the step of one pfet in two} -body {
    list $handsum::factor [expr {$handsum::factor < 1.5}]
} -result {1.4 1}

test compare-above-inside {hand sum 1.39 times the simulated value passes} -body {
    format %.2f [handsum::compare 1.39 1.0 $handsum::factor]
} -result 1.39

test compare-above-past {hand sum 1.41 times the simulated value fails} -body {
    handsum::compare 1.41 1.0 $handsum::factor
} -returnCodes error -result {leakage check: hand sum 1.41 nW and simulated 1 nW differ by a ratio of 1.410, outside a factor of 1.4}

test compare-below-inside {hand sum 1/1.39 of the simulated value passes} -body {
    format %.3f [handsum::compare 1.0 1.39 $handsum::factor]
} -result 0.719

test compare-below-past {hand sum 1/1.41 of the simulated value fails} -body {
    handsum::compare 1.0 1.41 $handsum::factor
} -returnCodes error -match glob -result {*ratio of 0.709, outside a factor of 1.4}

test compare-double {a factor of 2 is caught either way} -body {
    list [catch {handsum::compare 0.2 0.1 $handsum::factor}] \
        [catch {handsum::compare 0.1 0.2 $handsum::factor}]
} -result {1 1}

test compare-extra-pfet {three pfets where two are off is caught either way} -body {
    list [catch {handsum::compare 0.15 0.1 $handsum::factor}] \
        [catch {handsum::compare 0.1 0.15 $handsum::factor}]
} -result {1 1}

test compare-negative {a negative simulated value fails} -body {
    handsum::compare 0.0873 -0.0873 $handsum::factor
} -returnCodes error -result {leakage check: simulated leakage is "-0.0873", not a positive number}

test compare-zero {a zero hand sum fails} -body {
    handsum::compare 0 0.0873 $handsum::factor
} -returnCodes error -result {leakage check: hand sum is "0", not a positive number}

test compare-text {a value that is not a number fails} -body {
    handsum::compare 0.0873 0.08x $handsum::factor
} -returnCodes error -result {leakage check: simulated leakage is "0.08x", not a positive number}

test compare-factor-one {a factor of 1 or less is refused} -body {
    handsum::compare 0.0873 0.0873 1.0
} -returnCodes error -result {leakage check: factor 1.0 must be above 1}

# =============================================================================
# Faulty inputs
# =============================================================================

test missing-table {a missing device table fails} -body {
    handsum::sum [file join $cases absent.csv] $handsum::probe
} -returnCodes error -match glob -result {no device table at *absent.csv}

test missing-probe {a missing probe table fails} -body {
    handsum::sum $handsum::table [file join $cases absent_probe.csv]
} -returnCodes error -match glob -result {no probe table at *absent_probe.csv}

test garbled-table {a table line with a field missing fails} -body {
    handsum::sum [file join $cases table_garbled.csv] $handsum::probe
} -returnCodes error -match glob -result {garbled line 4 of *table_garbled.csv (14 fields): "X16,XP8,*,full"}

test garbled-probe {a probe line whose current is not a number fails} -body {
    handsum::sum $handsum::table [file join $cases probe_garbled.csv]
} -returnCodes error -match glob -result {garbled line 11 of *probe_garbled.csv (current): "pfet_01v8_w0p70_l0p15,tt,27,1.6026e-1O,1.5900e-10"}

test probe-gap {a device whose probe row is missing fails} -body {
    handsum::sum $handsum::table [file join $cases probe_gap.csv]
} -returnCodes error -result {no probe row for pfet_01v8_w0p70_l0p15 at tt 27 C, which X21 needs}

test table-treatment {an unknown treatment fails} -body {
    handsum::read_table [edited_table "nfet_01v8_l0p15,full,1.0000" "nfet_01v8_l0p15,open,1.0000"]
} -cleanup {
    removeFile edited_table.csv
} -returnCodes error -match glob -result {garbled line * (treatment): "X13,XN0,*,open,1.0000"}

test table-scale {a counted device with a scale other than 1 fails} -body {
    handsum::read_table [edited_table "pfet_01v8_w0p70_l0p15,full,1.0000\nX16" "pfet_01v8_w0p70_l0p15,full,1.6667\nX16"]
} -cleanup {
    removeFile edited_table.csv
} -returnCodes error -result {scale of X21 is 1.6667, treatment full gives 1.0000}

test table-width {a 0.7 um pfet matched to the 0.42 um probe device fails} -body {
    handsum::read_table [edited_table "pfet_01v8_w0p70_l0p15,full,1.0000\nX16" "pfet_01v8_l0p15,full,1.6667\nX16"]
} -cleanup {
    removeFile edited_table.csv
} -returnCodes error -result {X21 is 0.7 um wide but is matched to probe device pfet_01v8_l0p15, which is 0.42 um wide}

test table-level-scale {a device with both ends at one level carries no current} -body {
    handsum::read_table [edited_table "0.21875,none,level,0" "0.21875,none,level,1.6667"]
} -cleanup {
    removeFile edited_table.csv
} -returnCodes error -result {scale of X12 is 1.6667, treatment level gives 0.0000}

test table-wrong-type {a pfet matched to an nfet probe device fails} -body {
    handsum::read_table [edited_table "0.196,pfet_01v8_w0p70_l0p15,full,1.0000\nX16" "0.196,nfet_01v8_w0p70_l0p15,full,1.0000\nX16"]
} -cleanup {
    removeFile edited_table.csv
} -returnCodes error -result {X21 is pfet_01v8 with L 0.15 um but is matched to probe device "nfet_01v8_w0p70_l0p15"}

test table-pair-single {a pair matched to a single-device probe row fails} -body {
    handsum::read_table [edited_table "nfet_01v8_stack2_l0p15,pair" "nfet_01v8_l0p15,pair"]
} -cleanup {
    removeFile edited_table.csv
} -returnCodes error -result {X10 is treated as pair but is matched to probe device nfet_01v8_l0p15}

test table-uncounted-probe {an uncounted device that names a probe row fails} -body {
    handsum::read_table [edited_table "0.0756,none,inner,0\nX20" "0.0756,nfet_01v8_l0p15,inner,0\nX20"]
} -cleanup {
    removeFile edited_table.csv
} -returnCodes error -result {X0 is not counted (inner) but names probe device nfet_01v8_l0p15}

test table-twice {a device listed twice fails} -body {
    handsum::read_table [edited_table "X16,XP8" "X21,XP8"]
} -cleanup {
    removeFile edited_table.csv
} -returnCodes error -match glob -result {device table *edited_table.csv lists X21 twice}

test table-header {a table with another header fails} -body {
    handsum::read_table [edited_table "probe_device,treatment" "probe,treatment"]
} -cleanup {
    removeFile edited_table.csv
} -returnCodes error -match glob -result {device table *edited_table.csv has header *}

test table-empty {a table of comments only fails} -body {
    handsum::read_table [makeFile "# nothing here" empty_table.csv]
} -cleanup {
    removeFile empty_table.csv
} -returnCodes error -match glob -result {device table *empty_table.csv has no header}

cleanupTests
