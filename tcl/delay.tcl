source [file join [file dirname [info script]] bench.tcl]

bench::run {
    set vdd [bench::supply]
    lassign [bench::thresholds $vdd] level
    set plots [bench::plots delay.raw]
    if {[llength $plots] != 64} {
        error "delay.raw holds [llength $plots] plots, 64 wanted"
    }

    set delays {}
    foreach plot $plots {
        set code 0
        foreach bit {5 4 3 2 1 0} {
            set code [expr {2 * $code + ([lindex [raw::vector $plot v(code$bit)] end] > $level)}]
        }
        if {$code != [llength $delays]} {
            error "plot [llength $delays] of delay.raw was run at code $code"
        }
        set sum 0.0
        foreach side {p n} {
            set pairs [bench::line_delays $plot $side $vdd]
            if {[llength $pairs] < 2} {
                error "code $code: fewer than two edges through the line on side $side"
            }
            set sum [expr {$sum + [lindex $pairs end 1]}]
        }
        lappend delays [expr {$sum / 2}]
    }

    set steps {}
    foreach before [lrange $delays 0 end-1] after [lrange $delays 1 end] {
        lappend steps [expr {($before - $after) / $before * 100}]
    }
    bench::figure code0_ns [expr {[lindex $delays 0] * 1e9}]
    bench::figure code63_ns [expr {[lindex $delays end] * 1e9}]
    bench::figure min_step_pct [tcl::mathfunc::min {*}$steps]
    bench::figure max_step_pct [tcl::mathfunc::max {*}$steps]

    # step where the delay crosses half a period, the limit cycle's size at lock
    set half [expr {$bench::period / 2}]
    set found 0
    for {set code 1} {$code < 64} {incr code} {
        set before [lindex $delays [expr {$code - 1}]]
        set after [lindex $delays $code]
        if {$before >= $half && $after < $half} {
            bench::figure lock_code $code
            bench::figure lock_step_ps [expr {($before - $after) * 1e12}]
            set found 1
            break
        }
    }
    if {!$found} {
        puts "note: no code brings the delay across half a period"
    }
    set channel [open [file join [bench::folder] delay_table.txt] w]
    for {set code 0} {$code < 64} {incr code} {
        puts $channel [format "%2d %.2f" $code [expr {[lindex $delays $code] * 1e12}]]
    }
    close $channel
}
