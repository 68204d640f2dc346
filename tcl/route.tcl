source [file join [file dirname [info script]] bench.tcl]

bench::run {
    set vdd [bench::supply]
    set plots [bench::plots route.raw]
    if {[llength $plots] != 2} {
        error "route.raw holds [llength $plots] plots, 2 wanted"
    }
    set spacings {}
    foreach plot $plots {
        lassign [bench::phases $plot $vdd] rises
        lappend spacings [edges::mean_spacings [edges::last_cycles $rises 4]]
    }
    set shift 0.0
    foreach bare [lindex $spacings 0] loaded [lindex $spacings 1] {
        set shift [expr {max($shift, abs($loaded - $bare))}]
    }
    bench::figure spacing_shift_ps [expr {$shift * 1e12}]
}
