#!/usr/bin/env tclsh

set program bitstream
set usage "tclsh model/bitstream.tcl -fast 0|1 -input dc:VALUE|sine:DBFS:FREQ_HZ -cycles N -seed S -out FILE \[-params FILE\] \[-simulator verilator|icarus\]"
source [file join [file dirname [info script]] params.tcl]

# OPTIONS
set options [dict create -params [file join $model_dir ideal.params] -simulator verilator]
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {name value} $argv {
    if {$name ni {-fast -input -cycles -seed -out -params -simulator}} { fail "unknown option $name" }
    dict set options $name $value
}
foreach name {-fast -input -cycles -seed -out} {
    if {![dict exists $options $name]} { fail "missing option $name" }
}
set fast [dict get $options -fast]
if {$fast ni {0 1}} { fail "-fast must be 0 or 1, not $fast" }
set cycles [dict get $options -cycles]
if {![is_integer $cycles] || $cycles < 1 || $cycles > 100000000} { fail "-cycles must be a positive integer, not $cycles" }
set seed [dict get $options -seed]
if {![is_integer $seed] || [string length $seed] > 18} { fail "-seed must be a non-negative integer below 1e18, not $seed" }
set simulator [dict get $options -simulator]
if {$simulator ni {verilator icarus}} { fail "-simulator must be verilator or icarus" }
set out [file normalize [dict get $options -out]]

# INPUT
set clock_hz [expr {$fast ? 2.048e6 : 512e3}]
set input [split [dict get $options -input] :]
switch -- [lindex $input 0] {
    dc {
        if {[llength $input] != 2 || ![string is double -strict [lindex $input 1]]} { fail "bad input [dict get $options -input]" }
        set input_args [list +dc=[lindex $input 1]]
    }
    sine {
        lassign $input - dbfs hz
        if {[llength $input] != 3 || ![string is double -strict $dbfs] || ![string is double -strict $hz]} {
            fail "bad input [dict get $options -input]"
        }
        if {$hz <= 0 || $hz >= $clock_hz / 2} { fail "sine frequency $hz Hz is outside 0 to half the clock" }
        set input_args [list +sine_dbfs=$dbfs +sine_hz=$hz]
    }
    default { fail "input must be dc:VALUE or sine:DBFS:FREQ_HZ, not [dict get $options -input]" }
}
foreach value [lrange $input 1 end] {
    if {[string match -nocase *inf* $value] || [string match -nocase *nan* $value]} { fail "input must be finite" }
}

# RUN
set parameters [read_parameters [dict get $options -params] $fast]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join $env(SIGNOFF_DIR) model_build]
} else {
    set work [file join [file dirname $model_dir] build model]
}
set binary [build_model $work $simulator]
file mkdir [file dirname $out]
set notes [run_model $binary $simulator [concat [model_plusargs $parameters $fast] $input_args +seed=$seed] $cycles $out]
foreach line $notes { puts $line }
