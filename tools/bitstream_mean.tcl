#!/usr/bin/env tclsh
# Bitstream mean of a modulator run, from the bit.dat that benches/modulator.sp writes.

set discard 32
set averaged 256

proc fail {message} {
    puts stderr "bitstream_mean: $message"
    exit 1
}

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
    if {![string is double -strict $env($name)]} { fail "$name is not a number: $env($name)" }
    return $env($name)
}

# RUN SETTINGS
if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set path [file join $env(SIGNOFF_DIR) bit.dat]
set vin [setting SIGNOFF_VIN]
set fast [setting SIGNOFF_FAST]
set vdd [setting SIGNOFF_VDD]
if {$fast == 1} {
    set expected [expr {1.0 / 2.048e6}]
} elseif {$fast == 0} {
    set expected [expr {1.0 / 512e3}]
} else {
    fail "SIGNOFF_FAST must be 0 or 1, not $fast"
}

# CLOCK
# The deck writes the time of the first rising clk edge after power-up and the period.
set clock_path [file join $env(SIGNOFF_DIR) clock.dat]
if {![file readable $clock_path]} { fail "no clock timing at $clock_path" }
set f [open $clock_path r]
set clock [string trim [read $f]]
close $f
if {[llength $clock] != 2 || ![string is double -strict [lindex $clock 0]] || ![string is double -strict [lindex $clock 1]]} {
    fail "clock timing is not 'first period': $clock"
}
lassign $clock first period
if {abs($period - $expected) > 1e-3 * $expected} {
    fail "clock period $period s does not belong to fast = $fast"
}

# WAVEFORM
if {![file readable $path]} { fail "no waveform at $path" }
set f [open $path r]
set times {}
set values {}
set line_number 0
while {[gets $f line] >= 0} {
    incr line_number
    if {[string trim $line] eq ""} continue
    if {[llength $line] != 2} { fail "line $line_number of $path is not 'time value': $line" }
    lassign $line t v
    if {![string is double -strict $t] || ![string is double -strict $v]} {
        fail "line $line_number of $path is not numeric: $line"
    }
    if {[llength $times] && $t < [lindex $times end]} { fail "time goes back at line $line_number" }
    lappend times $t
    lappend values $v
}
close $f
set count [llength $times]
if {$count < 2} { fail "$path holds no waveform" }

# SAMPLES
# The bit is decided at the rising edge of p1 (clk high) and read in the middle of the
# following p2, three quarters of a cycle later.
set last [expr {$first + ($discard + $averaged - 1) * $period + 0.75 * $period}]
if {[lindex $times end] < $last} {
    fail "waveform ends at [lindex $times end] s, before the last sample at $last s"
}
set index 0
set sum 0
for {set k 0} {$k < $discard + $averaged} {incr k} {
    set t [expr {$first + $k * $period + 0.75 * $period}]
    while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $t} { incr index }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    set v [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v1}]
    if {$v > 0.2 * $vdd && $v < 0.8 * $vdd} { fail "bit is at [format %.3f $v] V, no logic level, at $t s" }
    if {$k >= $discard} { incr sum [expr {$v > 0.5 * $vdd ? 1 : -1}] }
}

set mean [expr {double($sum) / $averaged}]
puts [format "bit_mean = %.5f" $mean]
puts [format "mean_error = %.5f" [expr {abs($mean - $vin)}]]
