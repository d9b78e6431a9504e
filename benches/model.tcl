#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_FAST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; the sign-off runs this bench (signoff sim CONFIG model)"
    }
}
set work [file normalize $env(SIGNOFF_DIR)]
set fast [expr {round($env(SIGNOFF_FAST))}]
set mode [expr {$fast ? "fast" : "precision"}]
cd $root

# DECKS
# Each block deck runs as the sign-off runs its decks: the corner's header and the cells,
# then the deck with its includes written out, since the copy runs in another folder.
proc expand {path} {
    set f [open $path]
    set lines [split [read $f] "\n"]
    close $f
    set out {}
    foreach line $lines {
        if {[regexp {^\.include\s+(benches/\S+)\s*$} $line -> included]} {
            append out [expand $included]
        } else {
            append out $line "\n"
        }
    }
    return $out
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Each figure as one 'name = number' line of a log
proc read_figures {text log source figures} {
    set values {}
    foreach figure $figures {
        set matches [regexp -all -inline -line "^$figure = (\\S+)\\s*\$" $text]
        if {[llength $matches] != 2 || ![string is double -strict [lindex $matches 1]]} {
            fail "$source printed no single number for $figure, see $log"
        }
        dict set values $figure [lindex $matches 1]
    }
    return $values
}

proc run_deck {name figures} {
    global env work
    set folder [file join $work $name]
    file mkdir $folder
    set lines [split [expand benches/$name.sp] "\n"]
    set deck [file join $folder run.sp]
    set f [open $deck w]
    puts $f [lindex $lines 0]
    puts $f ".include $env(SIGNOFF_HEADER)"
    puts $f ".include $env(SIGNOFF_NETLIST)"
    puts -nonewline $f [join [lrange $lines 1 end] "\n"]
    close $f

    set log [file join $folder run.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        fail "ngspice failed on $name ($message), see $log"
    }
    return [read_figures [slurp $log] $log $name $figures]
}

set coefficients [run_deck coefficients \
    {resonator_gain dac_weight int1_dac_weight int2_signal_gain int1_residue int2_residue}]
set gain [run_deck model_gain \
    {ota1_gain_centre_db ota1_gain_edge_db ota2_gain_centre_db ota2_gain_edge_db}]
set noise [run_deck model_noise {int1_noise_uv int2_noise_uv}]
set offset [run_deck offset {offset_uv}]

# PARAMETERS
# integrator1 samples the input and the DAC on the same Cs, so its signal gain is its DAC
# weight. The p2 residue is measured as what the following p1 still adds, and is taken as
# a permanent loss, which is pessimistic, because the output recovers it while it holds.
# The sampling residue is left at zero: 1 kohm and 2 pF settle in a few ns of p1.
proc positive {value} {expr {$value > 0 ? $value : 0}}
set parameters [dict create \
    int1_signal_gain [dict get $coefficients int1_dac_weight] \
    int1_dac_weight [dict get $coefficients int1_dac_weight] \
    int2_signal_gain [dict get $coefficients int2_signal_gain] \
    int2_dac_weight [dict get $coefficients dac_weight] \
    resonator_gain [dict get $coefficients resonator_gain] \
    ota1_gain_centre_db [dict get $gain ota1_gain_centre_db] \
    ota1_gain_edge_db [dict get $gain ota1_gain_edge_db] \
    ota2_gain_centre_db [dict get $gain ota2_gain_centre_db] \
    ota2_gain_edge_db [dict get $gain ota2_gain_edge_db] \
    int1_residue_sample 0 \
    int1_residue_integrate [positive [dict get $coefficients int1_residue]] \
    int2_residue_sample 0 \
    int2_residue_integrate [positive [dict get $coefficients int2_residue]] \
    input_offset_uv [dict get $offset offset_uv] \
    quantizer_offset_mv 0 \
    int1_noise_uv [dict get $noise int1_noise_uv] \
    int2_noise_uv [dict get $noise int2_noise_uv]]

# The model reads both modes' entries; this run measured one mode, so both carry it.
set file [file join $work measured.params]
set f [open $file w]
puts $f "# Measured at $env(SIGNOFF_CORNER) in $mode mode by benches/model.tcl"
dict for {name value} $parameters {
    puts $f [format "%-34s %s" ${name}_precision $value]
    puts $f [format "%-34s %s" ${name}_fast $value]
    puts "$name = $value"
}
close $f

# SWEEP
set env(SIGNOFF_DIR) [file join $work sweep]
file mkdir $env(SIGNOFF_DIR)
set log [file join $work sweep.log]
if {[catch {exec tclsh model/sweep.tcl -fast $fast -seed 1 -params $file >& $log} message]} {
    fail "the model's sweep failed ($message), see $log"
}
set text [slurp $log]
dict for {figure value} [read_figures $text $log "the sweep" {sndr_peak_db thd_db dr_db}] {
    puts "$figure = $value"
}
foreach line [split $text "\n"] {
    if {[string match "note:*" $line]} { puts $line }
}
