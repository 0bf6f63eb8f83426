# -----------------------------------------------------------------------------
# layout.test   committed .mag files against their drawing scripts
# -----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# Magic stamps every save, so timestamp lines are left out of the comparison.
proc layoutText {path} {
    if {![file readable $path]} {
        error "no layout file $path"
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    set kept [lsearch -all -inline -not -regexp $lines {^timestamp \d+$}]
    if {[lindex $kept 0] ne "magic"} {
        error "$path is not a Magic layout"
    }
    return [join $kept \n]
}

# draws every cell into a scratch tree and returns its folder
proc drawAll {cells} {
    global root
    set scratch [makeDirectory redraw]
    file mkdir [file join $scratch build]
    file copy [file join $root magic] [file join $scratch magic]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    foreach cell $cells {
        file mkdir [file join $scratch cells $cell]
        set log [file join $scratch build $cell.log]
        set here [pwd]
        cd [file join $scratch build]
        try {
            exec magic -dnull -noconsole -rcfile $rc [file join $scratch magic $cell.tcl] </dev/null >& $log
        } finally {
            cd $here
        }
        if {![file exists [file join $scratch cells $cell $cell.mag]]} {
            error "magic wrote no layout for $cell"
        }
    }
    return $scratch
}

set cells {ir_dffp_c2mos_1 ir_col4_c2mos}

test layout-1.1 {committed layouts equal a fresh drawing} -body {
    set scratch [drawAll $cells]
    set differ {}
    foreach cell $cells {
        set fresh [layoutText [file join $scratch cells $cell $cell.mag]]
        set committed [layoutText [file join $root cells $cell $cell.mag]]
        if {$fresh ne $committed} {
            lappend differ $cell
        }
    }
    set differ
} -result {}

test layout-1.2 {an unchanged copy is equal} -setup {
    set text [layoutText [file join $root cells ir_dffp_c2mos_1 ir_dffp_c2mos_1.mag]]
    set path [makeFile "$text\ntimestamp 12" copy.mag]
} -body {
    expr {[layoutText $path] eq $text}
} -result 1

test layout-1.3 {one moved shape is seen} -setup {
    set text [layoutText [file join $root cells ir_dffp_c2mos_1 ir_dffp_c2mos_1.mag]]
    regexp {\nrect (-?\d+) } $text -> first
    regsub {\nrect -?\d+ } $text "\nrect [expr {$first + 1}] " moved
    set path [makeFile $moved moved.mag]
} -body {
    expr {[layoutText $path] eq $text}
} -result 0

test layout-1.4 {a missing layout fails} -body {
    layoutText [file join [tcltest::temporaryDirectory] none.mag]
} -returnCodes error -match glob -result {no layout file *}

test layout-1.5 {a file that is not a layout fails} -setup {
    set path [makeFile "<< metal1 >>\nrect 0 0 1" garbled.mag]
} -body {
    layoutText $path
} -returnCodes error -match glob -result {*is not a Magic layout}

cleanupTests
