# Bench helpers

# Load once, so that a second source keeps the bench's name and its runs
if {[info exists ::bench::library]} {
    return
}

if {[namespace which -command ::wave::run] eq ""} {
    source [file join [file dirname [file normalize [info script]]] wave.tcl]
}

namespace eval bench {
    variable library [file normalize [file dirname [info script]]]
    variable benches [file join [file dirname $library] benches]
    variable cells_spice /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    if {[info exists ::env(PDK_ROOT)]} {
        set cells_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    }
    variable name bench
    variable corner unknown
    variable started [clock seconds]
    # runs started by bench::launch and not yet waited for
    variable jobs {}
}

# Read the sign-off's settings and make the run folder
# Returns the run folder, header and netlist. Every other name in required
# must be set as well, and is then read from the environment by the bench.
proc bench::start {bench_name {required {}}} {
    variable name
    variable corner
    variable started
    set name $bench_name
    set started [clock seconds]
    foreach setting [concat {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} $required] {
        if {![info exists ::env($setting)] || $::env($setting) eq ""} {
            fail "$setting is not set"
        }
    }
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
    set paths {}
    foreach setting {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        lappend paths [file normalize $::env($setting)]
    }
    file mkdir [lindex $paths 0]
    return $paths
}

# Seconds since the bench started
proc bench::elapsed {} {
    variable started
    return [expr {[clock seconds] - $started}]
}

# Print progress with the corner and the time so far
proc bench::say {message} {
    variable name
    variable corner
    set place [expr {$corner eq "unknown" ? "" : " at $corner"}]
    puts "$name bench$place, [elapsed] s: $message"
    flush stdout
}

# Stop the bench with a message, once its runs in the background have ended
proc bench::fail {message} {
    variable name
    variable jobs
    foreach job $jobs {
        catch {wave::finish $job}
    }
    puts stderr "$name bench: $message"
    exit 1
}

# Start ngspice on a deck in the background
proc bench::launch {deck} {
    variable jobs
    set job [wave::start $deck]
    lappend jobs $job
    return $job
}

# Wait for runs from bench::launch, all of them before a failure is raised
proc bench::wait {started} {
    variable jobs
    set failures {}
    foreach job $started {
        set index [lsearch -exact $jobs $job]
        if {$index >= 0} {
            set jobs [lreplace $jobs $index $index]
        }
        if {[catch {wave::finish $job} message]} {
            lappend failures $message
        }
    }
    if {[llength $failures]} {
        error [join $failures {; }]
    }
}

# Print the bench's wall time and ngspice core time, and return the seconds
proc bench::finish {} {
    variable name
    set seconds [elapsed]
    puts [format "%s bench: finished in %d s, %.1f core-minutes of ngspice" $name $seconds \
        [expr {[wave::child_seconds] / 60.0}]]
    flush stdout
    return $seconds
}

# Write text to a file as it stands
proc bench::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Corner supply from a header's .param vdd
proc bench::supply {header} {
    set handle [open $header r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $text -> vdd]} {
        error "bench::supply: no .param vdd in $header"
    }
    return $vdd
}

# Drive a digital input through a kit buffer
proc bench::code_line {name level} {
    return "vset_$name set_$name 0 $level\nxset_$name set_$name 0 0 vdd vdd $name sky130_fd_sc_hd__buf_2"
}

# A deck's .param line with the values of params, each name found set in the found dict
proc bench::param_line {line params found_name} {
    upvar 1 $found_name found
    if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} {
        error "bench::param_line: '$line' is not a .param line"
    }
    set rebuilt {}
    foreach {match key value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $body] {
        if {[dict exists $params $key]} {
            set value [dict get $params $key]
            dict set found $key 1
        }
        lappend rebuilt "$key=$value"
    }
    return ".param [join $rebuilt { }]"
}

# Copy a deck from benches/ to a run folder with its includes and parameters set
# files maps an include's name to the file that it stands for; stdcells.spice
# is the kit's standard cells unless files names another. Any other relative
# include or OSDI model is taken from benches/. Every name in params must have
# its own .param entry in the deck, so that a renamed parameter fails instead
# of leaving the deck's default in place, and every included file must exist.
# A relative wrdata or wrnodev file goes beside the target, and one named
# after the template is renamed after the target, so that copies under other
# names in one folder keep their own data.
# Each parameter named in literal is also written in place of every bare
# {name} outside the .param lines. ngspice rounds a brace value to 16 digits
# before the netlist parser reads it, which moved the pump's closed-loop phase
# error by 0.2 ps.
proc bench::place_deck {template target files {params {}} {literal {}}} {
    variable benches
    variable cells_spice
    set source [expr {[file pathtype $template] eq "relative" ? [file join $benches $template] : $template}]
    if {![file exists $source]} {
        error "bench::place_deck: no deck $source"
    }
    set handle [open $source r]
    set text [read $handle]
    close $handle

    set files [dict merge [dict create stdcells.spice $cells_spice] $files]
    set written {}
    foreach name $literal {
        if {![dict exists $params $name]} {
            error "bench::place_deck: literal $name is not among the parameters"
        }
        lappend written "{$name}" [dict get $params $name]
    }
    set found [dict create]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*)\.include\s+"?([^"\s]+)"?\s*$} $line -> indent file]} {
            if {[dict exists $files $file]} {
                set file [dict get $files $file]
            } elseif {[file pathtype $file] eq "relative"} {
                set file [file normalize [file join $benches $file]]
            }
            if {![file exists $file]} {
                error "bench::place_deck: [file tail $source] includes $file, which does not exist"
            }
            set line "$indent.include $file"
        } elseif {[regexp -nocase {^(\s*)pre_osdi\s+(\S+)\s*$} $line -> indent file]} {
            if {[file pathtype $file] eq "relative"} {
                set file [file normalize [file join $benches $file]]
            }
            if {![file exists $file]} {
                error "bench::place_deck: [file tail $source] loads $file, which does not exist"
            }
            set line "${indent}pre_osdi $file"
        } elseif {[regexp -nocase {^(\s*)(wrdata|wrnodev)\s+([^$\{\s]\S*)(.*)$} $line -> indent command file rest]
                && [file pathtype $file] eq "relative"} {
            set stem [file rootname [file tail $source]]
            if {[string match $stem* $file]} {
                set file [file rootname $target][string range $file [string length $stem] end]
            } else {
                set file [file join [file dirname $target] $file]
            }
            set line "$indent$command $file$rest"
        } elseif {[regexp -nocase {^\s*\.param\s} $line]} {
            set line [param_line $line $params found]
        } elseif {[llength $written]} {
            set line [string map $written $line]
        }
        lappend lines $line
    }
    foreach key [dict keys $params] {
        if {![dict exists $found $key]} {
            error "bench::place_deck: [file tail $source] has no .param $key"
        }
    }
    file mkdir [file dirname $target]
    return [write_file $target [join $lines \n]]
}

# Quoted ngspice list of words, for a set command in a control block
proc bench::spice_list {words} {
    set quoted {}
    foreach word $words {
        if {[regexp {[\s"]} $word]} {
            error "bench::spice_list: '$word' cannot stand in an ngspice list"
        }
        lappend quoted "\"$word\""
    }
    return "( [join $quoted] )"
}
