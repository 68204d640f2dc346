namespace eval raw {
    namespace export read vector
}

# Reads an ngspice raw file, binary or ASCII, with one or more real plots.
# Returns a list of plots, each a dict: title plotname points names columns,
# where columns maps each lower-case vector name to its list of values.
# Anything that does not parse exactly, including a short data section, is an error.
proc raw::read {path {wanted {}}} {
    if {![file isfile $path]} {
        error "raw file $path is missing"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    if {[string length $data] == 0} {
        error "raw file $path is empty"
    }

    set plots {}
    set offset 0
    set total [string length $data]
    while {$offset < $total} {
        lassign [raw::ParsePlot $path $data $offset $wanted] plot offset
        lappend plots $plot
        # trailing newlines after an ASCII plot
        while {$offset < $total && [string index $data $offset] eq "\n"} {
            incr offset
        }
    }
    return $plots
}

proc raw::ParsePlot {path data offset wanted} {
    set header [dict create]
    set names {}
    set format ""

    # HEADER
    while {1} {
        set end [string first "\n" $data $offset]
        if {$end < 0} {
            error "raw file $path: header ends before its data section"
        }
        set line [string range $data $offset [expr {$end - 1}]]
        set offset [expr {$end + 1}]
        if {$line eq "Binary:" || $line eq "Values:"} {
            set format [string tolower [string trimright $line :]]
            break
        }
        if {$line eq "Variables:"} {
            if {![dict exists $header variables]} {
                error "raw file $path: 'No. Variables' missing before the variable list"
            }
            for {set index 0} {$index < [dict get $header variables]} {incr index} {
                set end [string first "\n" $data $offset]
                if {$end < 0} {
                    error "raw file $path: variable list cut short"
                }
                set entry [string trim [string range $data $offset [expr {$end - 1}]]]
                set offset [expr {$end + 1}]
                if {[llength $entry] < 3 || [lindex $entry 0] ne $index} {
                    error "raw file $path: bad variable line '$entry'"
                }
                lappend names [string tolower [lindex $entry 1]]
            }
            continue
        }
        if {![regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            error "raw file $path: unreadable header line '$line'"
        }
        switch -- $key {
            "Title"         {dict set header title $value}
            "Plotname"      {dict set header plotname $value}
            "Flags"         {dict set header flags $value}
            "No. Variables" {dict set header variables [raw::Count $path $key $value]}
            "No. Points"    {dict set header points [raw::Count $path $key $value]}
            "Date" - "Command" - "Option" {}
            default {
                error "raw file $path: unknown header line '$line'"
            }
        }
    }
    foreach key {plotname flags variables points} {
        if {![dict exists $header $key]} {
            error "raw file $path: header has no '$key'"
        }
    }
    if {[lsearch -exact [dict get $header flags] complex] >= 0} {
        error "raw file $path: complex data is not read here"
    }
    set count [dict get $header variables]
    set points [dict get $header points]
    if {[llength $names] != $count} {
        error "raw file $path: [llength $names] variables listed, $count declared"
    }
    if {$points < 1} {
        error "raw file $path: plot has no points"
    }

    # DATA
    if {$format eq "binary"} {
        set bytes [expr {8 * $count * $points}]
        if {$offset + $bytes > [string length $data]} {
            error "raw file $path: truncated, [expr {[string length $data] - $offset}] of $bytes data bytes"
        }
        if {[binary scan $data "@${offset}q[expr {$count * $points}]" values] != 1} {
            error "raw file $path: data section unreadable"
        }
        incr offset $bytes
    } else {
        lassign [raw::AsciiValues $path $data $offset $count $points] values offset
    }

    # COLUMNS
    set columns [dict create]
    for {set column 0} {$column < $count} {incr column} {
        set name [lindex $names $column]
        if {$column > 0 && [llength $wanted] && $name ni $wanted} {
            continue
        }
        set list {}
        for {set index $column} {$index < $count * $points} {incr index $count} {
            lappend list [lindex $values $index]
        }
        dict set columns $name $list
    }
    foreach name $wanted {
        if {![dict exists $columns $name]} {
            error "raw file $path: vector '$name' not found (has: [join $names {, }])"
        }
    }
    set time [dict get $columns [lindex $names 0]]
    set previous -Inf
    foreach value $time {
        if {![string is double -strict $value] || $value < $previous} {
            error "raw file $path: scale '[lindex $names 0]' is not ascending"
        }
        set previous $value
    }

    set title [expr {[dict exists $header title] ? [dict get $header title] : ""}]
    set plot [dict create title $title \
        plotname [dict get $header plotname] points $points names $names columns $columns]
    return [list $plot $offset]
}

proc raw::Count {path key value} {
    if {![string is integer -strict $value] || $value < 0} {
        error "raw file $path: '$key' is '$value'"
    }
    return $value
}

proc raw::AsciiValues {path data offset count points} {
    set values {}
    for {set point 0} {$point < $points} {incr point} {
        for {set column 0} {$column < $count} {incr column} {
            set end [string first "\n" $data $offset]
            if {$end < 0} {
                error "raw file $path: truncated at point $point of $points"
            }
            set fields [string trim [string range $data $offset [expr {$end - 1}]]]
            set offset [expr {$end + 1}]
            if {$column == 0} {
                if {[llength $fields] != 2 || [lindex $fields 0] != $point} {
                    error "raw file $path: bad line '$fields' at point $point"
                }
                set value [lindex $fields 1]
            } else {
                set value $fields
            }
            if {![string is double -strict $value]} {
                error "raw file $path: value '$value' at point $point is no number"
            }
            lappend values $value
        }
        # blank line between points
        if {[string index $data $offset] eq "\n"} {
            incr offset
        }
    }
    return [list $values $offset]
}

# Returns the values of one vector of a plot.
proc raw::vector {plot name} {
    set columns [dict get $plot columns]
    set name [string tolower $name]
    if {![dict exists $columns $name]} {
        error "vector '$name' not in plot '[dict get $plot plotname]'"
    }
    return [dict get $columns $name]
}
