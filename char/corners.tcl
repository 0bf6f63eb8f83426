# -----------------------------------------------------------------------------
# corners.tcl   signoff corners read from the locked limits file
# -----------------------------------------------------------------------------

namespace eval corners {}

# Every [[KIND]] table of a TOML limits file, in order, as a dict of its flat
# key = value lines with the line number of its header under line. A value
# is a quoted string or a number. Tables of other kinds are skipped, and any
# other line inside one of KIND is refused.
proc corners::tables {path kind} {
    if {![file readable $path]} {
        error "no limits file at $path"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle

    set tables {}
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $line {\1}]]
        if {$text eq ""} continue
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $text -> table]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [expr {$table eq $kind && [string match {\[\[*} $text] ? [dict create line $number] : {}}]
            continue
        }
        if {$current eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path:$number: garbled $kind line \"$text\""
        }
        if {[regexp {^"([^"]*)"$} $value -> inner]} {
            set value $inner
        } elseif {![string is double -strict $value]} {
            error "$path:$number: $key has no readable value \"$value\""
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return $tables
}

# Reads every [[corner]] table of a TOML limits file into a dict keyed by the
# corner's name.
proc corners::read {path} {
    set result [dict create]
    foreach current [tables $path corner] {
        Close $path $current result
    }
    if {[dict size $result] == 0} {
        error "$path holds no corner"
    }
    return $result
}

proc corners::Close {path current resultName} {
    upvar 1 $resultName result
    foreach key {name process vdd temp} {
        if {![dict exists $current $key]} {
            error "$path:[dict get $current line]: corner has no $key"
        }
    }
    set name [dict get $current name]
    if {[dict exists $result $name]} {
        error "$path: corner $name is given twice"
    }
    if {[dict get $current process] ni {tt ss ff sf fs}} {
        error "$path: corner $name has an unknown process \"[dict get $current process]\""
    }
    dict unset current line
    dict set result $name $current
}

# Library name part in the kit's form, for example tt_027C_1v80.
proc corners::label {corner} {
    set celsius [dict get $corner temp]
    set volts [dict get $corner vdd]
    if {$celsius < 0} {
        set temperature [format n%02dC [expr {-round($celsius)}]]
    } else {
        set temperature [format %03dC [expr {round($celsius)}]]
    }
    set voltage [string map {. v} [format %.2f $volts]]
    return [dict get $corner process]_${temperature}_$voltage
}
