namespace eval edges {}

# CROSSINGS
# Times at which a waveform crosses level in one direction, linearly interpolated.
# A crossing counts only after the waveform has been beyond level by band on the
# other side, so ringing about the threshold gives one edge, not several.
proc edges::crossings {times values level direction {band 0.1}} {
    if {[llength $times] != [llength $values]} {
        error "crossings: [llength $times] times against [llength $values] values"
    }
    switch -- $direction {
        rise {set sign 1.0}
        fall {set sign -1.0}
        default {error "crossings: direction '$direction' is not rise or fall"}
    }
    set result {}
    set armed 0
    set lastTime ""
    set lastValue ""
    foreach time $times value $values {
        set relative [expr {$sign * ($value - $level)}]
        if {$relative < -$band} {
            set armed 1
        } elseif {$armed && $relative >= 0 && $lastValue ne ""} {
            set before [expr {$sign * ($lastValue - $level)}]
            if {$before < 0} {
                set share [expr {-$before / ($relative - $before)}]
                lappend result [expr {$lastTime + $share * ($time - $lastTime)}]
                set armed 0
            }
        }
        set lastTime $time
        set lastValue $value
    }
    return $result
}

proc edges::rises {times values level {band 0.1}} {
    return [edges::crossings $times $values $level rise $band]
}

proc edges::falls {times values level {band 0.1}} {
    return [edges::crossings $times $values $level fall $band]
}

# Value of a sampled waveform at time, linearly interpolated.
proc edges::value_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times $low] || $time > [lindex $times $high]} {
        error "value_at: $time lies outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Mean of a waveform over [from, to], by the trapezoidal rule.
proc edges::average {times values from to} {
    if {$to <= $from} {
        error "average: empty window $from to $to"
    }
    set area 0.0
    set lastTime $from
    set lastValue [edges::value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $lastValue) * ($time - $lastTime)}]
        set lastTime $time
        set lastValue $value
    }
    set value [edges::value_at $times $values $to]
    set area [expr {$area + 0.5 * ($value + $lastValue) * ($to - $lastTime)}]
    return [expr {$area / ($to - $from)}]
}

# EIGHT PHASES
# Splits the rising edges of eight phases into reference cycles, each opened by a
# rising edge of phase 0 inside [from, to] and closed by the next one. Every cycle
# must hold exactly one rising edge of each other phase, in order, or the order is
# reported as broken. Returns a list of cycles, each the nine times t0 ... t7 t0next.
proc edges::cycles {rises from to} {
    if {[llength $rises] != 8} {
        error "cycles: [llength $rises] phases given, 8 wanted"
    }
    set starts {}
    foreach time [lindex $rises 0] {
        if {$time >= $from && $time <= $to} {
            lappend starts $time
        }
    }
    if {[llength $starts] < 2} {
        error "cycles: fewer than two rising edges of phase 0 between $from and $to"
    }
    set result {}
    foreach start [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        set cycle [list $start]
        for {set phase 1} {$phase < 8} {incr phase} {
            set found {}
            foreach time [lindex $rises $phase] {
                if {$time >= $start && $time < $next} {
                    lappend found $time
                }
            }
            if {[llength $found] != 1} {
                error "phase order broken: [llength $found] rising edges of phase $phase in the cycle from $start"
            }
            lappend cycle [lindex $found 0]
        }
        lappend cycle $next
        foreach earlier [lrange $cycle 0 end-1] later [lrange $cycle 1 end] {
            if {$later <= $earlier} {
                error "phase order broken: edges out of order in the cycle from $start ($cycle)"
            }
        }
        lappend result $cycle
    }
    return $result
}

# Mean of each of the eight adjacent spacings over the cycles, in seconds.
proc edges::mean_spacings {cycles} {
    set sums [lrepeat 8 0.0]
    foreach cycle $cycles {
        for {set phase 0} {$phase < 8} {incr phase} {
            set spacing [expr {[lindex $cycle [expr {$phase + 1}]] - [lindex $cycle $phase]}]
            lset sums $phase [expr {[lindex $sums $phase] + $spacing}]
        }
    }
    set result {}
    foreach sum $sums {
        lappend result [expr {$sum / [llength $cycles]}]
    }
    return $result
}

# Worst deviation of the mean spacings from an eighth of the period, in degrees,
# with the index of the spacing where it occurs.
proc edges::worst_spacing_error {spacings period} {
    set worst -1.0
    set where -1
    set slot [expr {$period / 8.0}]
    for {set index 0} {$index < [llength $spacings]} {incr index} {
        set error [expr {abs([lindex $spacings $index] - $slot) / $period * 360.0}]
        if {$error > $worst} {
            set worst $error
            set where $index
        }
    }
    return [list $worst $where]
}

# Pulse widths and gaps over the cycles: each phase's pulse runs from its rising edge
# to the next falling edge of the same phase, and the gap is the time from that
# falling edge to the rising edge of the next phase (negative when they overlap).
# Returns a dict with the lists widths and gaps, in seconds.
proc edges::pulses {cycles falls} {
    set widths {}
    set gaps {}
    foreach cycle $cycles {
        for {set phase 0} {$phase < 8} {incr phase} {
            set rise [lindex $cycle $phase]
            set nextRise [lindex $cycle [expr {$phase + 1}]]
            set fall ""
            foreach time [lindex $falls $phase] {
                if {$time > $rise} {
                    set fall $time
                    break
                }
            }
            if {$fall eq "" || $fall > $rise + 0.5 * ([lindex $cycle 8] - [lindex $cycle 0])} {
                error "pulse of phase $phase from $rise has no falling edge within half a period"
            }
            lappend widths [expr {$fall - $rise}]
            lappend gaps [expr {$nextRise - $fall}]
        }
    }
    return [dict create widths $widths gaps $gaps]
}

# LOCK
# Code held during each clock period, read from the code bits (msb first) just
# before the next clock edge. Returns a list of {edge code} pairs.
proc edges::codes {times bits clockEdges level {guard 1e-9}} {
    set result {}
    foreach edge [lrange $clockEdges 0 end-1] next [lrange $clockEdges 1 end] {
        set code 0
        foreach bit $bits {
            set value [edges::value_at $times $bit [expr {$next - $guard}]]
            set code [expr {2 * $code + ($value > $level)}]
        }
        lappend result [list $edge $code]
    }
    return $result
}

# Time from enable until the code is within one LSB of its final value and stays
# there to the end of the record, which must be at least hold long.
proc edges::lock_time {codes enable hold} {
    if {[llength $codes] < 2} {
        error "lock_time: fewer than two clock periods recorded"
    }
    set final [lindex $codes end 1]
    set settled ""
    foreach pair $codes {
        lassign $pair edge code
        if {$edge < $enable} {
            continue
        }
        if {abs($code - $final) <= 1} {
            if {$settled eq ""} {
                set settled $edge
            }
        } else {
            set settled ""
        }
    }
    if {$settled eq ""} {
        error "lock_time: the code never settled"
    }
    set end [lindex $codes end 0]
    if {$end - $settled < $hold} {
        error "lock_time: code held within one LSB for [expr {($end - $settled) * 1e9}] ns only"
    }
    return [expr {$settled - $enable}]
}

# Time of each change after its reference edge, for the changes after enable.
# The logic clock rises with a reference edge, so the reference edges are the
# clock edges plus whole periods.
proc edges::arrivals {changes clockEdges enable period} {
    set result {}
    foreach change $changes {
        set previous ""
        foreach edge $clockEdges {
            if {$edge <= $change} {
                set previous $edge
            }
        }
        if {$previous ne "" && $previous >= $enable} {
            set since [expr {$change - $previous}]
            lappend result [expr {$since - $period * floor($since / $period)}]
        }
    }
    return $result
}

# DELAY
# Delay from each rising edge of a later node back to the latest rising edge of the
# earlier node less than a period before it. Returns {time delay} pairs.
proc edges::delays {earlier later period} {
    set result {}
    foreach time $later {
        set source ""
        foreach candidate $earlier {
            if {$candidate < $time && $time - $candidate < $period} {
                set source $candidate
            }
        }
        if {$source ne ""} {
            lappend result [list $time [expr {$time - $source}]]
        }
    }
    return $result
}

# The last count reference cycles of a record: the cycles between its last
# count + 1 rising edges of phase 0.
proc edges::last_cycles {rises count} {
    set starts [lindex $rises 0]
    if {[llength $starts] < $count + 1} {
        error "last_cycles: [llength $starts] rising edges of phase 0, [expr {$count + 1}] wanted"
    }
    set window [lrange $starts end-$count end]
    return [edges::cycles $rises [lindex $window 0] [lindex $window end]]
}
