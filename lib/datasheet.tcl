# Datasheet tables from a sign-off run

package require json

namespace eval datasheet {
    variable generator lib/datasheet.tcl
    variable header {row where value unit netlist}
    variable netlists {schematic configured layout}

    # The controller's flow may leave no values in a run, which the table then shows as not run
    variable optional_benches {flow}

    # Figures of the loop bench's settling run, whose oscillator and dividers are behavioural
    variable settling_figures {loop.settle_us loop.agreement_pct}

    # loop bench figure, input pin, what the pin feeds
    variable domains {
        i_vdd_ma vdd "Bias block, pump, filter, gate bias replica, clk divider, reset gate and the peak detector's comparison"
        i_ldo_a_ma vdd_a "ldo A (vdd_osc) for the oscillator core, tail and peak detector"
        i_ldo_b_ma vdd_b "ldo B (vdd_clk) and ldo C (vdd_div) for the dividers, phase detector and output buffer"
    }
}

proc datasheet::say {text} {
    puts "datasheet: $text"
    flush stdout
}

proc datasheet::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [string map {\r ""} $text]
}

# TOML subset

# Drop a comment that starts outside a string
proc datasheet::strip_comment {line} {
    set quote ""
    for {set k 0} {$k < [string length $line]} {incr k} {
        set char [string index $line $k]
        if {$quote ne ""} {
            if {$char eq "\\" && $quote eq "\""} {
                incr k
            } elseif {$char eq $quote} {
                set quote ""
            }
        } elseif {$char in {\" '}} {
            set quote $char
        } elseif {$char eq "#"} {
            return [string trim [string range $line 0 $k-1]]
        }
    }
    if {$quote ne ""} {
        error "unclosed string"
    }
    return [string trim $line]
}

# Split an array's inside at its top-level commas
proc datasheet::split_items {text} {
    set items {}
    set item ""
    set quote ""
    set depth 0
    foreach char [split $text ""] {
        if {$quote ne ""} {
            if {$char eq $quote} {
                set quote ""
            }
        } elseif {$char in {\" '}} {
            set quote $char
        } elseif {$char in {[ \{}} {
            incr depth
        } elseif {$char in {] \}}} {
            incr depth -1
        } elseif {$char eq "," && $depth == 0} {
            lappend items [string trim $item]
            set item ""
            continue
        }
        append item $char
    }
    if {[string trim $item] ne ""} {
        lappend items [string trim $item]
    }
    if {"" in $items} {
        error "empty item in \[$text\]"
    }
    return $items
}

proc datasheet::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {[regexp {^'([^']*)'$} $text -> body]} {
        return $body
    }
    if {[regexp {^[+-]?[0-9][0-9_]*(\.[0-9_]+)?([eE][+-]?[0-9]+)?$} $text]} {
        return [string map {_ ""} $text]
    }
    if {$text in {true false}} {
        return $text
    }
    if {[string index $text 0] eq "\[" && [string index $text end] eq "\]"} {
        return [lmap item [split_items [string range $text 1 end-1]] {toml_value $item}]
    }
    if {[string index $text 0] eq "\{" && [string index $text end] eq "\}"} {
        return $text
    }
    error "cannot read the value $text"
}

# Tables of a TOML file as a list of {name is_array keys}, the top level first
proc datasheet::read_toml {path} {
    set tables [list [list "" 0 {}]]
    set lines [split [read_text $path] \n]
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set number [expr {$k + 1}]
        set code [catch {
            set line [strip_comment [lindex $lines $k]]
            if {$line eq ""} continue
            if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name]} {
                lappend tables [list $name 1 {}]
                continue
            }
            if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> name]} {
                lappend tables [list $name 0 {}]
                continue
            }
            if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key value]} {
                error "not a key, value or table header"
            }

            # Join the lines of an array that runs on
            while {[string index $value 0] eq "\[" &&
                   [regexp -all {\[} $value] > [regexp -all {\]} $value]} {
                incr k
                if {$k >= [llength $lines]} {
                    error "array of $key is not closed"
                }
                append value " " [strip_comment [lindex $lines $k]]
            }

            set keys [lindex $tables end 2]
            if {[dict exists $keys $key]} {
                error "$key is given twice"
            }
            dict set keys $key [toml_value $value]
            lset tables end 2 $keys
        } problem]

        # A header or blank line ends its step with continue
        if {$code == 1} {
            error "$path line $number: $problem"
        }
    }
    return $tables
}

# Configuration

proc datasheet::dict_value {keys name default} {
    if {[dict exists $keys $name]} {
        return [dict get $keys $name]
    }
    return $default
}

# Corners, spec rows and bench names of a configuration and the files that it includes
proc datasheet::read_config {root path {seen {}}} {
    if {$path in $seen} {
        error "$path includes itself"
    }
    lappend seen $path
    set config [dict create corners {} specs {} benches {} files [list $path]]
    set tables [read_toml [file join $root $path]]

    # Read included files first
    foreach include [dict_value [lindex $tables 0 2] include {}] {
        set inner [read_config $root $include $seen]
        dict for {name corner} [dict get $inner corners] {
            if {[dict exists $config corners $name]} {
                error "corner $name is given twice"
            }
            dict set config corners $name $corner
        }
        foreach key {specs benches files} {
            dict set config $key [concat [dict get $config $key] [dict get $inner $key]]
        }
    }

    foreach table [lrange $tables 1 end] {
        lassign $table kind is_array keys
        switch -- $kind {
            corner {
                set name [dict_value $keys name ""]
                if {$name eq "" || ![dict exists $keys vdd]} {
                    error "$path: a corner needs a name and a vdd"
                }
                if {[dict exists $config corners $name]} {
                    error "corner $name is given twice"
                }
                dict set config corners $name $keys
            }
            spec {
                foreach key {name figure} {
                    if {![dict exists $keys $key]} {
                        error "$path: a spec row has no $key"
                    }
                }
                if {![regexp {^[A-Za-z0-9_]+\.[A-Za-z0-9_]+$} [dict get $keys figure]]} {
                    error "$path: spec row [dict get $keys name] has the figure [dict get $keys figure]"
                }
                foreach spec [dict get $config specs] {
                    if {[dict get $spec name] eq [dict get $keys name]} {
                        error "spec row [dict get $keys name] is given twice"
                    }
                }
                dict lappend config specs $keys
            }
            bench {
                dict lappend config benches [dict get $keys name]
            }
        }
    }
    return $config
}

# Values of a sign-off run

# Fields of one CSV line, with quoted fields and doubled quotes
proc datasheet::split_csv {line} {
    set fields {}
    set field ""
    set state start
    foreach char [split $line ""] {
        switch -- $state {
            start {
                if {$char eq "\""} {
                    set state quoted
                } elseif {$char eq ","} {
                    lappend fields $field
                    set field ""
                } else {
                    append field $char
                    set state plain
                }
            }
            plain {
                if {$char eq ","} {
                    lappend fields $field
                    set field ""
                    set state start
                } elseif {$char eq "\""} {
                    error "a quote inside an unquoted field"
                } else {
                    append field $char
                }
            }
            quoted {
                if {$char eq "\""} {
                    set state closing
                } else {
                    append field $char
                }
            }
            closing {
                if {$char eq "\""} {
                    append field $char
                    set state quoted
                } elseif {$char eq ","} {
                    lappend fields $field
                    set field ""
                    set state start
                } else {
                    error "text after a closing quote"
                }
            }
        }
    }
    if {$state eq "quoted"} {
        error "an unclosed quote"
    }
    lappend fields $field
    return $fields
}

proc datasheet::read_values {path} {
    variable header
    variable netlists
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne [join $header ,]} {
        error "$path does not start with the header [join $header ,]"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {
            set fields [split_csv $line]
            if {[llength $fields] != 5} {
                error "[llength $fields] fields where 5 belong"
            }
            lassign $fields row where value unit netlist
            if {![regexp {^[a-z][a-z0-9_]*$} $row]} {
                error "'$row' is not a row name"
            }
            if {![is_number $value]} {
                error "value '$value' is not a number"
            }
            if {![regexp {^([A-Za-z0-9_]+)(?: sample ([1-9][0-9]*))?$} $where -> corner sample]} {
                error "place '$where' is neither a corner nor a corner's sample"
            }
            if {$netlist ni $netlists} {
                error "netlist '$netlist' is none of [join $netlists {, }]"
            }
        } problem]} {
            error "$path line $number: $problem"
        }
        lappend values [dict create row $row corner $corner sample $sample value $value unit $unit netlist $netlist]
    }
    if {[llength $values] == 0} {
        error "$path holds no values"
    }
    return $values
}

proc datasheet::is_number {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

# Cells that a run simulated from their layout, from its netlist folder
proc datasheet::extracted_cells {run} {
    set folder [file join $run netlists]
    if {![file isdirectory $folder]} {
        error "no netlist folder $folder, so the source of its figures is unknown"
    }
    set cells {}
    foreach path [lsort [glob -nocomplain -directory $folder *.spice]] {
        set name [file tail $path]
        if {![string match *.schematic.spice $name]} {
            lappend cells [file rootname $name]
        }
    }
    return $cells
}

# Formatting

# A printed figure as written, with a float's trailing .0 dropped
proc datasheet::figure {text} {
    if {[regexp {^([+-]?[0-9]+)\.0*$} $text -> whole]} {
        set text [scan $whole %d]
    }
    return $text
}

proc datasheet::limit_text {spec} {
    set low [figure [dict_value $spec min ""]]
    set high [figure [dict_value $spec max ""]]
    if {$low ne "" && $high ne ""} {
        set text "$low to $high"
    } elseif {$low ne ""} {
        set text "at least $low"
    } elseif {$high ne ""} {
        set text "at most $high"
    } else {
        set text "none"
    }
    if {[dict_value $spec stretch false]} {
        append text " (stretch)"
    }
    return $text
}

proc datasheet::parameter_text {spec} {
    set about [dict_value $spec about ""]
    if {$about ne ""} {
        return [string map {| \\|} $about]
    }
    set words [string map {_ " "} [dict get $spec name]]
    return "[string toupper [string index $words 0]][string range $words 1 end]"
}

proc datasheet::source_text {figure netlists extracted} {
    variable settling_figures
    set bench [lindex [split $figure .] 0]
    if {$figure in $settling_figures} {
        return "schematic with the oscillator and dividers modelled"
    }
    switch -- $bench {
        model {return model}
        logic {return RTL}
        flow {return "routed layout"}
    }
    if {[llength $netlists] != 1} {
        error "values from more than one netlist ([join $netlists {, }])"
    }
    switch -- [lindex $netlists 0] {
        layout {return "extracted layout"}
        configured {return "configured netlist"}
    }
    if {[llength $extracted] == 0} {
        return schematic
    }
    return "schematic, [join $extracted {, }] extracted"
}

# The values of one row at one corner, as a table cell
proc datasheet::corner_cell {spec corner found} {
    set name [dict get $spec name]
    set samples [dict_value $spec samples 0]
    if {[llength $found] == 0} {
        error "row $name has no value at $corner"
    }
    set numbers {}
    set sampled {}
    foreach record $found {
        lappend numbers [dict get $record value]
        if {[dict get $record sample] ne ""} {
            lappend sampled [dict get $record sample]
        }
    }
    set numbers [lsort -real $numbers]

    # Check mismatch samples by count
    if {$samples > 0} {
        if {[llength $sampled] != [llength $found] || [llength [lsort -unique $sampled]] != $samples
                || [llength $found] != $samples} {
            error "row $name has [llength $sampled] of its $samples samples at $corner"
        }
        return "[figure [lindex $numbers 0]] to [figure [lindex $numbers end]] ($samples samples)"
    }
    if {[llength $sampled] > 0} {
        error "row $name has samples at $corner but no samples setting"
    }
    return [join [lmap number $numbers {figure $number}] ", "]
}

# Corners of a row, where mismatch samples default to the typical corners
proc datasheet::held_corners {config spec} {
    if {[dict exists $spec corners]} {
        return [dict get $spec corners]
    }
    set corners [dict keys [dict get $config corners]]
    if {[dict_value $spec samples 0] > 0} {
        set corners [lmap corner $corners {
            if {[dict_value [dict get $config corners $corner] process ""] ne "tt"} continue
            set corner
        }]
    }
    return $corners
}

# Table rows of one configuration's spec rows
proc datasheet::result_rows {config values extracted} {
    variable optional_benches
    set corners [dict keys [dict get $config corners]]
    set by_row {}
    foreach record $values {
        dict lappend by_row [dict get $record row] $record
    }
    set known [lmap spec [dict get $config specs] {dict get $spec name}]
    foreach name [dict keys $by_row] {
        if {$name ni $known} {
            error "values.csv has row $name, which no limits file of [lindex [dict get $config files] 0] names"
        }
    }

    set rows {}
    foreach spec [dict get $config specs] {
        set name [dict get $spec name]
        set unit [dict_value $spec unit ""]
        set bench [lindex [split [dict get $spec figure] .] 0]
        set held [held_corners $config $spec]
        set found [expr {[dict exists $by_row $name] ? [dict get $by_row $name] : {}}]
        set row [dict create name $name parameter [parameter_text $spec] limit [limit_text $spec] \
                unit $unit bench $bench cells {}]

        # Say plainly that a row whose bench is not configured, or left no values, has not run
        set configured [expr {$bench in [dict get $config benches]}]
        if {[llength $found] == 0 && (!$configured || $bench in $optional_benches)} {
            foreach corner $corners {
                dict set row cells $corner [expr {$corner in $held ? "not run" : ""}]
            }
            dict set row source ""
            dict set row run [expr {$configured ? "$bench (no values)" : "$bench (not configured)"}]
            lappend rows $row
            continue
        }
        if {[llength $found] == 0} {
            error "values.csv has no row $name, whose bench $bench is configured"
        }

        set by_corner {}
        set used {}
        foreach record $found {
            if {[dict get $record unit] ne $unit} {
                error "row $name is in '[dict get $record unit]' in values.csv and in '$unit' in its limits"
            }
            if {[dict get $record corner] ni $held} {
                error "row $name has a value at [dict get $record corner], where it is not held"
            }
            dict lappend by_corner [dict get $record corner] $record
            lappend used [dict get $record netlist]
        }
        foreach corner $corners {
            if {$corner in $held} {
                set here [expr {[dict exists $by_corner $corner] ? [dict get $by_corner $corner] : {}}]
                dict set row cells $corner [corner_cell $spec $corner $here]
            } else {
                dict set row cells $corner ""
            }
        }
        if {[catch {source_text [dict get $spec figure] [lsort -unique $used] $extracted} source]} {
            error "row $name: $source"
        }
        dict set row source $source
        dict set row run $bench
        lappend rows $row
    }
    return $rows
}

proc datasheet::stamp {label commit} {
    variable generator
    return "Written by $generator from $label at commit $commit."
}

proc datasheet::results_table {rows corners} {
    set lines [list "| Row | Parameter | Limit | Unit | [join $corners { | }] | Bench | Source |"]
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 6}]]"
    foreach row $rows {
        set cells [lmap corner $corners {dict get $row cells $corner}]
        lappend lines "| [dict get $row name] | [dict get $row parameter] | [dict get $row limit] |\
                [dict get $row unit] | [join $cells { | }] | [dict get $row run] | [dict get $row source] |"
    }
    return [join $lines \n]
}

# Power by domain

# Figures printed once each in a bench log
proc datasheet::log_figures {path names} {
    set text [read_text $path]
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $found] == 0} {
            error "$path prints no $name"
        }
        if {[llength $found] > 2} {
            error "$path prints $name more than once"
        }
        set value [lindex $found 1]
        if {![is_number $value]} {
            error "$path prints $name = $value, which is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

proc datasheet::power_table {run config values} {
    variable domains
    set corners [dict keys [dict get $config corners]]
    set currents {}
    foreach {name pin feeds} $domains {
        lappend currents $name
    }
    set lines [list "| Input pin | Feeds | [join $corners { | }] |" "|[string repeat ---| [expr {[llength $corners] + 2}]]"]

    # Read each corner's lock run
    set measured {}
    foreach corner $corners {
        set vdd [dict get $config corners $corner vdd]
        set path [file join $run spec loop $corner command.log]
        set figures [log_figures $path [concat $currents power_mw]]
        set sum 0.0
        foreach name $currents {
            set sum [expr {$sum + [dict get $figures $name] * $vdd}]
        }
        set total [dict get $figures power_mw]
        if {abs($sum - $total) > 0.002 * abs($total) + 0.01} {
            error "$path: the domains add up to [format %.4g $sum] mW at $vdd V, but power_mw is $total"
        }
        dict set measured $corner [dict merge $figures [dict create vdd $vdd]]
    }

    foreach {name pin feeds} $domains {
        set cells [lmap corner $corners {
            set current [dict get $measured $corner $name]
            format "%s mA, %.4g mW" [figure $current] [expr {$current * [dict get $measured $corner vdd]}]
        }]
        lappend lines "| $pin | $feeds | [join $cells { | }] |"
    }
    set cells [lmap corner $corners {format "%s mW" [figure [dict get $measured $corner power_mw]]}]
    lappend lines "| Total | loop bench, ten cycles in lock | [join $cells { | }] |"

    # Add the controller's logic where the flow has run
    set logic {}
    foreach spec [dict get $config specs] {
        if {[dict get $spec figure] eq "flow.power_mw"} {
            set logic [dict get $spec name]
        }
    }
    set logic_cells {}
    set sum_cells {}
    foreach corner $corners {
        set found {}
        foreach record $values {
            if {[dict get $record row] eq $logic && [dict get $record corner] eq $corner} {
                lappend found [dict get $record value]
            }
        }
        if {[llength $found] > 1} {
            error "row $logic has [llength $found] values at $corner"
        }
        if {[llength $found] == 1} {
            lappend logic_cells "[figure [lindex $found 0]] mW"
            lappend sum_cells [format "%.4g mW" [expr {[lindex $found 0] + [dict get $measured $corner power_mw]}]]
        } elseif {$corner eq [lindex $corners 0]} {
            lappend logic_cells "not run"
            lappend sum_cells "not run"
        } else {
            lappend logic_cells ""
            lappend sum_cells ""
        }
    }
    lappend lines "| vdd | controller logic, flow estimate | [join $logic_cells { | }] |"
    lappend lines "| Total with the logic | | [join $sum_cells { | }] |"
    return [join $lines \n]
}

# Area

proc datasheet::thousands {number} {
    set text [format %.0f $number]
    while {[regsub {^(-?[0-9]+)([0-9]{3})} $text {\1,\2} text]} {}
    return $text
}

# Controller area from a spec row that reads it, or else from the flow bench's own log
proc datasheet::controller_area {run config values} {
    foreach spec [dict get $config specs] {
        if {![string match flow.*area* [dict get $spec figure]]} continue
        foreach record $values {
            if {[dict get $record row] eq [dict get $spec name]} {
                return [thousands [dict get $record value]]
            }
        }
    }
    set path [file join $run spec flow tt command.log]
    if {![file exists $path]} {
        return "not run"
    }
    set areas {}
    foreach {line name value} [regexp -all -inline -line {^([a-z_]*area[a-z_]*_um2) = (\S+)\s*$} [read_text $path]] {
        if {![is_number $value] || [dict exists $areas $name]} {
            error "$path prints $name = $value, which is not a number or not the first"
        }
        dict set areas $name $value
    }

    # Take the die where the flow also prints the cells' own area
    if {[dict exists $areas die_area_um2]} {
        return [thousands [dict get $areas die_area_um2]]
    }
    if {[dict size $areas] == 0} {
        return "not printed by the flow bench"
    }
    if {[dict size $areas] > 1} {
        error "$path prints [join [dict keys $areas] { and }], and none is the die's"
    }
    return [thousands [lindex $areas 1]]
}

proc datasheet::area_table {run core_run config values} {
    set path [file join $core_run report.json]
    if {[catch {json::json2dict [read_text $path]} report]} {
        error "cannot read $path: $report"
    }
    if {![dict exists $report figures]} {
        error "$path has no figures"
    }
    set figures [dict get $report figures]
    set lines [list "| Block | Area (um2) | Wiring (fF) | Source |" "|---|---|---|---|"]

    # Drawn cells from the core's sign-off run
    set drawn 0
    foreach key [lsort [dict keys $figures *.area_um2]] {
        set cell [string range $key 0 end-9]
        set area [dict get $figures $key]
        if {![string is double -strict $area]} {
            error "$path gives $key as $area"
        }
        if {![dict exists $figures $cell.wiring_fF]} {
            error "$path has no $cell.wiring_fF beside its area"
        }
        set wiring [dict get $figures $cell.wiring_fF]
        lappend lines "| $cell | [thousands $area] | [thousands $wiring] | drawn, extracted layout |"
        incr drawn
    }
    if {$drawn == 0} {
        error "$path gives no drawn cell's area"
    }

    lappend lines "| ctrl | [controller_area $run $config $values] | | routed layout |"
    return [join $lines \n]
}

# Page

proc datasheet::markers {name} {
    variable generator
    return [list "<!-- $name table, written by $generator -->" "<!-- end of $name table -->"]
}

# Replace the text between each block's markers, and fail on a missing or repeated marker
proc datasheet::rewrite_text {text tables} {
    set lines [split $text \n]
    dict for {name table} $tables {
        lassign [markers $name] begin end
        set first [lsearch -exact -all $lines $begin]
        set last [lsearch -exact -all $lines $end]
        if {[llength $first] != 1 || [llength $last] != 1} {
            error "the page needs each of '$begin' and '$end' exactly once"
        }
        if {$last < $first} {
            error "the page's end marker of the $name table comes before its start"
        }
        set lines [lreplace $lines $first $last $begin {*}[split $table \n] $end]
    }
    return [join $lines \n]
}

proc datasheet::generate {options} {
    set root [dict get $options root]
    set run [dict get $options run]
    set core_run [dict get $options core]
    set label [dict get $options label]
    set commit [dict get $options commit]

    # Read both configurations and their runs
    say "reading [dict get $options config] and [dict get $options core_config]"
    set config [read_config $root [dict get $options config]]
    set core_config [read_config $root [dict get $options core_config]]
    set values [read_values [file join $run spec values.csv]]
    set core_values [read_values [file join $core_run spec values.csv]]
    say "[llength $values] values in $run and [llength $core_values] in $core_run"

    # Build the results table
    set rows [concat \
        [result_rows $config $values [extracted_cells $run]] \
        [result_rows $core_config $core_values [extracted_cells $core_run]]]
    set corners [dict keys [dict get $config corners]]
    if {[dict keys [dict get $core_config corners]] ne $corners} {
        error "the two configurations have different corners"
    }
    set not_run 0
    foreach row $rows {
        if {[regexp { \((not configured|no values)\)$} [dict get $row run]]} {
            incr not_run
        }
    }
    say "[llength $rows] rows, $not_run of them not run"

    set stamp [stamp $label $commit]
    set tables [dict create \
        results "$stamp\n\n[results_table $rows $corners]" \
        power "$stamp\n\n[power_table $run $config $values]" \
        area "$stamp\n\n[area_table $run $core_run $config $values]"]
    say "power from the loop bench at [join $corners {, }], area from $core_run"
    return $tables
}

proc datasheet::rewrite {page tables} {
    set text [rewrite_text [read_text $page] $tables]
    set partial $page.partial
    set handle [open $partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $page
    say "wrote [join [dict keys $tables] {, }] tables into $page"
}

# Command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh lib/datasheet.tcl RUN -commit COMMIT ?-core FOLDER? ?-page FILE? ?-label TEXT?\
            ?-config FILE? ?-core-config FILE? ?-root FOLDER?"
    if {[llength $argv] % 2 != 1} {
        puts stderr $usage
        exit 2
    }
    set run [lindex $argv 0]
    set options [dict create run $run core [file join [file dirname $run] osc_core] page doc/datasheet.md \
            label "" commit "" config signoff/benco.toml core_config signoff/osc_core.toml root [pwd]]
    foreach {flag value} [lrange $argv 1 end] {
        set key [string map {- _} [string range $flag 1 end]]
        if {[string index $flag 0] ne "-" || ![dict exists $options $key] || $key eq "run"} {
            puts stderr $usage
            exit 2
        }
        dict set options $key $value
    }
    if {[dict get $options commit] eq ""} {
        puts stderr "datasheet: -commit must name the commit that the run was made at"
        exit 2
    }
    if {[dict get $options label] eq ""} {
        dict set options label "the sign-off run in [dict get $options run] and [dict get $options core]"
    }
    if {[catch {
        datasheet::rewrite [dict get $options page] [datasheet::generate $options]
    } problem]} {
        puts stderr "datasheet failed: $problem"
        exit 1
    }
}
