# Waveform measurement

namespace eval wave {
    namespace export read crossings frequency mean extremes at run figure control
}

# Read a wrdata file written with wr_singlescale and wr_vecnames
proc wave::read {path} {
    if {![file exists $path]} {
        error "wave::read: no file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "wave::read: $path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "wave::read: $path has no header line"
        }
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "wave::read: $path line $row has [llength $values] fields, not [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "wave::read: $path line $row has a non-number '$value'"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Return interpolated times where v crosses level, edge rise, fall or both
proc wave::crossings {t v level {edge rise}} {
    if {$edge ni {rise fall both}} {
        error "wave::crossings: edge must be rise, fall or both, not $edge"
    }
    set times {}
    set previous_t [lindex $t 0]
    set previous_v [lindex $v 0]
    foreach time [lrange $t 1 end] value [lrange $v 1 end] {
        set rising [expr {$previous_v < $level && $value >= $level}]
        set falling [expr {$previous_v > $level && $value <= $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set fraction [expr {($level - $previous_v) / double($value - $previous_v)}]
            lappend times [expr {$previous_t + $fraction * ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $value
    }
    return $times
}

# Average frequency from rising crossings between t0 and t1
proc wave::frequency {t v level t0 t1} {
    set edges {}
    foreach time [crossings $t $v $level rise] {
        if {$time >= $t0 && $time <= $t1} {
            lappend edges $time
        }
    }
    if {[llength $edges] < 3} {
        error "wave::frequency: only [llength $edges] rising edges between $t0 and $t1"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Time-weighted mean of v between t0 and t1, trapezoidal
proc wave::mean {t v t0 t1} {
    if {$t1 <= $t0} {
        error "wave::mean: empty window $t0 to $t1"
    }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "wave::mean: window $t0 to $t1 lies outside the data"
    }
    set area 0.0
    set previous_t $t0
    set previous_v [at $t $v $t0]
    foreach time $t value $v {
        if {$time <= $t0} {
            continue
        }
        if {$time >= $t1} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous_v) * ($time - $previous_t)}]
        set previous_t $time
        set previous_v $value
    }
    set last [at $t $v $t1]
    set area [expr {$area + 0.5 * ($last + $previous_v) * ($t1 - $previous_t)}]
    return [expr {$area / ($t1 - $t0)}]
}

# Smallest and largest sample between t0 and t1
proc wave::extremes {t v t0 t1} {
    set low Inf
    set high -Inf
    foreach time $t value $v {
        if {$time < $t0 || $time > $t1} {
            continue
        }
        if {$value < $low} {
            set low $value
        }
        if {$value > $high} {
            set high $value
        }
    }
    if {$low == Inf} {
        error "wave::extremes: no sample between $t0 and $t1"
    }
    return [list $low $high]
}

# Interpolate v at one time
proc wave::at {t v time} {
    if {$time < [lindex $t 0] || $time > [lindex $t end]} {
        error "wave::at: $time lies outside the data"
    }
    set low 0
    set high [expr {[llength $t] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t_low [lindex $t $low]
    set t_high [lindex $t $high]
    if {$t_high == $t_low} {
        return [lindex $v $low]
    }
    set fraction [expr {($time - $t_low) / double($t_high - $t_low)}]
    return [expr {[lindex $v $low] + $fraction * ([lindex $v $high] - [lindex $v $low])}]
}

# ngspice slots
# Every ngspice process of every bench holds one of nproc lock files for as
# long as it runs, so a sign-off run never has more ngspice processes than
# cores. A waiting run leaves a ticket named by its bench's deadline (the
# latest start that wave::plan sets), its arrival time, its slot count and its
# process. The run with the earliest live ticket looks for a free slot every
# 0.2 s, and the others look only at slots past the head's count, which the
# head can never take. Runs with equal deadlines start in the order they came,
# and a run with no deadline queues behind every run that has one. A ticket
# whose process has died is removed by the next waiter, so a bench that was
# stopped holds up nobody. A run waits until a slot frees and never gives up;
# it holds no slot while it waits, so benches cannot deadlock.
# BENCO_NGSPICE_SLOTS and BENCO_NGSPICE_SLOT_DIR narrow a hand run to an
# allotment of its own.
namespace eval wave {
    variable slot_dir /tmp/benco-ngspice-slots
    variable no_deadline 9999999999
    variable claim {
        dir=$1
        count=$2
        deadline=$3
        shift 3
        LC_ALL=C
        export LC_ALL
        mkdir -p "$dir/waiting" || exit 1
        ticket="$dir/waiting/$(printf %010d "$deadline").$(date +%s%N).$count.$$"
        : > "$ticket" || exit 1
        trap 'rm -f "$ticket"' EXIT
        trap 'exit 1' HUP INT TERM
        while :; do
            [ -e "$ticket" ] || : > "$ticket" || exit 1
            head=$ticket
            for file in "$dir"/waiting/*; do
                [ -e "$file" ] || continue
                if kill -0 "${file##*.}" 2>/dev/null; then
                    head=$file
                    break
                fi
                rm -f "$file"
            done
            slot=0
            if [ "$head" != "$ticket" ]; then
                rest=${head%.*}
                slot=${rest##*.}
            fi
            while [ "$slot" -lt "$count" ]; do
                exec 8>>"$dir/slot$slot" || exit 1
                if flock -n 8; then
                    rm -f "$ticket"
                    "$@"
                    exit $?
                fi
                exec 8>&-
                slot=$((slot + 1))
            done
            sleep 0.2
        done
    }
}

# Number of slots and their folder
proc wave::slots {} {
    variable slot_dir
    set dir $slot_dir
    if {[info exists ::env(BENCO_NGSPICE_SLOT_DIR)] && $::env(BENCO_NGSPICE_SLOT_DIR) ne ""} {
        set dir $::env(BENCO_NGSPICE_SLOT_DIR)
    }
    if {[info exists ::env(BENCO_NGSPICE_SLOTS)] && $::env(BENCO_NGSPICE_SLOTS) ne ""} {
        set count $::env(BENCO_NGSPICE_SLOTS)
    } else {
        # Count every online core, because nproc follows OMP_NUM_THREADS, which
        # signoff sets to 1 for a bench, and one slot would then hold up the queue
        set count [exec getconf _NPROCESSORS_ONLN]
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "wave::slots: slot count '$count' is not a positive whole number"
    }
    return [list $dir $count]
}

# Deadline of this process's runs, in seconds since the epoch
proc wave::deadline {} {
    variable no_deadline
    if {![info exists ::env(BENCO_NGSPICE_DEADLINE)] || $::env(BENCO_NGSPICE_DEADLINE) eq ""} {
        return $no_deadline
    }
    set deadline $::env(BENCO_NGSPICE_DEADLINE)
    if {![string is wideinteger -strict $deadline] || $deadline < 0 || $deadline > $no_deadline} {
        error "wave::deadline: deadline '$deadline' is not a time in whole seconds"
    }
    return $deadline
}

# Time limit of a bench in the sign-off configuration, in minutes
proc wave::bench_minutes {config bench} {
    set handle [open $config r]
    set lines [split [::read $handle] \n]
    close $handle
    set table ""
    set name ""
    set found 0
    set minutes ""
    foreach line [concat $lines {{[[end]]}}] {
        set line [string trim $line]
        if {[regexp {^\[\[?([^\]]*)\]\]?$} $line -> next]} {
            if {$table eq "bench" && $name eq $bench} {
                incr found
                set value $minutes
            }
            set table $next
            set name ""
            set minutes ""
        } elseif {$table eq "bench"} {
            regexp {^name\s*=\s*"([^"]*)"$} $line -> name
            regexp {^minutes\s*=\s*(\S+)$} $line -> minutes
        }
    }
    if {$found == 0} {
        error "wave::bench_minutes: $config has no bench $bench"
    }
    if {$found > 1} {
        error "wave::bench_minutes: $config has $found benches named $bench"
    }
    if {![string is double -strict $value] || $value <= 0} {
        error "wave::bench_minutes: bench $bench in $config has no time limit in minutes ('$value')"
    }
    return $value
}

# Give this bench's runs their place in the slot queue
# A bench is due at half of its time limit in the sign-off configuration.
# Its runs queue by the latest time at which the bench can start the work it
# still plans and be done when due, so a long bench with little time to spare
# goes ahead of a short one that has plenty, whatever their limits. planned is
# the bench's own estimate of its minutes, and wave::plan lowers it as the
# bench goes on.
proc wave::set_deadline {config bench {planned 0}} {
    set minutes [bench_minutes $config $bench]
    set ::env(BENCO_NGSPICE_DUE) [expr {[clock seconds] + int(ceil($minutes * 30))}]
    return [plan $planned]
}

# Set the latest start of this bench's next runs from its remaining minutes
proc wave::plan {minutes} {
    if {![info exists ::env(BENCO_NGSPICE_DUE)]} {
        error "wave::plan: the bench has no due time, so wave::set_deadline must come first"
    }
    set due $::env(BENCO_NGSPICE_DUE)
    if {![string is wideinteger -strict $due] || $due < 0} {
        error "wave::plan: due time '$due' is not a time in whole seconds"
    }
    if {![string is double -strict $minutes] || $minutes != $minutes || $minutes < 0} {
        error "wave::plan: '$minutes' is not a number of minutes"
    }
    set latest [expr {$due - int(round($minutes * 60))}]
    if {$latest < 0} {
        error "wave::plan: $minutes minutes reach back past the epoch"
    }
    set ::env(BENCO_NGSPICE_DEADLINE) $latest
    return $latest
}

# Command that runs ngspice on a deck inside a slot
proc wave::slot_command {deck} {
    variable claim
    lassign [slots] dir count
    return [list sh -c $claim sh $dir $count [deadline] ngspice -b $deck]
}

# Run ngspice in batch on a deck and fail on any error it reports
proc wave::run {deck {log ""}} {
    if {$log eq ""} {
        set log [file rootname $deck].log
    }
    set status [catch {exec {*}[slot_command $deck] >& $log} message]
    return [check $deck $log $status $message]
}

# Start ngspice on a deck in the background, one thread each
proc wave::start {deck} {
    set log [file rootname $deck].log
    set pipe [open [list | {*}[slot_command $deck] >& $log] w]
    return [list $pipe $deck $log]
}

# Wait for a run from wave::start and check it as wave::run does
proc wave::finish {job} {
    lassign $job pipe deck log
    set status [catch {close $pipe} message]
    return [check $deck $log $status $message]
}

# Check a finished run's log
proc wave::check {deck log status message} {
    set handle [open $log r]
    set text [::read $handle]
    close $handle

    # Drop range errors from rejected gmin-stepping iterates
    # The kit varactor's log(cosh()) overflows on a wild Newton iterate while
    # ngspice steps gmin; ngspice rejects that iterate and goes on. Such an
    # error counts only when no completed stepping method follows it.
    set text [recovered_range_errors $text]
    set text [requested_pauses $text]
    foreach pattern {
        {(?i)^\s*error}
        {(?i)timestep too small}
        {(?i)simulation interrupted}
        {(?i)no such vector}
        {(?i)could not find a valid modelname}
        {(?i)unknown subckt}
        {(?i)measure.*failed}
        {(?i)doAnalyses: }
    } {
        foreach line [split $text \n] {
            if {[regexp $pattern $line]} {
                error "wave::run: $deck: $line (see $log)"
            }
        }
    }
    if {$status} {
        error "wave::run: ngspice failed on $deck: $message (see $log)"
    }
    return $log
}

# Remove the two lines that a deck's own stop command leaves
# A control block that stops the transient with 'stop when' to look at the
# waveforms before it resumes gets this pair after the line that names the
# stop condition. At the first stop ngspice can print a stale message from
# an iteration that it had already recovered from in place of "pause
# requested", so the message itself is not checked.
proc wave::requested_pauses {text} {
    regsub -all {(\d+\s*: condition met: stop[^\n]*\n)doAnalyses: [^\n]*\n\s*(tran )?simulation interrupted\n} $text {\1} text
    return $text
}

# Remove range errors that a completed gmin stepping recovered from
proc wave::recovered_range_errors {text} {
    set lines [split $text \n]
    set kept {}
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^Error: \S+( \S+)? out of range for \S+$} $line]
            && [regexp {^\s+in line b\.} [lindex $lines [expr {$i + 1}]]]} {
            set recovered 0
            for {set j [expr {$i + 2}]} {$j < $count} {incr j} {
                set next [lindex $lines $j]
                if {[regexp {stepping completed} $next]} {
                    set recovered 1
                    break
                }
                if {[regexp {^Error} $next] && ![regexp {out of range for} $next]} {
                    break
                }
            }
            if {$recovered} {
                incr i
                continue
            }
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Control block of a deck
# Every run takes one thread and writes wrdata with a single time column and
# vector names, which wave::read expects.
proc wave::control {body {osdi ""}} {
    set lines [list .control "set num_threads=1"]
    if {$osdi ne ""} {
        lappend lines "pre_osdi $osdi"
    }
    lappend lines "set wr_singlescale" "set wr_vecnames"
    foreach line [split [string trim $body \n] \n] {
        lappend lines [string trimright $line]
    }
    lappend lines .endc
    return [join $lines \n]
}

# Core seconds of the finished ngspice runs
# Each slot shell waits for its ngspice, so the children's time of this
# process holds all of them.
proc wave::child_seconds {} {
    set handle [open /proc/self/stat r]
    set fields [split [lindex [split [::read $handle] )] 1]]
    close $handle
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 14] + [lindex $fields 15]) / double($ticks)}]
}

# Print one figure in the form the sign-off reads
proc wave::figure {name value {format %.4g}} {
    if {![string is double -strict $value] || $value != $value} {
        error "wave::figure: $name has no number ($value)"
    }
    puts [format "%s = $format" $name $value]
    flush stdout
}
