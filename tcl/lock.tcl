source [file join [file dirname [info script]] bench.tcl]

bench::run {
    set vdd [bench::supply]
    lassign [bench::thresholds $vdd] level band
    set plot [lindex [bench::plots lock.raw] 0]
    set time [raw::vector $plot time]

    # LOCK
    set clock [edges::rises $time [raw::vector $plot v(clk50)] $level $band]
    set enable [lindex [edges::rises $time [raw::vector $plot v(en)] $level $band] 0]
    if {$enable eq ""} {
        error "en never rose"
    }
    set bits [lmap bit {5 4 3 2 1 0} {raw::vector $plot v(code$bit)}]
    set codes [edges::codes $time $bits $clock $level]
    set lockTime [edges::lock_time $codes $enable 200e-9]
    bench::figure lock_time_ns [expr {$lockTime * 1e9}]
    bench::figure final_code [lindex $codes end 1]

    # SPACING AND PULSES
    lassign [bench::phases $plot $vdd] rises falls
    set last [edges::last_cycles $rises 16]
    lassign [edges::worst_spacing_error [edges::mean_spacings $last] $bench::period] worst
    bench::figure spacing_error_deg $worst

    # Every pulse is judged from the first tracking step, when the logic reports
    # lock, to the end of the run.
    set tracking [lindex [edges::rises $time [raw::vector $plot v(locked)] $level $band] 0]
    if {$tracking eq ""} {
        error "the logic never reported lock"
    }
    set locked [edges::cycles $rises $tracking [lindex $time end]]
    set pulses [edges::pulses $locked $falls]
    set widths [dict get $pulses widths]
    bench::figure pulse_min_pct [expr {[tcl::mathfunc::min {*}$widths] / $bench::period * 100}]
    bench::figure pulse_max_pct [expr {[tcl::mathfunc::max {*}$widths] / $bench::period * 100}]
    bench::figure gap_min_ps [expr {[tcl::mathfunc::min {*}[dict get $pulses gaps]] * 1e12}]

    # POWER over the last 16 cycles
    set current [edges::average $time [raw::vector $plot i(vdd)] [lindex $last 0 0] [lindex $last end end]]
    bench::figure power_mw [expr {-$vdd * $current * 1e3}]

    # DETECTOR TIMING
    # fast can change once in each reference cycle, at a fixed delay after the
    # reference edge, so its latest arrival before a logic clock edge comes in the
    # last of the eight cycles.
    set fastValues [raw::vector $plot v(fast)]
    set changes [concat \
        [edges::rises $time $fastValues $level $band] [edges::falls $time $fastValues $level $band]]
    set arrivals [edges::arrivals $changes $clock $enable $bench::period]
    if {[llength $arrivals] == 0} {
        puts "note: fast did not change after enable"
    } else {
        bench::figure fast_latest_ns [expr {(7 * $bench::period + [tcl::mathfunc::max {*}$arrivals]) * 1e9}]
        bench::figure fast_earliest_ns [expr {[tcl::mathfunc::min {*}$arrivals] * 1e9}]
    }
}
