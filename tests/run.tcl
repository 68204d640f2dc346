set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rawfile.tcl]
source [file join $root tcl edges.tcl]

set work [file join $root build tests]
file delete -force $work
file mkdir $work

# KNOWN MISSES
# A failing case stays in and is listed in tests/misses with its reason.
set misses [dict create]
set channel [open [file join $root tests misses]]
foreach line [split [read $channel] \n] {
    if {[string trim $line] ne "" && ![string match "#*" $line]} {
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
}
close $channel

set passed 0
set failed 0
set listed 0

proc outcome {name ok detail} {
    global passed failed listed misses
    if {[string length $detail] > 300} {
        set detail "[string range $detail 0 300] ..."
    }
    if {$ok} {
        incr passed
        puts "pass  $name"
        if {[dict exists $misses $name]} {
            puts "      listed as a miss but passes: take it off tests/misses"
            incr failed
        }
    } elseif {[dict exists $misses $name]} {
        incr listed
        puts "miss  $name: $detail (listed: [dict get $misses $name])"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

proc near {name script expected tolerance} {
    if {[catch {uplevel #0 $script} value]} {
        outcome $name 0 "error: $value"
    } elseif {![string is double -strict $value]} {
        outcome $name 0 "gave '$value', not a number"
    } else {
        outcome $name [expr {abs($value - $expected) <= $tolerance}] "gave $value, wanted $expected within $tolerance"
    }
}

proc equal {name script expected} {
    if {[catch {uplevel #0 $script} value]} {
        outcome $name 0 "error: $value"
    } else {
        outcome $name [expr {$value eq $expected}] "gave '$value', wanted '$expected'"
    }
}

proc fails {name script pattern} {
    if {[catch {uplevel #0 $script} message]} {
        outcome $name [string match -nocase $pattern $message] "failed as '$message', wanted '$pattern'"
    } else {
        outcome $name 0 "gave '$message' where it must fail"
    }
}

# CASES
cd $work
foreach deck {phases codes} {
    if {[catch {exec ngspice -b [file join $root tests cases $deck.sp] > [file join $work $deck.log] 2>@1} message]} {
        puts "ngspice on tests/cases/$deck.sp: $message"
    }
}

set period 2.5e-9
set names {v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)}

proc phases {file} {
    global names cache
    if {[info exists cache($file)]} {
        return $cache($file)
    }
    set plot [lindex [raw::read $file $names] 0]
    set time [raw::vector $plot time]
    set rises {}
    set falls {}
    foreach name $names {
        set values [raw::vector $plot $name]
        lappend rises [edges::rises $time $values 0.9]
        lappend falls [edges::falls $time $values 0.9]
    }
    set cache($file) [list $rises $falls]
    return $cache($file)
}

proc spacings {file} {
    lassign [phases $file] rises
    return [edges::mean_spacings [edges::last_cycles $rises 16]]
}

proc worst {file} {
    global period
    return [edges::worst_spacing_error [spacings $file] $period]
}

proc pulse {file what statistic} {
    global period
    lassign [phases $file] rises falls
    set values [dict get [edges::pulses [edges::last_cycles $rises 16] $falls] $what]
    return [tcl::mathfunc::$statistic {*}$values]
}

# SPACING
near skew_recovered_deg        {lindex [worst skew.raw] 0} [expr {7e-12 / $period * 360}] 0.1
near skew_late_spacing_ps      {expr {([lindex [spacings skew.raw] 2] - $period / 8) * 1e12}} 7.0 0.05
near skew_early_spacing_ps     {expr {([lindex [spacings skew.raw] 3] - $period / 8) * 1e12}} -7.0 0.05
near skew_untouched_spacing_ps {expr {([lindex [spacings skew.raw] 6] - $period / 8) * 1e12}} 0.0 0.05
near unequal_small_first_deg   {lindex [worst skews_ab.raw] 0} [expr {9e-12 / $period * 360}] 0.1
equal unequal_small_first_at   {expr {[lindex [worst skews_ab.raw] 1] in {4 5}}} 1
near unequal_large_first_deg   {lindex [worst skews_ba.raw] 0} [expr {9e-12 / $period * 360}] 0.1
equal unequal_large_first_at   {expr {[lindex [worst skews_ba.raw] 1] in {1 2}}} 1
fails swapped_edges_flagged    {worst swapped.raw} "*phase order broken*"

# PULSES AND GAPS
near pulse_narrowest_ps {expr {[pulse skew.raw widths min] * 1e12}} 290.0 0.05
near pulse_widest_ps    {expr {[pulse skew.raw widths max] * 1e12}} 290.0 0.05
near gap_least_ps       {expr {[pulse skew.raw gaps min] * 1e12}} 15.5 0.05
near gap_most_ps        {expr {[pulse skew.raw gaps max] * 1e12}} 29.5 0.05
near gap_small_first_ps {expr {[pulse skews_ab.raw gaps min] * 1e12}} 13.5 0.05
near gap_large_first_ps {expr {[pulse skews_ba.raw gaps min] * 1e12}} 13.5 0.05

# DELAY
near delay_half_period_ps {
    lassign [phases skew.raw] rises
    expr {[lindex [edges::delays [lindex $rises 0] [lindex $rises 4] $period] end 1] * 1e12}
} 1250.0 0.05

# BROKEN FILES
set channel [open skew.raw rb]
set whole [read $channel]
close $channel
foreach {name content} [list \
        truncated.raw [string range $whole 0 [expr {[string length $whole] / 2}]] \
        header_cut.raw [string range $whole 0 200] \
        garbled_count.raw [string map {"No. Points: " "No. Points: x"} $whole] \
        garbled_name.raw [string map {"\t4\tv(lo3)\tvoltage" "\t4"} $whole] \
        empty.raw ""] {
    set channel [open $name wb]
    puts -nonewline $channel $content
    close $channel
}
fails truncated_raw_fails    {raw::read truncated.raw} "*truncated*"
fails header_cut_raw_fails   {raw::read header_cut.raw} "*"
fails garbled_count_fails    {raw::read garbled_count.raw} "*No. Points*"
fails garbled_variable_fails {raw::read garbled_name.raw} "*bad variable line*"
fails empty_raw_fails        {raw::read empty.raw} "*empty*"
fails missing_raw_fails      {raw::read nothing_here.raw} "*missing*"
fails missing_vector_fails   {raw::read skew.raw {v(lo9)}} "*not found*"

# LOCK TIME AND POWER
proc lock {prefix} {
    set bits [lmap bit {5 4 3 2 1 0} {string cat v( $prefix $bit )}]
    set plot [lindex [raw::read codes.raw [list v(clk50) v(en) {*}$bits]] 0]
    set time [raw::vector $plot time]
    set clock [edges::rises $time [raw::vector $plot v(clk50)] 0.9]
    set enable [lindex [edges::rises $time [raw::vector $plot v(en)] 0.9] 0]
    set codes [edges::codes $time [lmap bit $bits {raw::vector $plot $bit}] $clock 0.9]
    return [edges::lock_time $codes $enable 200e-9]
}
near lock_time_ns          {expr {[lock l] * 1e9}} 130.0 0.5
fails drifting_code_fails  {lock d} "*held*"
proc arrivals {statistic} {
    global period
    set plot [lindex [raw::read codes.raw {v(clk50) v(en) v(fast)}] 0]
    set time [raw::vector $plot time]
    set clock [edges::rises $time [raw::vector $plot v(clk50)] 0.9]
    set enable [lindex [edges::rises $time [raw::vector $plot v(en)] 0.9] 0]
    set fast [raw::vector $plot v(fast)]
    set changes [concat [edges::rises $time $fast 0.9] [edges::falls $time $fast 0.9]]
    return [tcl::mathfunc::$statistic {*}[edges::arrivals $changes $clock $enable $period]]
}
near fast_latest_arrival_ns   {expr {[arrivals max] * 1e9}} 1.95 0.01
near fast_earliest_arrival_ns {expr {[arrivals min] * 1e9}} 0.6 0.01
near power_mw {
    set plot [lindex [raw::read codes.raw {i(vdd)}] 0]
    set time [raw::vector $plot time]
    expr {-1.8 * [edges::average $time [raw::vector $plot i(vdd)] 500e-9 540e-9] * 1e3}
} 3.6 0.001

puts "$passed passed, $failed failed"
if {$listed} {
    puts "$listed listed misses (tests/misses)"
}
exit [expr {$failed > 0}]
