# Extracted netlist merge tests
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib extract.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set layout [extract::read_file [file join $cases extract_layout.spice]]
set schematic [extract::read_file [file join $cases extract_schematic.spice]]

proc line_of {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    return ""
}

# Merged fingers

test merge-fet-fingers "four fingers of alternating orientation become one device with the drain's areas" -body {
    set text [extract::merge $layout $schematic pairs]
    line_of $text xm
} -result {xm d g s vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=4.025 as=4.475 pd=26.61 ps=27.99}

test merge-varactor-count "three varactor fingers become one instance with m=3" -body {
    line_of [extract::merge $layout $schematic pairs] xv
} -result {xv d g vss sky130_fd_pr__cap_var_lvt w=8 l=0.25 m=3}

test merge-capacitors-by-size "two capacitors on the top net are told apart by size and listed in either order" -body {
    set text [extract::merge $layout $schematic pairs]
    list [line_of $text xc] [line_of $text xc2]
} -result {{xc top d sky130_fd_pr__cap_mim_m3_1 l=10 w=10} {xc2 top s sky130_fd_pr__cap_mim_m3_1 l=5 w=5}}

test merge-keeps-wiring "wiring capacitors pass through unchanged" -body {
    set text [extract::merge $layout $schematic pairs]
    list [line_of $text Cw0] [line_of $text Cw1] [regexp -line {^\.subckt pairs d s g vss top$} $text]
} -result {{Cw0 d g 5.0437e-16} {Cw1 d s 3.90538e-15} 1}

# Mismatches and bad input

test merge-missing-finger "a finger short of the schematic's width fails" -body {
    extract::merge [regsub -line {^X3 .*$} $layout ""] $schematic pairs
} -returnCodes error -match glob -result "*no schematic device for 3 extracted sky130_fd_pr__nfet_01v8*"

test merge-missing-device "a schematic device with nothing extracted fails" -body {
    extract::merge [regsub -line {^X9 .*$} $layout ""] $schematic pairs
} -returnCodes error -match glob -result "*nothing for xr*"

test merge-garbled-line "an unreadable line in the subcircuit fails" -body {
    extract::merge [string map {"l=20\n" "l=oops\n"} $layout] $schematic pairs
} -returnCodes error -match glob -result "*bad parameter*"

test merge-stray-line "a line that is neither device nor capacitor fails" -body {
    extract::merge [string map {"Cw1 d s" "R1 d s 10\nCw1 d s"} $layout] $schematic pairs
} -returnCodes error -match glob -result "*cannot read 'R1 d s 10'*"

test merge-wrong-kit "a device of another kit fails" -body {
    extract::merge [string map {sky130_fd_pr__res_high_po_0p35 nokit_res} $layout] $schematic pairs
} -returnCodes error -match glob -result "*no kit model*"

test merge-no-subckt "a netlist without the cell fails" -body {
    extract::merge $layout $schematic other
} -returnCodes error -match glob -result "*no subcircuit other*"

test merge-missing-file "a missing file fails" -body {
    extract::read_file [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result "*no such file*"

cleanupTests
