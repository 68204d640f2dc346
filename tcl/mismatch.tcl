source [file join [file dirname [info script]] bench.tcl]

bench::run {
    set vdd [bench::supply]
    set plot [lindex [bench::plots mismatch.raw] 0]
    lassign [bench::phases $plot $vdd] rises
    set spacings [edges::mean_spacings [edges::last_cycles $rises 4]]
    for {set index 0} {$index < 8} {incr index} {
        bench::figure spacing${index}_deg [expr {[lindex $spacings $index] / $bench::period * 360}]
    }
}
