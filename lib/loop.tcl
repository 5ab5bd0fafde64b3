# Loop measurement

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval loop {}

# Pair each reference edge with the nearest feedback edge
# Returns a flat list of reference time and error (feedback minus reference).
proc loop::edge_errors {ref_edges fb_edges {window 4e-9}} {
    if {[llength $ref_edges] == 0 || [llength $fb_edges] == 0} {
        error "loop::edge_errors: no edges to pair"
    }
    set pairs {}
    foreach t_ref $ref_edges {
        set best ""
        foreach t_fb $fb_edges {
            set error [expr {$t_fb - $t_ref}]
            if {abs($error) <= $window && ($best eq "" || abs($error) < abs($best))} {
                set best $error
            }
        }
        if {$best ne ""} {
            lappend pairs $t_ref $best
        }
    }
    if {[llength $pairs] == 0} {
        error "loop::edge_errors: no feedback edge lies within [expr {$window * 1e9}] ns of a reference edge"
    }
    return $pairs
}

# Time after which the error stays within tolerance of its final value
# The final value is the mean over the last hold seconds, and the error
# must have stayed there for at least hold seconds before the run ends.
proc loop::settle_time {pairs tolerance hold {start 0}} {
    if {[llength $pairs] < 4} {
        error "loop::settle_time: too few cycles"
    }
    set t_end [lindex $pairs end-1]
    set sum 0.0
    set count 0
    foreach {time error} $pairs {
        if {$time >= $t_end - $hold} {
            set sum [expr {$sum + $error}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    set settled [lindex $pairs 0]
    foreach {time error} $pairs {
        if {abs($error - $final) > $tolerance} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $time
        }
    }
    if {$settled eq "" || $t_end - $settled < $hold} {
        error "loop::settle_time: the error has not stayed within [expr {$tolerance * 1e12}] ps of its final value for [expr {$hold * 1e6}] us"
    }
    return [list [expr {$settled - $start}] $final]
}

# Count full swings between low and high thresholds from t0 to t1
# A swing counts where it reaches the high threshold, so the state before t0
# is carried in and a swing that straddles t0 is counted once.
proc loop::count_cycles {t v low high t0 t1} {
    if {$low >= $high} {
        error "loop::count_cycles: low threshold $low is not below high threshold $high"
    }
    set state unknown
    set count 0
    foreach time $t value $v {
        if {$time >= $t1} {
            break
        }
        if {$value <= $low} {
            set state low
        } elseif {$value >= $high} {
            if {$state eq "low" && $time >= $t0} {
                incr count
            }
            set state high
        }
    }
    return $count
}

# Times at which an output completes a swing through both thresholds
proc loop::swing_times {t v low high} {
    set state unknown
    set times {}
    foreach time $t value $v {
        if {$value <= $low} {
            set state low
        } elseif {$value >= $high} {
            if {$state eq "low"} {
                lappend times $time
            }
            set state high
        }
    }
    return $times
}

# Offset from each feedback edge that lies farthest from every output swing
# Output swings keep a fixed phase to the feedback edges, so a window that
# starts exactly at a feedback edge can catch a swing on either side of its
# boundary. The offset puts the boundaries in the middle of the widest gap.
proc loop::window_offset {t outputs fb_edges n low high} {
    set span [expr {[lindex $fb_edges end] - [lindex $fb_edges 0]}]
    set period [expr {$span / (([llength $fb_edges] - 1) * double($n))}]
    set phases {}
    foreach v $outputs {
        foreach time [swing_times $t $v $low $high] {
            if {$time < [lindex $fb_edges 0] || $time >= [lindex $fb_edges end]} {
                continue
            }
            set phase [expr {fmod($time - [lindex $fb_edges 0], $period)}]
            lappend phases [expr {$phase < 0 ? $phase + $period : $phase}]
        }
    }
    if {[llength $phases] == 0} {
        return 0.0
    }
    set phases [lsort -real $phases]
    set best_gap [expr {[lindex $phases 0] + $period - [lindex $phases end]}]
    set best_middle [expr {fmod([lindex $phases end] + $best_gap / 2.0, $period)}]
    foreach earlier [lrange $phases 0 end-1] later [lrange $phases 1 end] {
        if {$later - $earlier > $best_gap} {
            set best_gap [expr {$later - $earlier}]
            set best_middle [expr {($earlier + $later) / 2.0}]
        }
    }
    return $best_middle
}

# Count the intervals between feedback edges whose output cycles differ from n
# Each output must swing through both thresholds n times an interval. Every
# interval starts the same offset after its feedback edge, away from the swings.
proc loop::count_errors {t outputs fb_edges n low high} {
    if {[llength $fb_edges] < 2} {
        error "loop::count_errors: fewer than two feedback edges"
    }
    set offset [window_offset $t $outputs $fb_edges $n $low $high]
    if {[lindex $fb_edges end] + $offset > [lindex $t end]} {
        set offset 0.0
    }
    set errors 0
    set counts {}
    foreach fb0 [lrange $fb_edges 0 end-1] fb1 [lrange $fb_edges 1 end] {
        set t0 [expr {$fb0 + $offset}]
        set t1 [expr {$fb1 + $offset}]
        set bad 0
        foreach v $outputs {
            set cycles [count_cycles $t $v $low $high $t0 $t1]
            lappend counts $cycles
            if {$cycles != $n} {
                set bad 1
            }
        }
        incr errors $bad
    }
    return [list $errors $counts]
}

# Predict the control voltage change from the measured pump pulses
# Each error e is a charge icp*e into the filter node: it steps the node by
# q/c2, which relaxes towards q/(c1+c2) with the time constant r*c1*c2/(c1+c2).
# icp is one current, or the UP current for a late feedback edge and the DN
# current for an early one.
proc loop::predict_vctrl {pairs icp r c1 c2 sample_times} {
    if {[llength $icp] == 1} {
        set icp [list $icp $icp]
    }
    if {[llength $icp] != 2} {
        error "loop::predict_vctrl: icp must be one current or an UP and a DN current, not '$icp'"
    }
    lassign $icp i_up i_dn
    set total [expr {$c1 + $c2}]
    set tau [expr {$r * $c1 * $c2 / $total}]
    set predicted {}
    foreach sample $sample_times {
        set v 0.0
        foreach {time error} $pairs {
            if {$time >= $sample} {
                continue
            }
            set charge [expr {($error > 0 ? $i_up : $i_dn) * $error}]
            set v [expr {$v + $charge / $total + $charge * (1.0 / $c2 - 1.0 / $total) * exp(-($sample - $time) / $tau)}]
        }
        lappend predicted $v
    }
    return $predicted
}

# Change of v since the first sample time, less the same change of a baseline
# The baseline is the same circuit in lock, so drift common to both cancels.
# With a width, each sample is the mean over that span centred on its time,
# which removes a ripple whose period divides the width.
proc loop::relative_changes {t v t_base v_base sample_times {width 0}} {
    if {[llength $sample_times] < 2} {
        error "loop::relative_changes: fewer than two sample times"
    }
    set first [lindex $sample_times 0]
    set v0 [expr {[sample $t $v $first $width] - [sample $t_base $v_base $first $width]}]
    set changes {}
    foreach time [lrange $sample_times 1 end] {
        lappend changes [expr {[sample $t $v $time $width] - [sample $t_base $v_base $time $width] - $v0}]
    }
    return $changes
}

# Value of v at a time, or its mean over a span centred there
proc loop::sample {t v time {width 0}} {
    if {$width <= 0} {
        return [wave::at $t $v $time]
    }
    return [wave::mean $t $v [expr {$time - $width / 2.0}] [expr {$time + $width / 2.0}]]
}

# Least-squares ratio of measured to predicted changes
proc loop::correction_ratio {measured predicted} {
    if {[llength $measured] != [llength $predicted] || [llength $measured] == 0} {
        error "loop::correction_ratio: [llength $measured] measured and [llength $predicted] predicted values"
    }
    set cross 0.0
    set square 0.0
    foreach m $measured p $predicted {
        set cross [expr {$cross + $m * $p}]
        set square [expr {$square + $p * $p}]
    }
    if {$square < 1e-12} {
        error "loop::correction_ratio: the predicted change is too small to compare"
    }
    return [expr {$cross / $square}]
}

# Read the node voltages that ngspice's wrnodev wrote
# Returns a dict with the recorded time and a dict of node voltages.
proc loop::read_snapshot {path} {
    if {![file exists $path]} {
        error "loop::read_snapshot: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set time ""
    set nodes [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\*\s*Recorded at simulation time:\s*(\S+)$} $line -> value]} {
            set time $value
            continue
        }
        if {[string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)$} $line -> node value]
            || ![string is double -strict $value]} {
            error "loop::read_snapshot: $path has an unreadable line '$line'"
        }
        dict set nodes $node $value
    }
    if {![string is double -strict $time]} {
        error "loop::read_snapshot: $path gives no recording time"
    }
    if {[dict size $nodes] == 0} {
        error "loop::read_snapshot: $path holds no node voltages"
    }
    return [dict create time $time nodes $nodes]
}

# .ic lines for a snapshot, less the skipped nodes, with some values replaced
# Each skip entry is a glob pattern on the node name.
proc loop::ic_lines {nodes skip {overrides {}}} {
    set lines {}
    dict for {node value} $nodes {
        if {[dict exists $overrides $node]} {
            continue
        }
        set skipped 0
        foreach pattern $skip {
            if {[string match $pattern $node]} {
                set skipped 1
                break
            }
        }
        if {!$skipped} {
            lappend lines ".ic v($node)=$value"
        }
    }
    dict for {node value} $overrides {
        lappend lines ".ic v($node)=$value"
    }
    return [join $lines \n]
}

# Current that a source into an inductor's inner node must carry
# With its outer end held by .ic the operating point makes the inductor a
# short, so the series resistor to the tap sets the current. The source
# into the node between inductor and resistor makes up the difference.
proc loop::inductor_start_current {v_end v_tap r i_wanted} {
    if {$r <= 0} {
        error "loop::inductor_start_current: the series resistance must be positive"
    }
    return [expr {($v_end - $v_tap) / $r - $i_wanted}]
}

# Reference edges of the pre-run, and the time of the extra edge
# Edges come a period apart from first. The first edge at or after shift is
# followed by an extra edge half a period later, and the edges go on a period
# apart from there. A detector whose flop stays set for most of a period
# before the shift has its feedback edge near the middle of the period after
# it, so one of the two stretches holds a quiet spell.
proc loop::prerun_edges {first period shift stop} {
    if {$period <= 0 || $stop <= $shift || $shift < $first} {
        error "loop::prerun_edges: no edges from $first to $stop with the shift at $shift"
    }
    set edges {}
    set edge $first
    while {$edge < $shift} {
        lappend edges $edge
        set edge [expr {$edge + $period}]
    }
    lappend edges $edge
    set extra [expr {$edge + $period / 2.0}]
    for {set edge $extra} {$edge < $stop} {set edge [expr {$edge + $period}]} {
        lappend edges $edge
    }
    return [list $edges $extra]
}

# Pick the snapshot to start the ten-cycle runs from
# A snapshot is quiet when the reference is low and both detector flops are
# reset (busy is 0), and no reference or feedback edge came within guard
# before it. Of the quiet ones, the one nearest ahead of the next feedback
# edge, but at least lead before it, is taken. Returns its index, its time
# and that feedback edge.
proc loop::pick_snapshot {times busy ref_edges fb_edges guard lead} {
    if {[llength $times] != [llength $busy] || [llength $times] == 0} {
        error "loop::pick_snapshot: [llength $times] snapshot times and [llength $busy] busy flags"
    }
    set best ""
    set index 0
    foreach time $times flag $busy {
        set valid [expr {!$flag}]
        foreach edge [concat $ref_edges $fb_edges] {
            if {$edge <= $time && $edge > $time - $guard} {
                set valid 0
            }
        }
        set next ""
        foreach edge $fb_edges {
            if {$edge > $time} {
                set next $edge
                break
            }
        }
        if {$valid && $next ne "" && $next - $time >= $lead} {
            if {$best eq "" || $next - $time < [lindex $best 2] - [lindex $best 1]} {
                set best [list $index $time $next]
            }
        }
        incr index
    }
    if {$best eq ""} {
        error "loop::pick_snapshot: no quiet snapshot at least [expr {$lead * 1e9}] ns ahead of a feedback edge"
    }
    return $best
}

# Write the settling run's cycle-by-cycle error, one time and error a line
proc loop::write_pairs {path pairs} {
    set handle [open $path w]
    puts $handle "time error"
    foreach {time error} $pairs {
        puts $handle "$time $error"
    }
    close $handle
    return $path
}
