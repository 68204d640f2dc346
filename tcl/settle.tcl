source [file join [file dirname [info script]] bench.tcl]

bench::run {
    set vdd [bench::supply]
    lassign [bench::thresholds $vdd] level band
    set plot [lindex [bench::plots settle.raw] 0]
    set time [raw::vector $plot time]
    set change [lindex [edges::crossings $time [raw::vector $plot v(code5)] $level rise $band] 0]
    if {$change eq ""} {
        error "the code step was not found on code5"
    }

    # Each side is judged against its own final delay, so that a fixed difference
    # between the p and n sides is not taken for a slow tail.
    set worst 0.0
    foreach side {p n} {
        set before {}
        set after {}
        foreach pair [bench::line_delays $plot $side $vdd] {
            lassign $pair at delay
            if {$at < $change} {
                lappend before $delay
            } else {
                lappend after [list $at $delay]
            }
        }
        if {[llength $before] < 2 || [llength $after] < 8} {
            error "side $side: too few edges around the step"
        }
        set initial [lindex $before end]
        set final [lindex $after end 1]
        set tolerance [expr {abs($initial - $final) / 16 / 10}]
        set settled ""
        set held 0
        foreach pair $after {
            lassign $pair at delay
            if {abs($delay - $final) <= $tolerance} {
                if {$settled eq ""} {
                    set settled $at
                }
                incr held
            } else {
                set settled ""
                set held 0
            }
        }
        if {$held < 4} {
            error "side $side: the delay is still moving at the end of the run"
        }
        set worst [expr {max($worst, $settled - $change)}]
        bench::figure step_${side}_ps [expr {($initial - $final) * 1e12}]
    }
    bench::figure settle_ns [expr {$worst * 1e9}]
}
