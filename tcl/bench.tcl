set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here edges.tcl]

namespace eval bench {
    variable period 2.5e-9
}

proc bench::environment {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set: run this script as a bench's post script"
    }
    return $::env($name)
}

proc bench::folder {} {
    return [bench::environment SIGNOFF_DIR]
}

proc bench::supply {} {
    set vdd [bench::environment SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is '$vdd'"
    }
    return $vdd
}

# Edges are timed at half the supply, and counted once the waveform has been a
# tenth of the supply beyond that on the other side.
proc bench::thresholds {vdd} {
    return [list [expr {$vdd / 2}] [expr {$vdd / 10}]]
}

# The plots of a raw file that the run wrote in its folder.
proc bench::plots {file} {
    return [raw::read [file join [bench::folder] $file]]
}

proc bench::figure {name value} {
    if {![string is double -strict $value]} {
        error "figure $name is '$value', not a number"
    }
    puts [format "%s = %.6g" $name $value]
}

# Rising and falling edges of the eight LO outputs at half the supply.
proc bench::phases {plot vdd} {
    lassign [bench::thresholds $vdd] level band
    set time [raw::vector $plot time]
    set rises {}
    set falls {}
    for {set phase 0} {$phase < 8} {incr phase} {
        set values [raw::vector $plot v(lo$phase)]
        lappend rises [edges::rises $time $values $level $band]
        lappend falls [edges::falls $time $values $level $band]
    }
    return [list $rises $falls]
}

# Four-stage delay of one side of the line at each of its rising edges, as
# {time delay} pairs: from r0 into the first stage to s4 out of the last.
proc bench::line_delays {plot side vdd} {
    set nodes {
        p {v(xdut.xcore.xline.r0p) v(xdut.xcore.ph4)}
        n {v(xdut.xcore.xline.r0n) v(xdut.xcore.ph0)}
    }
    lassign [dict get $nodes $side] first last
    lassign [bench::thresholds $vdd] level band
    set time [raw::vector $plot time]
    set start [edges::rises $time [raw::vector $plot $first] $level $band]
    set end [edges::rises $time [raw::vector $plot $last] $level $band]
    return [edges::delays $start $end $bench::period]
}

# Runs body and turns any error into a message and a non-zero exit, so that a
# figure that cannot be measured is never printed.
proc bench::run {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts "error: $message"
        exit 1
    }
}
