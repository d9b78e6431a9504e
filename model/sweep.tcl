#!/usr/bin/env tclsh

set program sweep
set usage "tclsh model/sweep.tcl -fast 0|1 -seed S \[-params FILE\] \[-simulator verilator|icarus\]"
source [file join [file dirname [info script]] params.tcl]
set root [file dirname $model_dir]
set spectrum [file join $root tools spectrum.py]

# OPTIONS
set options [dict create -params [file join $model_dir ideal.params] -simulator verilator]
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {name value} $argv {
    if {$name ni {-fast -seed -params -simulator}} { fail "unknown option $name" }
    dict set options $name $value
}
foreach name {-fast -seed} {
    if {![dict exists $options $name]} { fail "missing option $name" }
}
set fast [dict get $options -fast]
if {$fast ni {0 1}} { fail "-fast must be 0 or 1, not $fast" }
set seed [dict get $options -seed]
if {![is_integer $seed] || [string length $seed] > 14} { fail "-seed must be a non-negative integer below 1e14, not $seed" }
set simulator [dict get $options -simulator]
if {$simulator ni {verilator icarus}} { fail "-simulator must be verilator or icarus" }
set parameters [read_parameters [dict get $options -params] $fast]

# WORK FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build model sweep_[expr {$fast ? "fast" : "precision"}]]
}
file mkdir [file join $work bits]

# PLAN
# The spectrum tool holds the method: the amplitudes, the tone bins and the record. In
# fast mode thd_db is taken at -6 dBFS on the tone near 0.2 of the band, since no
# frequency is given for it there.
if {[catch {exec python3 $spectrum plan --fast $fast 2>@1} runs]} { fail "spectrum plan failed:\n$runs" }
if {[catch {exec python3 $spectrum cycles 2>@1} cycles] || ![is_integer $cycles]} {
    fail "no run length from the spectrum tool: $cycles"
}

# RUNS
set binary [build_model [file join $work model_build] $simulator]
set common [model_plusargs $parameters $fast]
set manifest [open [file join $work manifest.txt] w]
set index 0
set notes {}
set swing [dict create low {0 0} all {0 0}]
foreach line [split [string trim $runs] "\n"] {
    if {[llength $line] != 4} { fail "spectrum plan line is not 'kind amplitude bin frequency': $line" }
    lassign $line kind amplitude tone hertz
    set path [file join $work bits [format "%s_%03d.dat" $kind $index]]
    set run_seed [expr {$seed * 1000 + $index}]
    set run_notes [run_model $binary $simulator [concat $common +sine_dbfs=$amplitude +sine_hz=$hertz +seed=$run_seed] $cycles $path]
    set swing_found 0
    foreach note $run_notes {
        if {[regexp {largest \|x1\| ([0-9.]+) and \|x2\| ([0-9.]+)} $note -> x1 x2]} {
            set swing_found 1
            foreach group [expr {$amplitude <= -3 ? {low all} : {all}}] {
                lassign [dict get $swing $group] x1_peak x2_peak
                dict set swing $group [list [expr {max($x1, $x1_peak)}] [expr {max($x2, $x2_peak)}]]
            }
        } elseif {$note ni $notes} {
            lappend notes $note
        }
    }
    if {!$swing_found} { fail "the model gave no swing for run $index" }
    puts $manifest "$kind $amplitude $tone $path"
    incr index
}
close $manifest

# FIGURES
set table [file join $work sweep_table.txt]
if {[catch {exec python3 $spectrum sweep [file join $work manifest.txt] --fast $fast --table $table 2>@1} result]} {
    fail "spectrum sweep failed:\n$result"
}
set figures [dict create]
foreach line [split $result "\n"] {
    if {[regexp {^(sndr_peak_db|thd_db|dr_db) = (-?[0-9.]+)$} $line -> name value]} {
        dict set figures $name $value
    } elseif {[string match "note: *" $line]} {
        lappend notes $line
    } else {
        fail "unparsed line from the spectrum tool: $line"
    }
}
foreach name {sndr_peak_db thd_db dr_db} {
    if {![dict exists $figures $name]} { fail "the spectrum tool gave no $name" }
}
file delete -force [file join $work bits]

foreach line $notes { puts $line }
puts "note: largest |x1| and |x2| [join [dict get $swing low] { and }] of the reference up to -3 dBFS, [join [dict get $swing all] { and }] up to -1 dBFS"
puts "note: $index runs of $cycles cycles, every run's figures in $table"
foreach name {sndr_peak_db thd_db dr_db} { puts "$name = [dict get $figures $name]" }
