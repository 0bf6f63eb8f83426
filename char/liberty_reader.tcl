# -----------------------------------------------------------------------------
# liberty_reader.tcl   Liberty files, cells, timing tables and lookup
# -----------------------------------------------------------------------------

namespace eval liberty {
    # One token: a comment, a string, a backslash continuation, a punctuation
    # mark or a bare word. The final \S catches whatever else stands there,
    # which is always an error.
    variable pattern [join {
        {/\*(?:[^*]|\*+[^*/])*\*+/}
        {"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*"}
        {\\[ \t\r]*\n}
        {[{}():;,]}
        {[^\s{}():;,"\\/]+}
        {\S}
    } |]

    # scan state of the file being read
    variable path     ""
    variable text     ""
    variable position 0
    variable counted  0
    variable line     1
}

# =============================================================================
# Reading
# =============================================================================

# The library group of a Liberty file. Any error ends the read, so that a
# partial structure is never returned. A group is a dict with the keys below,
# and every string has its quotes and line continuations removed.
#
#   type         group name, such as cell or timing
#   args         list of its arguments, such as the cell name
#   line         line of the file where it opens
#   attributes   dict of simple attributes (name : value ;)
#   complex      name and argument list pairs of the complex attributes
#                (name (args) ;), in file order with repeats kept
#   groups       list of child groups, in file order
proc liberty::read {file} {
    variable path
    variable text
    variable position
    variable counted
    variable line

    if {![file isfile $file] || ![file readable $file]} {
        error "no Liberty file $file"
    }
    set handle [open $file]
    try {
        set content [::read $handle]
    } finally {
        close $handle
    }

    set path $file
    set text $content
    set position 0
    set counted 0
    set line 1
    try {
        set top [body [dict create type "" args {} line 1] 0]
    } finally {
        set text ""
    }

    if {[dict size [dict get $top attributes]] > 0 || [llength [dict get $top complex]] > 0} {
        error "$file: attributes outside the library group"
    }
    set groups [dict get $top groups]
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"} {
        error "$file: expected exactly one library group at the top level"
    }
    return [lindex $groups 0]
}

# line number of a character offset, counted forward from the last call
proc liberty::lineAt {offset} {
    variable text
    variable counted
    variable line

    if {$offset < $counted} {
        set counted 0
        set line 1
    }
    incr line [regexp -all {\n} [string range $text $counted [expr {$offset - 1}]]]
    set counted $offset
    return $line
}

# error naming the line of an offset and quoting it
proc liberty::fail {offset message} {
    variable path
    variable text

    set number [lineAt $offset]
    set start [string last \n $text [expr {$offset - 1}]]
    set end [string first \n $text $offset]
    if {$end < 0} {
        set end [string length $text]
    }
    set quoted [string trim [string range $text [expr {$start + 1}] [expr {$end - 1}]]]
    error "$path line $number: $message: $quoted"
}

# Next token as {kind text offset}. Kinds are word, string, mark and end.
# Comments and continuations are skipped.
proc liberty::next {} {
    variable pattern
    variable text
    variable position

    while {[regexp -start $position -indices $pattern $text range]} {
        lassign $range first last
        set position [expr {$last + 1}]
        set token [string range $text $first $last]
        switch -glob -- $token {
            {/\**} {
                continue
            }
            {\\} {
                fail $first "stray backslash"
            }
            {\\*} {
                continue
            }
            {/} {
                if {[string index $text $position] eq "*"} {
                    fail $first "unterminated comment"
                }
                fail $first "cannot parse"
            }
            {"} {
                fail $first "unterminated string"
            }
            {"*} {
                set value [string range $token 1 end-1]
                regsub -all {\\[ \t\r]*\n} $value "" value
                return [list string $value $first]
            }
            {[{}():;,]} {
                return [list mark $token $first]
            }
            default {
                return [list word $token $first]
            }
        }
    }
    return [list end "" [string length $text]]
}

# Statements of one group up to its closing brace, or up to the end of the
# file for the top level.
proc liberty::body {group closing} {
    dict set group attributes [dict create]
    dict set group complex {}
    dict set group groups {}

    while {1} {
        lassign [next] kind name offset
        if {$kind eq "end"} {
            if {$closing} {
                fail [dict get $group offset] \
                    "unbalanced brace, group [dict get $group type] opened here is never closed"
            }
            return $group
        }
        if {$kind eq "mark" && $name eq "\}"} {
            if {!$closing} {
                fail $offset "unbalanced brace, '\}' closes no group"
            }
            dict unset group offset
            return $group
        }
        if {$kind ne "word"} {
            fail $offset "expected an attribute or group name"
        }

        lassign [next] kind mark markOffset
        if {$kind eq "mark" && $mark eq ":"} {
            # simple attribute
            lassign [next] kind value valueOffset
            if {$kind ni {word string}} {
                fail $valueOffset "expected a value after '$name :'"
            }
            lassign [next] kind end endOffset
            if {$kind ne "mark" || $end ne ";"} {
                fail $endOffset "expected ';' after attribute $name"
            }
            if {[dict exists $group attributes $name]} {
                fail $offset "attribute $name is given twice in [dict get $group type]"
            }
            dict set group attributes $name $value
        } elseif {$kind eq "mark" && $mark eq "("} {
            set arguments [argumentList $name]
            lassign [next] kind end endOffset
            if {$kind eq "mark" && $end eq ";"} {
                # complex attribute
                dict lappend group complex $name $arguments
            } elseif {$kind eq "mark" && $end eq "\{"} {
                set child [dict create type $name args $arguments \
                               line [lineAt $offset] offset $offset]
                dict lappend group groups [body $child 1]
            } else {
                fail $endOffset "expected ';' or '\{' after $name (...)"
            }
        } else {
            fail $markOffset "expected ':' or '(' after $name"
        }
    }
}

# arguments after an opening parenthesis, up to its closing one
proc liberty::argumentList {name} {
    set arguments {}
    lassign [next] kind value offset
    if {$kind eq "mark" && $value eq ")"} {
        return $arguments
    }
    while {1} {
        if {$kind ni {word string}} {
            fail $offset "expected an argument of $name"
        }
        lappend arguments $value
        lassign [next] kind mark offset
        if {$kind eq "mark" && $mark eq ")"} {
            return $arguments
        }
        if {$kind ne "mark" || $mark ne ","} {
            fail $offset "expected ',' or ')' in the arguments of $name"
        }
        lassign [next] kind value offset
    }
}

# =============================================================================
# Lookup
# =============================================================================

# short name of a group for messages, such as "cell dff_1" or
# "timing group (setup_rising, related to CLK)"
proc liberty::describe {group} {
    set type [dict get $group type]
    if {$type eq "timing"} {
        set attributes [dict get $group attributes]
        set related [expr {[dict exists $attributes related_pin] ? [dict get $attributes related_pin] : "none"}]
        return "timing group ([timingType $group], related to $related)"
    }
    return [string trim "$type [join [dict get $group args] {, }]"]
}

# timing_type of a timing group, combinational when it is not given
proc liberty::timingType {group} {
    set attributes [dict get $group attributes]
    if {[dict exists $attributes timing_type]} {
        return [dict get $attributes timing_type]
    }
    return combinational
}

# child groups of one type whose arguments include name
proc liberty::children {group type name} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && $name in [dict get $child args]} {
            lappend found $child
        }
    }
    return $found
}

# the one item found, or an error naming what and where
proc liberty::only {found what where} {
    if {[llength $found] == 0} {
        error "no $what in $where"
    }
    if {[llength $found] > 1} {
        error "$what is given [llength $found] times in $where"
    }
    return [lindex $found 0]
}

proc liberty::find_cell {library name} {
    return [only [children $library cell $name] "cell $name" [describe $library]]
}

# A bus bit such as D[2] is looked up inside the cell's bus D.
proc liberty::find_pin {cell name} {
    set found [children $cell pin $name]
    if {[llength $found] == 0 && [regexp {^(.+)\[[0-9]+\]$} $name -> base]} {
        set buses [children $cell bus $base]
        if {[llength $buses] == 1} {
            set found [children [lindex $buses 0] pin $name]
        }
    }
    return [only $found "pin $name" [describe $cell]]
}

# Bits of a bus in the order written, or the pin itself where the cell has
# a pin of that name and no bus.
proc liberty::bits {cell name} {
    set pins [children $cell pin $name]
    set buses [children $cell bus $name]
    if {[llength $pins] + [llength $buses] != 1} {
        error "[describe $cell] has [llength $pins] pins and [llength $buses] buses named $name, expected one"
    }
    if {[llength $pins] == 1} {
        return [list $name]
    }
    set names [lmap pin [dict get [lindex $buses 0] groups] {
        if {[dict get $pin type] ne "pin"} continue
        lindex [dict get $pin args] 0
    }]
    if {[llength $names] == 0} {
        error "bus $name of [describe $cell] has no pins"
    }
    return $names
}

# Timing groups of a pin with related pin and timing type, possibly none.
# related_pin may list several pins.
proc liberty::find_timing {pin related type} {
    set found {}
    foreach child [dict get $pin groups] {
        if {[dict get $child type] ne "timing"} continue
        set attributes [dict get $child attributes]
        if {![dict exists $attributes related_pin]} continue
        if {$related ni [split [dict get $attributes related_pin]]} continue
        if {[timingType $child] eq $type} {
            lappend found $child
        }
    }
    return $found
}

# arguments of the one complex attribute name in a group
proc liberty::complex {group name} {
    set found {}
    foreach {key arguments} [dict get $group complex] {
        if {$key eq $name} {
            lappend found $arguments
        }
    }
    return [only $found $name "[describe $group] at line [dict get $group line]"]
}

# =============================================================================
# Tables
# =============================================================================

# numbers of the strings of a complex attribute, separated by commas
proc liberty::numbers {group name where} {
    set numbers {}
    foreach argument [complex $group $name] {
        foreach item [split $argument ,] {
            set item [string trim $item]
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $item]
                || [catch {expr {double($item)}} number] || !(abs($number) < Inf)} {
                error "$where: $name holds '$item', not a number"
            }
            lappend numbers $number
        }
    }
    return $numbers
}

# A table of a timing group as a dict: name, template, index_1, index_2
# (empty for a one-index table) and values (a list, or a list of rows with one
# row for each index_1 entry).
proc liberty::read_table {timing name} {
    set found {}
    foreach child [dict get $timing groups] {
        if {[dict get $child type] eq $name} {
            lappend found $child
        }
    }
    if {[llength $found] == 0} {
        error "no table $name in [describe $timing] at line [dict get $timing line]"
    }
    if {[llength $found] > 1} {
        error "table $name is given [llength $found] times in [describe $timing] at line [dict get $timing line]"
    }
    set group [lindex $found 0]
    set where "table $name at line [dict get $group line]"

    set index_1 [numbers $group index_1 $where]
    set index_2 {}
    set hasSecond [expr {"index_2" in [dict keys [dict get $group complex]]}]
    if {$hasSecond} {
        set index_2 [numbers $group index_2 $where]
    }
    if {[llength $index_1] == 0 || ($hasSecond && [llength $index_2] == 0)} {
        error "$where: an index is empty"
    }
    foreach key {index_1 index_2} {
        set entries [set $key]
        for {set i 1} {$i < [llength $entries]} {incr i} {
            if {[lindex $entries $i] <= [lindex $entries $i-1]} {
                error "$where: $key is not increasing: $entries"
            }
        }
    }

    set values [numbers $group values $where]
    set rows [llength $index_1]
    set columns [expr {$hasSecond ? [llength $index_2] : 1}]
    set expected [expr {$rows * $columns}]
    if {[llength $values] != $expected} {
        if {$hasSecond} {
            error "$where: [llength $values] values, expected $rows x $columns = $expected"
        }
        error "$where: [llength $values] values, expected $expected"
    }
    if {$hasSecond} {
        set grid {}
        for {set row 0} {$row < $rows} {incr row} {
            lappend grid [lrange $values [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
        }
        set values $grid
    }

    return [dict create name $name template [lindex [dict get $group args] 0] \
                index_1 $index_1 index_2 $index_2 values $values]
}

# Refuses a table whose template does not name the variables given, as a
# list of variable_1 and variable_2 with the quantity each must be.
proc liberty::check_axes {library table variables} {
    set name [dict get $table template]
    set found [children $library lu_table_template $name]
    if {[llength $found] != 1} {
        error "no single lu_table_template $name for table [dict get $table name] in [describe $library]"
    }
    set attributes [dict get [lindex $found 0] attributes]
    foreach {variable expected} $variables {
        set given [expr {[dict exists $attributes $variable] ? [dict get $attributes $variable] : "nothing"}]
        if {$given ne $expected} {
            error "lu_table_template $name of table [dict get $table name] has $variable $given, expected $expected"
        }
    }
}

# Position below a point in an index and the weight of the next entry. A
# point outside the range is refused unless extend is set, and then it takes
# the two entries at that end with a weight below 0 or above 1.
proc liberty::bracket {index point axis {extend 0}} {
    set first [lindex $index 0]
    set last [lindex $index end]
    if {!$extend && ($point < $first || $point > $last)} {
        error "$axis $point is outside the table's range $first to $last"
    }
    if {[llength $index] == 1} {
        return {0 0.0}
    }
    set below 0
    while {$below < [llength $index] - 2 && $point > [lindex $index $below+1]} {
        incr below
    }
    set low [lindex $index $below]
    set high [lindex $index $below+1]
    return [list $below [expr {($point - $low) / ($high - $low)}]]
}

# Linear (one index) or bilinear (two indices) interpolation. A point outside
# the index range is refused, never extrapolated.
proc liberty::interpolate {table x1 {x2 ""}} {
    return [Lookup $table $x1 $x2 0]
}

# The value that a static timer reads: interpolated inside the index range
# and extrapolated along the two end entries outside it.
proc liberty::extrapolate {table x1 {x2 ""}} {
    return [Lookup $table $x1 $x2 1]
}

proc liberty::Lookup {table x1 x2 extend} {
    set values [dict get $table values]
    set twoIndex [expr {[llength [dict get $table index_2]] > 0}]
    foreach {name point} [list x1 $x1 x2 $x2] {
        if {$name eq "x2" && !$twoIndex} {
            if {$point ne ""} {
                error "table [dict get $table name] has one index, no x2 is taken"
            }
            continue
        }
        if {![string is double -strict $point]} {
            error "table [dict get $table name] needs a number for $name, not '$point'"
        }
    }

    lassign [bracket [dict get $table index_1] $x1 "index_1 point" $extend] row rowWeight
    set next [expr {min($row + 1, [llength [dict get $table index_1]] - 1)}]
    if {!$twoIndex} {
        set low [lindex $values $row]
        set high [lindex $values $next]
        return [expr {$low + ($high - $low) * $rowWeight}]
    }

    lassign [bracket [dict get $table index_2] $x2 "index_2 point" $extend] column columnWeight
    set right [expr {min($column + 1, [llength [dict get $table index_2]] - 1)}]
    set lowRow [expr {[lindex $values $row $column] \
                          + ([lindex $values $row $right] - [lindex $values $row $column]) * $columnWeight}]
    set highRow [expr {[lindex $values $next $column] \
                           + ([lindex $values $next $right] - [lindex $values $next $column]) * $columnWeight}]
    return [expr {$lowRow + ($highRow - $lowRow) * $rowWeight}]
}
