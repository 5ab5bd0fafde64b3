# Static phase error under mismatch at every corner

source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

namespace eval pump_mismatch {
    variable generator lib/pump_mismatch.tcl
    variable corners {tt ss ff}
}

# Limits and sample count of the mismatch row
proc pump_mismatch::row {root config} {
    foreach spec [dict get [datasheet::read_config $root $config] specs] {
        if {[dict get $spec name] ne "phase_error_mismatch"} {
            continue
        }
        foreach key {min max samples} {
            if {![dict exists $spec $key]} {
                error "$config: row phase_error_mismatch has no $key"
            }
        }
        return [dict create min [dict get $spec min] max [dict get $spec max] samples [dict get $spec samples]]
    }
    error "$config has no row phase_error_mismatch"
}

# Nominal and sample errors of the pump bench, by corner
# Returns a dict of corner to a dict with nominal and samples, each value a
# dict of spe_ps and vdd_clk_v. Every corner must have its nominal run and
# every sample, and each run folder must print its vdd_clk.
proc pump_mismatch::collect {run samples} {
    variable corners
    set values [datasheet::read_values [file join $run spec values.csv]]
    set found [dict create]
    foreach value $values {
        set row [dict get $value row]
        if {$row ni {phase_error phase_error_mismatch}} {
            continue
        }
        set corner [dict get $value corner]
        set sample [dict get $value sample]
        if {($row eq "phase_error") != ($sample eq "")} {
            error "row $row at '$corner $sample' is not where the pump bench puts it"
        }
        set folder [expr {$sample eq "" ? $corner : "${corner}_sample_$sample"}]
        set key [expr {$sample eq "" ? "nominal" : $sample}]
        if {[dict exists $found $corner $key]} {
            error "$folder appears twice in values.csv"
        }
        set log [file join $run spec pump $folder command.log]
        set vdd_clk [dict get [datasheet::log_figures $log vdd_clk_v] vdd_clk_v]
        dict set found $corner $key [dict create spe_ps [dict get $value value] vdd_clk_v $vdd_clk]
    }
    foreach corner $corners {
        set keys nominal
        for {set sample 1} {$sample <= $samples} {incr sample} {
            lappend keys $sample
        }
        foreach key $keys {
            if {![dict exists $found $corner $key]} {
                set what [expr {$key eq "nominal" ? "its nominal run" : "sample $key"}]
                error "$run has no phase error at $corner for $what"
            }
        }
    }
    return $found
}

# Sample error furthest from zero, with its sign, and the count outside the limits
proc pump_mismatch::worst {errors limits} {
    if {[llength $errors] == 0} {
        error "pump_mismatch::worst: no errors"
    }
    set worst [lindex $errors 0]
    set outside 0
    foreach error $errors {
        if {abs($error) > abs($worst)} {
            set worst $error
        }
        if {$error < [dict get $limits min] || $error > [dict get $limits max]} {
            incr outside
        }
    }
    return [list $worst $outside]
}

# Worst sample and count outside the limits at one corner
proc pump_mismatch::corner_worst {found corner limits} {
    set errors {}
    for {set key 1} {$key <= [dict get $limits samples]} {incr key} {
        lappend errors [dict get $found $corner $key spe_ps]
    }
    return [worst $errors $limits]
}

# The page's table
proc pump_mismatch::table {found limits} {
    variable corners
    set samples [dict get $limits samples]
    set header "| Run |"
    set rule "|---|"
    foreach corner $corners {
        append header " $corner error (ps) | $corner vdd_clk (V) |"
        append rule "---|---|"
    }
    set lines [list $header $rule]
    for {set key 0} {$key <= $samples} {incr key} {
        set name [expr {$key == 0 ? "nominal" : $key}]
        set label [expr {$key == 0 ? "Nominal" : "Sample $key"}]
        set line "| $label |"
        foreach corner $corners {
            set run [dict get $found $corner $name]
            append line " [dict get $run spe_ps] | [dict get $run vdd_clk_v] |"
        }
        lappend lines $line
    }
    set worst_line "| Worst sample |"
    set outside_line "| Samples outside [dict get $limits min] to [dict get $limits max] ps |"
    foreach corner $corners {
        lassign [corner_worst $found $corner $limits] worst outside
        append worst_line " $worst | |"
        append outside_line " $outside of $samples | |"
    }
    lappend lines $worst_line $outside_line
    return [join $lines \n]
}

# The whole page
proc pump_mismatch::page {found limits commit date} {
    variable generator
    set samples [dict get $limits samples]
    set text "# Static phase error under mismatch

<!-- Written by $generator (make pump-mismatch). Edit the script, not this page. -->

The specification holds the static phase error within [dict get $limits max] ps at every corner, including the seeded mismatch run.
The sign-off runs the pump bench's $samples mismatch samples at tt alone, so `make pump-mismatch` runs the same bench
at tt, ss and ff with $samples samples each (`signoff sim signoff/benco.toml pump --corner tt,ss,ff --samples $samples`)
and writes this page from that run, whatever its figures. The run takes about 15 minutes on 8 cores.

Each error is the mean of fb's rising edge less the reference's over the last 20 of 50 cycles of the pump
bench's closed loop, and a negative error means that fb leads. The detector, pump, filter, bias block and ldo B
are schematic, and the phase model takes the gain of the drawn core's extraction. fb comes from div8's output
stage on vdd_clk, and ldo B carries 10 mA beside the detector, as in lock. vdd_clk is the mean of ldo B's
output in that run. It follows the bias block's vref, which moves with mismatch, and the detector's balance
follows vdd_clk.

Figures from the run of `make pump-mismatch` at commit $commit on $date.

[table $found $limits]
"
    return $text
}

# Command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh lib/pump_mismatch.tcl RUN -commit COMMIT ?-page FILE?"
    if {[llength $argv] % 2 != 1} {
        puts stderr $usage
        exit 2
    }
    set run [lindex $argv 0]
    set options [dict create commit "" page doc/pump_mismatch.md]
    foreach {flag value} [lrange $argv 1 end] {
        set key [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $options $key]} {
            puts stderr $usage
            exit 2
        }
        dict set options $key $value
    }
    if {[dict get $options commit] eq ""} {
        puts stderr "pump mismatch: -commit must name the commit that the run was made at"
        exit 2
    }
    if {[catch {
        set limits [pump_mismatch::row [pwd] signoff/benco.toml]
        set found [pump_mismatch::collect $run [dict get $limits samples]]
        set values [file join $run spec values.csv]
        set date [clock format [file mtime $values] -format %Y-%m-%d -gmt 1]
        set handle [open [dict get $options page] w]
        puts -nonewline $handle [pump_mismatch::page $found $limits [dict get $options commit] $date]
        close $handle
    } problem]} {
        puts stderr "pump mismatch failed: $problem"
        exit 1
    }
    puts "pump mismatch: wrote [dict get $options page] from $run"
    foreach corner $pump_mismatch::corners {
        lassign [pump_mismatch::corner_worst $found $corner $limits] worst outside
        puts "pump mismatch: $corner worst sample $worst ps, $outside of [dict get $limits samples] outside the limits"
    }
}
