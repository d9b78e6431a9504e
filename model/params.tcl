set model_dir [file dirname [file normalize [info script]]]

# Every name is given once for each mode, with the suffix _precision or _fast.
set parameter_names {
    int1_signal_gain int1_dac_weight int2_signal_gain int2_dac_weight resonator_gain
    ota1_gain_centre_db ota1_gain_edge_db ota2_gain_centre_db ota2_gain_edge_db
    int1_residue_sample int1_residue_integrate int2_residue_sample int2_residue_integrate
    input_offset_uv quantizer_offset_mv int1_noise_uv int2_noise_uv
}

proc fail {message} {
    global program usage
    puts stderr "$program: $message"
    if {[string match "*option*" $message]} { puts stderr "usage: $usage" }
    exit 1
}

proc is_integer {value} {
    return [regexp {^[0-9]+$} $value]
}

# PARAMETER FILE
# Returns a dict of the named mode's values without the suffix. Comments start with #.
proc read_parameters {path fast} {
    global parameter_names
    if {![file isfile $path] || ![file readable $path]} { fail "no parameter file $path" }
    set f [open $path r]
    set text [read $f]
    close $f

    set values [dict create]
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set hash [string first "#" $line]
        if {$hash >= 0} { set line [string range $line 0 [expr {$hash - 1}]] }
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} { fail "$path:$line_number: not 'name value': $line" }
        lassign $fields name value
        if {[dict exists $values $name]} { fail "$path:$line_number: $name given twice" }
        if {![regexp {^(.*)_(precision|fast)$} $name -> base mode] || $base ni $parameter_names} {
            fail "$path:$line_number: unknown parameter $name"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            fail "$path:$line_number: $name is not a number: $value"
        }
        if {[string match -nocase *inf* $value] && ![string match ota*_db $base]} {
            fail "$path:$line_number: $name must be finite"
        }
        dict set values $name $value
    }

    set suffix [expr {$fast ? "fast" : "precision"}]
    set chosen [dict create]
    foreach mode {precision fast} {
        foreach base $parameter_names {
            if {![dict exists $values ${base}_$mode]} { fail "$path: no ${base}_$mode" }
        }
    }
    foreach base $parameter_names {
        set value [dict get $values ${base}_$suffix]
        switch -glob -- $base {
            ota*_db {
                if {$value <= 0} { fail "$path: ${base}_$suffix must be above 0 dB" }
            }
            *_residue_* {
                if {$value < 0 || $value >= 1} { fail "$path: ${base}_$suffix must be from 0 to below 1" }
            }
            *_noise_uv {
                if {$value < 0} { fail "$path: ${base}_$suffix must not be negative" }
            }
        }
        dict set chosen $base $value
    }
    return $chosen
}

# Plusargs for the model. Gains in dB become inverse gains, and infinity becomes 0.
proc model_plusargs {parameters fast} {
    set args {}
    dict for {name value} $parameters {
        if {[regexp {^(ota[12]_gain_(centre|edge))_db$} $name -> stem]} {
            set inverse [expr {[string match -nocase *inf* $value] ? 0.0 : pow(10.0, -$value / 20.0)}]
            set stem [string map {_gain_ _inverse_gain_} $stem]
            lappend args +$stem=[format %.17g $inverse]
        } else {
            lappend args +$name=[format %.17g $value]
        }
    }
    lappend args +clock_hz=[expr {$fast ? "2048000" : "512000"}]
    return $args
}

# COMPILE
# The model is built into its own folder of the run, through a temporary folder and a
# rename, so two runs that share a folder never see half a build.
proc build_model {work simulator} {
    global model_dir
    set source [file join $model_dir hubsdm.sv]
    set target [file join $work $simulator]
    set binary [file join $target [expr {$simulator eq "icarus" ? "hubsdm_model.vvp" : "hubsdm_model"}]]
    if {[file exists $binary] && [file mtime $binary] >= [file mtime $source]} { return $binary }

    file mkdir $work
    set scratch [file join $work $simulator.[pid]]
    file delete -force $scratch
    file mkdir $scratch
    if {$simulator eq "icarus"} {
        set command [list iverilog -g2012 -o [file join $scratch hubsdm_model.vvp] $source]
    } else {
        set command [list verilator --binary --timing -j 2 --top-module hubsdm_model \
            -Mdir $scratch -o hubsdm_model $source]
    }
    if {[catch {exec {*}$command 2>@1} log]} {
        file delete -force $scratch
        fail "model build failed ($simulator):\n$log"
    }
    # Another run may have finished the same build meanwhile, and its binary is kept.
    if {[file exists $binary] && [file mtime $binary] >= [file mtime $source]} {
        file delete -force $scratch
        return $binary
    }
    file delete -force $target
    if {[catch {file rename $scratch $target}]} { file delete -force $scratch }
    if {![file isfile $binary]} { fail "model build left no $binary" }
    return $binary
}

# RUN
# Writes the bits to path through a temporary file and returns the model's note lines.
proc run_model {binary simulator plusargs cycles path} {
    set partial $path.partial.[pid]
    if {$simulator eq "icarus"} {
        set command [list vvp -n $binary]
    } else {
        set command [list $binary +verilator+quiet]
    }
    lappend command {*}$plusargs +cycles=$cycles +out=$partial
    if {[catch {exec {*}$command 2>@1} log]} {
        file delete -force $partial
        fail "model run failed:\n$log"
    }
    if {![file isfile $partial] || [file size $partial] != $cycles + 1} {
        file delete -force $partial
        fail "model run wrote no bitstream of $cycles bits:\n$log"
    }
    file rename -force $partial $path
    set notes {}
    foreach line [split $log "\n"] {
        if {[string match "note: *" $line]} { lappend notes $line }
    }
    return $notes
}
