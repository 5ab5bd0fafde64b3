# Datasheet table tests
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root lib datasheet.tcl]
set scratch [makeDirectory datasheet_scratch]

proc case_text {name} {
    datasheet::read_text [file join $::cases $name]
}

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Lay out a sign-off run of both configurations from the cases, with some parts replaced
proc make_run {name args} {
    set parts [dict create \
        benco_values [case_text datasheet_benco_values.csv] \
        core_values [case_text datasheet_core_values.csv] \
        report [case_text datasheet_core_report.json] \
        netlists 1]
    foreach corner {tt ss ff} {
        dict set parts loop_$corner [case_text datasheet_loop_$corner.txt]
    }
    set parts [dict merge $parts $args]

    set folder [file join $::scratch $name]
    file delete -force $folder
    write [file join $folder benco spec values.csv] [dict get $parts benco_values]
    write [file join $folder osc_core spec values.csv] [dict get $parts core_values]
    if {[dict get $parts report] ne ""} {
        write [file join $folder osc_core report.json] [dict get $parts report]
    }
    if {[dict get $parts netlists]} {
        write [file join $folder benco netlists osc_core.spice] "* osc_core, extracted\n"
        write [file join $folder benco netlists pfd.schematic.spice] "* pfd\n"
        write [file join $folder osc_core netlists osc_core.spice] "* osc_core, extracted\n"
    }
    foreach corner {tt ss ff} {
        if {[dict get $parts loop_$corner] ne ""} {
            write [file join $folder benco spec loop $corner command.log] [dict get $parts loop_$corner]
        }
    }
    return $folder
}

proc options {folder} {
    dict create root $::root run [file join $folder benco] core [file join $folder osc_core] \
        config tests/cases/datasheet_benco.toml core_config tests/cases/datasheet_core.toml \
        label "the test run" commit abc1234
}

proc table {folder name} {
    dict get [datasheet::generate [options $folder]] $name
}

# The line of a table that starts with the given first cell
proc table_line {text first} {
    foreach line [split $text \n] {
        if {[string match "| $first |*" $line]} {
            return $line
        }
    }
    error "no line for $first"
}

proc drop {text pattern} {
    join [lsearch -all -inline -not -glob [split $text \n] $pattern] \n
}

proc replace {text old new} {
    string map [list $old $new] $text
}

# The values file with its data lines in the opposite order
proc reversed {text} {
    set lines [split [string trimright $text \n] \n]
    return "[join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]\n"
}

set known_results [join {
    "Written by lib/datasheet.tcl from the test run at commit abc1234."
    ""
    "| Row | Parameter | Limit | Unit | tt | ss | ff | Bench | Source |"
    "|---|---|---|---|---|---|---|---|---|"
    "| cover_low | Lower end of the coverage # not a comment | at most 3.92 | GHz | 3.649 | 3.482 | 3.834 | osc | schematic, osc_core extracted |"
    "| phase_error_mismatch | Phase error mismatch | -80 to 80 | ps | -57.17 to -8.928 (3 samples) |  |  | pump | schematic, osc_core extracted |"
    "| phase_margin | Phase margin | at least 50 | deg | 67.78 | 69.07 | 68.2 | model | model |"
    "| lock_correction | Lock correction | 0.5 to 2 |  | 0.8697, 0.9104 | 0.8273, 0.8479 | 0.8806, 0.9286 | loop | schematic, osc_core extracted |"
    "| lock_settle | Lock settle | at most 10 | us | 1.72 | 2.328 | 1.536 | loop | schematic with the oscillator and dividers modelled |"
    "| power | Power | at most 45 | mW | 37.95 |  |  | loop | schematic, osc_core extracted |"
    "| logic_bench | Logic bench | at most 0 |  | 0 |  |  | logic | RTL |"
    "| flow_drc | Flow drc | at most 0 |  | not run |  |  | flow (not configured) |  |"
    "| logic_power | Logic power | none (stretch) | mW | not run |  |  | flow (not configured) |  |"
    "| ctrl_area | Ctrl area | none (stretch) | um2 | not run |  |  | flow (not configured) |  |"
    "| pump_current_up | Pump UP current | 150 to 250 | uA | 196.8 | 169.5 | 226.6 | pump | schematic, osc_core extracted |"
    "| core_cover_high | Core cover high | at least 4.08 | GHz | 4.33 | 4.167 | 4.511 | core | extracted layout |"
} \n]

# Results table

test results-known "the case run gives the known table" -body {
    table [make_run known] results
} -result $known_results

test results-reversed "values in the opposite order give the same table" -body {
    set folder [make_run reversed benco_values [reversed [case_text datasheet_benco_values.csv]] \
        core_values [reversed [case_text datasheet_core_values.csv]]]
    expr {[table $folder results] eq $::known_results}
} -result 1

test results-corners-swapped "unequal corners land in their own columns in either order" -body {
    set text [case_text datasheet_benco_values.csv]
    set text [replace $text "cover_low,tt,3.649" "cover_low,tt,3.111"]
    set text [replace $text "cover_low,ff,3.834" "cover_low,ff,3.999"]
    list [table_line [table [make_run swapped_a benco_values $text] results] cover_low] \
        [table_line [table [make_run swapped_b benco_values [reversed $text]] results] cover_low]
} -result [lrepeat 2 "| cover_low | Lower end of the coverage # not a comment | at most 3.92 | GHz | 3.111 | 3.482 | 3.999 | osc | schematic, osc_core extracted |"]

test results-two-values-order "two values at one corner read least first in either order" -body {
    set text [case_text datasheet_benco_values.csv]
    set swapped [replace $text "lock_correction,tt,0.9104,,schematic\nlock_correction,tt,0.8697" \
        "lock_correction,tt,0.8697,,schematic\nlock_correction,tt,0.9104"]
    list [lindex [split [table_line [table [make_run order_a benco_values $text] results] lock_correction] |] 5] \
        [lindex [split [table_line [table [make_run order_b benco_values $swapped] results] lock_correction] |] 5]
} -result {{ 0.8697, 0.9104 } { 0.8697, 0.9104 }}

test results-samples-order "the sample range reads least to greatest in either order" -body {
    set text [replace [case_text datasheet_benco_values.csv] "sample 2,-57.17" "sample 2,12.5"]
    list [lindex [split [table_line [table [make_run samples_a benco_values $text] results] phase_error_mismatch] |] 5] \
        [lindex [split [table_line [table [make_run samples_b benco_values [reversed $text]] results] phase_error_mismatch] |] 5]
} -result {{ -30.59 to 12.5 (3 samples) } { -30.59 to 12.5 (3 samples) }}

test results-flow-present "flow rows with values are shown, and the controller's area with them" -body {
    set text "[case_text datasheet_benco_values.csv]flow_drc,tt,0.0,,configured\nctrl_area,tt,2500.0,um2,configured\n"
    set tables [datasheet::generate [options [make_run flow benco_values $text]]]
    list [table_line [dict get $tables results] flow_drc] [table_line [dict get $tables area] ctrl]
} -result {{| flow_drc | Flow drc | at most 0 |  | 0 |  |  | flow | routed layout |} {| ctrl | 2,500 | | routed layout |}}

test results-flow-configured "flow rows of a configured flow bench that left no values read not run" -body {
    set config [file join $::scratch flow_configured.toml]
    write $config "[case_text datasheet_benco.toml]\n\[\[bench\]\]\nname = \"flow\"\ncommand = \"tclsh benches/flow.tcl\"\n"
    set options [dict replace [options [make_run flow_configured]] config $config]
    table_line [dict get [datasheet::generate $options] results] flow_drc
} -result {| flow_drc | Flow drc | at most 0 |  | not run |  |  | flow (no values) |  |}

test results-missing-corner "a row missing at one corner fails" -body {
    table [make_run no_corner benco_values [drop [case_text datasheet_benco_values.csv] cover_low,ss,*]] results
} -returnCodes error -result "row cover_low has no value at ss"

test results-missing-row "a row of a configured bench missing from the values fails" -body {
    table [make_run no_row benco_values [drop [case_text datasheet_benco_values.csv] phase_margin,*]] results
} -returnCodes error -result "values.csv has no row phase_margin, whose bench model is configured"

test results-missing-core-row "the drawn core's row missing fails" -body {
    table [make_run no_core_row core_values "row,where,value,unit,netlist\ncore_cover_high,tt,4.33,GHz,layout\n"] results
} -returnCodes error -result "row core_cover_high has no value at ss"

test results-missing-sample "a missing mismatch sample fails" -body {
    table [make_run no_sample benco_values [drop [case_text datasheet_benco_values.csv] "*sample 2*"]] results
} -returnCodes error -result "row phase_error_mismatch has 2 of its 3 samples at tt"

test results-garbled-value "a value that is no number fails with its line" -body {
    table [make_run bad_value benco_values [replace [case_text datasheet_benco_values.csv] 3.482 3.4x82]] results
} -returnCodes error -match glob -result "*values.csv line 3: value '3.4x82' is not a number"

test results-garbled-fields "a line with a field missing fails" -body {
    table [make_run bad_fields benco_values [replace [case_text datasheet_benco_values.csv] "power,tt,37.95,mW" "power,tt,37.95"]] results
} -returnCodes error -match glob -result "*values.csv line 20: 4 fields where 5 belong"

test results-garbled-quote "an unclosed quote fails" -body {
    table [make_run bad_quote benco_values [replace [case_text datasheet_benco_values.csv] "cover_low,tt" "cover_low,\"tt"]] results
} -returnCodes error -match glob -result "*values.csv line 2: an unclosed quote"

test results-garbled-flow "a garbled flow line fails although the flow may be absent" -body {
    table [make_run bad_flow benco_values "[case_text datasheet_benco_values.csv]flow_drc,tt,none,,configured\n"] results
} -returnCodes error -match glob -result "*values.csv line 25: value 'none' is not a number"

test results-empty-line "an empty line inside the values fails" -body {
    table [make_run empty_line benco_values [replace [case_text datasheet_benco_values.csv] "power,tt" "\npower,tt"]] results
} -returnCodes error -match glob -result "*values.csv line 20: 1 fields where 5 belong"

test results-header "a values file with another header fails" -body {
    table [make_run bad_header benco_values [replace [case_text datasheet_benco_values.csv] "row,where,value" "row,corner,value"]] results
} -returnCodes error -match glob -result "*values.csv does not start with the header row,where,value,unit,netlist"

test results-place "a quoted place that is neither corner nor sample fails" -body {
    table [make_run bad_place benco_values [replace [case_text datasheet_benco_values.csv] "tt sample 3" "\"tt, mean of 3 samples\""]] results
} -returnCodes error -match glob -result "*values.csv line 7: place 'tt, mean of 3 samples' is neither a corner nor a corner's sample"

test results-place-words "a place in words fails" -body {
    table [make_run bad_place_words benco_values [replace [case_text datasheet_benco_values.csv] "tt sample 3" "tt third"]] results
} -returnCodes error -match glob -result "*line 7: place 'tt third' is neither a corner nor a corner's sample"

test results-unknown-row "a row that no limits file names fails" -body {
    table [make_run unknown benco_values "[case_text datasheet_benco_values.csv]cover_mid,tt,4.0,GHz,schematic\n"] results
} -returnCodes error -match glob -result "values.csv has row cover_mid, which no limits file of *datasheet_benco.toml names"

test results-unit "a unit other than the limits' fails" -body {
    table [make_run unit benco_values [replace [case_text datasheet_benco_values.csv] "3.482,GHz" "3.482,MHz"]] results
} -returnCodes error -result "row cover_low is in 'MHz' in values.csv and in 'GHz' in its limits"

test results-unheld-corner "a value at a corner where the row is not held fails" -body {
    table [make_run unheld benco_values "[case_text datasheet_benco_values.csv]power,ss,33.73,mW,schematic\n"] results
} -returnCodes error -result "row power has a value at ss, where it is not held"

test results-netlist-mixed "a row from two netlists fails" -body {
    table [make_run mixed benco_values [replace [case_text datasheet_benco_values.csv] "3.482,GHz,schematic" "3.482,GHz,layout"]] results
} -returnCodes error -result "row cover_low: values from more than one netlist (layout, schematic)"

test results-no-values "a missing values file fails" -body {
    set folder [make_run no_values]
    file delete [file join $folder osc_core spec values.csv]
    table $folder results
} -returnCodes error -match glob -result "no file *osc_core/spec/values.csv"

test results-no-netlists "a run without its netlist folder fails" -body {
    table [make_run no_netlists netlists 0] results
} -returnCodes error -match glob -result "no netlist folder *"

test results-schematic-only "a run with no extracted cell reads schematic" -body {
    set folder [make_run schematic_only]
    file delete [file join $folder benco netlists osc_core.spice]
    table_line [table $folder results] pump_current_up
} -result "| pump_current_up | Pump UP current | 150 to 250 | uA | 196.8 | 169.5 | 226.6 | pump | schematic |"

# Limits files

test toml-garbled "a garbled limits line fails with its line" -body {
    set path [file join $scratch garbled.toml]
    write $path "\[\[spec\]\]\nname = \"cover_low\"\nmax 3.92\n"
    datasheet::read_toml $path
} -returnCodes error -match glob -result "*garbled.toml line 3: not a key, value or table header"

test toml-unclosed-array "an array that never closes fails" -body {
    set path [file join $scratch unclosed.toml]
    write $path "\[library\]\ncells = \[\n  \"pfd\",\n"
    datasheet::read_toml $path
} -returnCodes error -match glob -result "*unclosed.toml line 2: array of cells is not closed"

test toml-values "strings, numbers, arrays and comments read as written" -body {
    set path [file join $scratch values.toml]
    write $path "name = \"a # b\"  # note\nmax = -1.5e3\ncorners = \[\"tt\", \"ss\"\]\nstretch = true\n"
    lindex [datasheet::read_toml $path] 0 2
} -result {name {a # b} max -1.5e3 corners {tt ss} stretch true}

test config-missing-include "a missing included file fails" -body {
    set path [file join $scratch include.toml]
    write $path "include = \"tests/cases/datasheet_nothing.toml\"\n"
    datasheet::read_config / $path
} -returnCodes error -match glob -result "no file */tests/cases/datasheet_nothing.toml"

# Power table

test power-known "each domain's current and power at its corner's supply" -body {
    set text [table [make_run power] power]
    list [table_line $text vdd_a] [table_line $text Total]
} -result [list \
    "| vdd_a | ldo A (vdd_osc) for the oscillator core, tail and peak detector | 9.138 mA, 16.45 mW | 8.498 mA, 14.53 mW | 9.788 mA, 18.5 mW |" \
    "| Total | loop bench, ten cycles in lock | 37.95 mW | 33.73 mW | 41.79 mW |"]

test power-logic-not-run "the controller's logic reads not run without the flow" -body {
    lrange [split [table [make_run power_logic] power] \n] end-1 end
} -result {{| vdd | controller logic, flow estimate | not run |  |  |} {| Total with the logic | | not run |  |  |}}

test power-logic-added "the controller's logic is added at tt when the flow has run" -body {
    set text "[case_text datasheet_benco_values.csv]logic_power,tt,0.42,mW,configured\n"
    lindex [split [table [make_run power_logic_added benco_values $text] power] \n] end
} -result {| Total with the logic | | 38.37 mW |  |  |}

test power-missing-figure "a log without a domain's current fails" -body {
    table [make_run power_missing loop_ss [drop [case_text datasheet_loop_ss.txt] i_ldo_b_ma*]] power
} -returnCodes error -match glob -result "*loop/ss/command.log prints no i_ldo_b_ma"

test power-missing-log "a corner without a loop log fails" -body {
    table [make_run power_no_log loop_ff ""] power
} -returnCodes error -match glob -result "no file *loop/ff/command.log"

test power-repeated "a current printed twice fails" -body {
    table [make_run power_twice loop_tt "[case_text datasheet_loop_tt.txt]i_vdd_ma = 0.7\n"] power
} -returnCodes error -match glob -result "*prints i_vdd_ma more than once"

test power-garbled "a current that is no number fails" -body {
    table [make_run power_garbled loop_tt [replace [case_text datasheet_loop_tt.txt] 9.138 nan]] power
} -returnCodes error -match glob -result "*prints i_ldo_a_ma = nan, which is not a number"

test power-sum "a total that the domains do not add up to fails" -body {
    table [make_run power_sum loop_ss [replace [case_text datasheet_loop_ss.txt] 33.73 67.46]] power
} -returnCodes error -match glob -result "*the domains add up to 33.73 mW at 1.71 V, but power_mw is 67.46"

# Area table

test area-known "the drawn core's area and wiring, and the controller not run" -body {
    lrange [split [table [make_run area] area] \n] end-1 end
} -result {{| osc_core | 44,491 | 2,380 | drawn, extracted layout |} {| ctrl | not run | | routed layout |}}

test area-flow-log "the controller's area is read from the flow bench's log" -body {
    set folder [make_run area_flow]
    write [file join $folder benco spec flow tt command.log] "flow bench: reports\ndrc_errors = 0\ncore_area_um2 = 12345.6\n"
    lindex [split [table $folder area] \n] end
} -result {| ctrl | 12,346 | | routed layout |}

test area-flow-log-without-area "a flow log without an area says so" -body {
    set folder [make_run area_flow_none]
    write [file join $folder benco spec flow tt command.log] "flow bench: reports\ndrc_errors = 0\n"
    lindex [split [table $folder area] \n] end
} -result {| ctrl | not printed by the flow bench | | routed layout |}

test area-flow-log-garbled "a flow area that is no number fails" -body {
    set folder [make_run area_flow_garbled]
    write [file join $folder benco spec flow tt command.log] "core_area_um2 = 12k\n"
    table $folder area
} -returnCodes error -match glob -result "*prints core_area_um2 = 12k, which is not a number or not the first"

test area-flow-log-die "the die is taken where the flow prints the cells' area too, in either order" -body {
    set folder [make_run area_flow_die]
    set log [file join $folder benco spec flow tt command.log]
    write $log "cell_area_um2 = 1000\ndie_area_um2 = 2000\n"
    set first [lindex [split [table $folder area] \n] end]
    write $log "die_area_um2 = 2000\ncell_area_um2 = 1000\n"
    list $first [lindex [split [table $folder area] \n] end]
} -result [lrepeat 2 {| ctrl | 2,000 | | routed layout |}]

test area-flow-log-two "a flow log with two areas and no die fails" -body {
    set folder [make_run area_flow_two]
    write [file join $folder benco spec flow tt command.log] "cell_area_um2 = 1000\ncore_area_um2 = 2000\n"
    table $folder area
} -returnCodes error -match glob -result "*prints cell_area_um2 and core_area_um2, and none is the die's"

test area-flow-log-repeated "a flow log that prints the die twice fails" -body {
    set folder [make_run area_flow_repeated]
    write [file join $folder benco spec flow tt command.log] "die_area_um2 = 2000\ndie_area_um2 = 2100\n"
    table $folder area
} -returnCodes error -match glob -result "*prints die_area_um2 = 2100, which is not a number or not the first"

test area-no-report "a core run without its report fails" -body {
    table [make_run area_none report ""] area
} -returnCodes error -match glob -result "cannot read *report.json: no file *"

test area-garbled-report "a report that is not JSON fails" -body {
    table [make_run area_garbled report "\{\"figures\": \{\"osc_core.area_um2\": 1"] area
} -returnCodes error -match glob -result "cannot read *report.json*"

test area-no-wiring "an area without its wiring figure fails" -body {
    table [make_run area_wiring report "\{\"figures\": \{\"osc_core.area_um2\": 44490.9\}\}"] area
} -returnCodes error -match glob -result "*has no osc_core.wiring_fF beside its area"

# Page

test page-rewrite "the text between each pair of markers is replaced and the rest kept" -body {
    set page [file join $scratch page.md]
    write $page [case_text datasheet_page.md]
    datasheet::rewrite $page {results R1\nR2 power P area A}
    datasheet::read_text $page
} -result [join {
    "# Test datasheet" "" "Text before the tables stays." ""
    "<!-- results table, written by lib/datasheet.tcl -->" R1 R2 "<!-- end of results table -->" ""
    "<!-- power table, written by lib/datasheet.tcl -->" P "<!-- end of power table -->" ""
    "Text between the tables stays." ""
    "<!-- area table, written by lib/datasheet.tcl -->" A "<!-- end of area table -->" ""
} \n]

test page-missing-marker "a page without an end marker fails and is left as it was" -body {
    set page [file join $scratch page_missing.md]
    set text [drop [case_text datasheet_page.md] "<!-- end of power*"]
    write $page $text
    set failed [catch {datasheet::rewrite $page {results R power P area A}} problem]
    list $failed $problem [expr {[datasheet::read_text $page] eq $text}]
} -result {1 {the page needs each of '<!-- power table, written by lib/datasheet.tcl -->' and '<!-- end of power table -->' exactly once} 1}

test page-marker-order "an end marker before its start fails" -body {
    set text "<!-- end of area table -->\n<!-- area table, written by lib/datasheet.tcl -->\n"
    datasheet::rewrite_text $text {area A}
} -returnCodes error -result "the page's end marker of the area table comes before its start"

# Command line

test command-writes-page "the script rewrites the page from a run" -body {
    set folder [make_run command]
    set page [file join $scratch command_page.md]
    write $page [case_text datasheet_page.md]
    exec [info nameofexecutable] [file join $root lib datasheet.tcl] [file join $folder benco] \
        -commit abc1234 -page $page -root $root -label "the test run" \
        -config tests/cases/datasheet_benco.toml -core-config tests/cases/datasheet_core.toml
    set text [datasheet::read_text $page]
    list [string first $::known_results $text] [regexp {\| osc_core \| 44,491 \|} $text]
} -match glob -result {[1-9]* 1}

test command-fails "a failed run exits non-zero and leaves the page" -body {
    set folder [make_run command_fail loop_tt ""]
    set page [file join $scratch command_fail_page.md]
    write $page [case_text datasheet_page.md]
    set failed [catch {exec [info nameofexecutable] [file join $root lib datasheet.tcl] [file join $folder benco] \
        -commit abc1234 -page $page -root $root \
        -config tests/cases/datasheet_benco.toml -core-config tests/cases/datasheet_core.toml} output]
    list $failed [expr {[datasheet::read_text $page] eq [case_text datasheet_page.md]}]
} -result {1 1}

test command-needs-commit "the script refuses to run without a commit" -body {
    catch {exec [info nameofexecutable] [file join $root lib datasheet.tcl] build/signoff/benco} output
    set output
} -match glob -result "*-commit must name the commit*"

cleanupTests
