# -----------------------------------------------------------------------------
# models.test   cell models in Icarus Verilog with and without timing
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases models]

# Every committed model is compiled with each bench, so that a wrapper finds
# the models that it instantiates.
set models [lsort [glob -nocomplain [file join $root cells * *.v]]]

# Icarus Verilog 13 parses timing checks but does not run them, and gives a
# vector path the delay of bit 0's transition on every bit. These messages
# are expected, and every other one fails a run.
set known_compile {
    {warning: Timing checks are not supported\.\s*$}
}
set known_run {
    {^sorry: multi-bit module path delays are currently not fully supported\.$}
    {^\s*: using the LSB delay for all bits\.$}
    {\$finish called at \d+ \(1ps\)$}
}

set iverilog iverilog
set vvp      vvp

# =============================================================================
# Runner
# =============================================================================

proc scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base models_test_[pid]]
    file mkdir $folder
    return $folder
}

proc known {patterns line} {
    foreach pattern $patterns {
        if {[regexp $pattern $line]} {
            return 1
        }
    }
    return 0
}

# Compiles a bench with the given sources and options, runs it and returns
# the bench's own result lines (ok and error). A failed compile or run, an
# unexpected message or a bench that does not reach its end is an error.
proc simulate {bench top sources options} {
    if {![file readable $bench]} {
        error "no bench $bench"
    }
    set image [file join [scratch] $top.vvp]
    file delete $image

    set command [list $::iverilog {*}$options -s $top -o $image $bench {*}$sources]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "iverilog failed on [file tail $bench]: $output"
    }
    foreach line [split $output \n] {
        if {[string trim $line] ne "" && ![known $::known_compile $line]} {
            error "iverilog on [file tail $bench]: $line"
        }
    }

    if {[catch {exec $::vvp -n $image 2>@1} output]} {
        error "vvp failed on [file tail $bench]: $output"
    }
    set results {}
    set done 0
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {$done} {
            if {![known $::known_run $line]} {
                error "[file tail $bench] printed after its end: $line"
            }
        } elseif {$line eq "done"} {
            set done 1
        } elseif {[regexp {^(ok|error) } $line]} {
            lappend results $line
        } elseif {![known $::known_run $line]} {
            error "[file tail $bench] printed an unexpected line: $line"
        }
    }
    if {!$done} {
        error "[file tail $bench] did not reach its end"
    }
    if {[llength $results] == 0} {
        error "[file tail $bench] checked nothing"
    }
    return $results
}

# the error lines of a run, and its count of checks that passed
proc verdict {results} {
    set errors [lsearch -all -inline -glob $results {error *}]
    return [list [expr {[llength $results] - [llength $errors]}] $errors]
}

proc bench_of {model} {
    set cell [file rootname [file tail $model]]
    return [file join $::cases ${cell}_tb.v]
}

# =============================================================================
# Committed models
# =============================================================================

test models-found {the cells carry models to simulate} -body {
    expr {[llength $models] >= 3}
} -result 1

test models-benched {every committed model has a bench of its own} -body {
    lmap model $models {
        if {[file readable [bench_of $model]]} continue
        file tail $model
    }
} -result {}

# Each model runs with specify timing as a user's timing simulation does,
# with the supply pins, and without specify as a functional simulation does.
set variants {
    specify {-gspecify -DTIMING}
    power   {-gspecify -DTIMING -DUSE_POWER_PINS}
    plain   {}
}
foreach model $models {
    set cell [file rootname [file tail $model]]
    foreach {variant options} $variants {
        test model-$cell-$variant "$cell with $variant options passes every check of its bench" -body {
            lindex [verdict [simulate [bench_of $model] ${cell}_tb $models $options]] 1
        } -result {}
    }
}

# The column's paths are one vector path, which Icarus times by bit 0 only.
test model-column-mixed-edges {every column bit takes its own rise or fall delay at one edge} -body {
    set model [file join $root cells ir_col4_c2mos ir_col4_c2mos.v]
    lindex [verdict [simulate [bench_of $model] ir_col4_c2mos_tb $models {-gspecify -DTIMING -DMIXED}]] 1
} -result {}

# =============================================================================
# Runner cases
# =============================================================================

test runner-bit-select-path {a path on a bit select of a vector fails to elaborate with timing} -body {
    simulate [file join $cases col2_tb.v] col2_tb [list [file join $cases bit_select_path.v]] {-gspecify}
} -returnCodes error -match glob -result {iverilog failed on col2_tb.v:*width must match*}

test runner-bit-select-plain {the same model elaborates without timing} -body {
    verdict [simulate [file join $cases col2_tb.v] col2_tb [list [file join $cases bit_select_path.v]] {}]
} -result {2 {}}

test runner-error-line {a failed check of the bench is returned} -body {
    verdict [simulate [file join $cases failing_tb.v] failing_tb {} {}]
} -result {1 {{error level: Q is 0, expected 1}}}

test runner-no-end {a bench that stops before its end fails} -body {
    simulate [file join $cases unfinished_tb.v] unfinished_tb {} {}
} -returnCodes error -result {unfinished_tb.v did not reach its end}

test runner-nothing-checked {a bench that checks nothing fails} -body {
    simulate [file join $cases empty_tb.v] empty_tb {} {}
} -returnCodes error -result {empty_tb.v checked nothing}

test runner-stray-line {a line that is not a result fails} -body {
    simulate [file join $cases stray_tb.v] stray_tb {} {}
} -returnCodes error -result {stray_tb.v printed an unexpected line: Q settled}

test runner-warning {a compile warning other than the timing checks fails} -body {
    simulate [file join $cases narrow_tb.v] narrow_tb [list [file join $cases bit_select_path.v]] {}
} -returnCodes error -match glob -result {iverilog on narrow_tb.v: *warning: Port 2 (D) of module col2 expects 2 bit(s), given 1.}

test runner-missing-bench {a missing bench fails} -body {
    simulate [file join $cases none_tb.v] none_tb {} {}
} -returnCodes error -match glob -result {no bench *none_tb.v}

test runner-missing-compiler {a missing compiler fails} -setup {
    set saved $iverilog
    set iverilog iverilog-missing
} -body {
    simulate [file join $cases failing_tb.v] failing_tb {} {}
} -cleanup {
    set iverilog $saved
} -returnCodes error -match glob -result {iverilog failed on failing_tb.v: couldn't execute "iverilog-missing"*}

file delete -force [scratch]
cleanupTests
