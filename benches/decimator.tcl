#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "decimator: $message"
    exit 1
}

# Run a tool, keep its output in a log, and stop on a non-zero exit
proc run_tool {log args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set f [open $log w]
    puts $f $output
    close $f
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "[lindex $args 0] exited with [lindex $code 2], see $log"
        }
        fail "[lindex $args 0] did not run ($code), see $log"
    }
    return $output
}

# The value of a 'name = number' line, which must be there exactly once
proc figure {output name log} {
    set matches [regexp -all -inline -line "^$name = (-?\\d+)\$" $output]
    if {[llength $matches] != 2} { fail "no single '$name = N' line in $log" }
    return [lindex $matches 1]
}

# RUN FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build decimator]
}
file mkdir $work
cd $root
set env(OPENBLAS_NUM_THREADS) 1
set env(OMP_NUM_THREADS) 1
set details [open [file join $work cases.log] w]

# BITSTREAMS
# Long enough for every case below: 2048 bits in precision mode and 512 in fast mode.
set length(0) 2048
set length(1) 512
foreach fast {0 1} {
    foreach {name character} {ones 1 zeros 0} {
        set f [open [file join $work ${name}_$fast.txt] w]
        puts $f [string repeat $character $length($fast)]
        close $f
    }
}

set model [file join $root model bitstream.tcl]
if {![file readable $model]} { fail "the modulator model's $model is missing, so the DC bitstreams cannot be made" }
set seed 0
foreach fast {0 1} {
    foreach value {0.5 0.7 -0.6} {
        incr seed
        set path [file join $work dc${value}_$fast.txt]
        file delete $path
        run_tool [file join $work model_dc${value}_$fast.log] tclsh $model -fast $fast -input dc:$value \
            -cycles $length($fast) -seed $seed -out $path
        if {![file readable $path]} { fail "the model wrote no $path" }
    }
}

# COMPILE
foreach bench {sinc3_tb sinc3_reset_tb} {
    run_tool [file join $work $bench.compile.log] iverilog -g2012 -Wall -Wno-timescale \
        -o [file join $work $bench.vvp] rtl/sinc3.sv tests/decimator/$bench.sv
}

# CASES
# name, mode pin at the start, bitstream, bitstream after the toggle, toggle edge, edges.
# Each record runs three held words and at least three valid ones. The toggles fall
# mid-count, after the first valid word of the first mode.
set cases {}
foreach fast {0 1} {
    set edges [expr {$fast ? 416 : 1664}]
    foreach input {ones zeros dc0.5 dc0.7 dc-0.6} {
        lappend cases [list ${input}_$fast $fast ${input}_$fast.txt {} {} $edges]
    }
}
lappend cases {precision_to_fast 0 dc0.7_0.txt dc-0.6_1.txt 1124 1543}
lappend cases {fast_to_precision 1 dc0.5_1.txt dc-0.6_0.txt 296 1963}

set failures 0
foreach case $cases {
    lassign $case name fast first second toggle edges
    set expected [file join $work $name.expected]
    set reference [list python3 tools/sinc3_reference.py --fast $fast --first [file join $work $first] \
        --cycles $edges --out $expected]
    set plusargs [list +first=[file join $work $first] +fast=$fast +cycles=$edges +expected=$expected]
    if {$second ne ""} {
        lappend reference --second [file join $work $second] --toggle $toggle
        lappend plusargs +second=[file join $work $second] +toggle=$toggle
    }

    set log [file join $work $name.reference.log]
    set words [figure [run_tool $log {*}$reference] valid_words $log]
    if {$words < 3} { fail "case $name expects only $words valid words" }

    set log [file join $work $name.log]
    set output [run_tool $log vvp -n [file join $work sinc3_tb.vvp] {*}$plusargs]
    set checked [figure $output checked $log]
    set mismatches [figure $output mismatches $log]
    if {$checked != $edges} { fail "case $name checked $checked of $edges edges" }
    puts $details "$name: $mismatches mismatches in $checked edges, $words valid words expected"
    incr failures $mismatches
}

# RESET
set log [file join $work sinc3_reset_tb.log]
set output [run_tool $log vvp -n [file join $work sinc3_reset_tb.vvp]]
set unknowns [figure $output unknowns $log]
if {[figure $output valid_words $log] == 0} { fail "valid never rose in the reset test, see $log" }
puts $details "reset: $unknowns unknown output bits"
close $details

puts "failures = $failures"
puts "unknowns = $unknowns"
