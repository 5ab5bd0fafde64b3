# Extracted netlist, fingers merged

namespace eval extract {
    variable tolerance 0.01
}

# Logical lines of a SPICE text, with continuations joined and comments dropped
proc extract::lines {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trim [regsub {\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $out] == 0} {
                error "extract::lines: continuation with no line before it"
            }
            lset out end "[lindex $out end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend out $line
    }
    return $out
}

# Instance line as a dict: name, nets, model and parameters
proc extract::device {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set nets {}
    set params {}
    set model ""
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lassign [split $word =] key value
            if {$model eq ""} {
                error "extract::device: no kit model before '$word' in '$line'"
            }
            if {$value eq "" || ![string is double -strict $value]} {
                error "extract::device: bad parameter '$word' in '$line'"
            }
            dict set params [string tolower $key] $value
        } elseif {$model ne ""} {
            error "extract::device: word '$word' after the model in '$line'"
        } elseif {[string match -nocase sky130_* $word]} {
            set model [string tolower $word]
        } else {
            lappend nets $word
        }
    }
    if {$model eq ""} {
        error "extract::device: no kit model in '$line'"
    }
    set count [dict get {nfet 4 var 3 mim 2 res 3} [kind $model]]
    if {[llength $nets] != $count} {
        error "extract::device: $model takes $count nets, '$line' gives [llength $nets]"
    }
    return [dict create name $name nets $nets model $model params $params]
}

proc extract::kind {model} {
    switch -glob -- $model {
        sky130_fd_pr__nfet_* { return nfet }
        sky130_fd_pr__cap_var* { return var }
        sky130_fd_pr__cap_mim_* { return mim }
        sky130_fd_pr__res_* { return res }
    }
    error "extract::kind: no rule for the model $model"
}

# The one subcircuit of a netlist: its header, its devices and its other lines
proc extract::subckt {text cell} {
    set header ""
    set devices {}
    set others {}
    set inside 0
    foreach line [lines $text] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" "$line "]} {
            set header $line
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [string match -nocase x* $line]} {
            lappend devices [device $line]
        } elseif {$inside && [regexp -nocase {^c\S*\s+\S+\s+\S+\s+\S+$} $line]} {
            lappend others $line
        } elseif {$inside} {
            error "extract::subckt: cannot read '$line'"
        }
    }
    if {$header eq ""} {
        error "extract::subckt: no subcircuit $cell"
    }
    return [list $header $devices $others]
}

proc extract::near {a b} {
    variable tolerance
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}

proc extract::param {device key {default ""}} {
    set params [dict get $device params]
    if {[dict exists $params $key]} {
        return [dict get $params $key]
    }
    if {$default ne ""} {
        return $default
    }
    error "extract::param: [dict get $device name] has no $key"
}

# Key under which parallel fingers of a transistor or varactor fall together
proc extract::finger_key {device} {
    set nets [dict get $device nets]
    set model [dict get $device model]
    set l [param $device l]
    if {[kind $model] eq "nfet"} {
        lassign $nets d g s b
        return [list $model $g $b [lsort [list $d $s]] $l]
    }
    return [list $model {*}$nets $l [param $device w]]
}

# Schematic device that a group of extracted fingers or a single device stands for
proc extract::match {schematic taken group} {
    set first [lindex $group 0]
    set model [dict get $first model]
    foreach device $schematic {
        set name [dict get $device name]
        if {[dict exists $taken $name] || [dict get $device model] ne $model} continue
        set nets [dict get $device nets]
        switch [kind $model] {
            nfet {
                lassign $nets d g s b
                if {[finger_key $first] ne [list $model $g $b [lsort [list $d $s]] [param $first l]]} continue
                if {![near [param $device l] [param $first l]]} continue
                set total 0.0
                foreach finger $group { set total [expr {$total + [param $finger w]}] }
                if {[near $total [param $device w]]} { return $device }
            }
            var {
                if {$nets ne [dict get $first nets]} continue
                set count [expr {[param $device m 1] * [param $device vm 1]}]
                if {[near [param $device w] [param $first w]] && [near [param $device l] [param $first l]] \
                        && $count == [llength $group]} {
                    return $device
                }
            }
            mim {
                if {$nets ne [dict get $first nets]} continue
                if {[near [param $device w] [param $first w]] && [near [param $device l] [param $first l]]} {
                    return $device
                }
            }
            res {
                if {$nets ne [dict get $first nets]} continue
                if {[near [param $device l] [param $first l]]} { return $device }
            }
        }
    }
    error "extract::match: no schematic device for [llength $group] extracted [dict get $first model] on [dict get $first nets]"
}

# One instance line for a group, named after its schematic device
proc extract::merged_line {device group} {
    set first [lindex $group 0]
    set model [dict get $first model]
    set name [dict get $device name]
    switch [kind $model] {
        nfet {
            lassign [dict get $device nets] drain gate source body
            set w 0.0
            foreach key {ad as pd ps} { set sum($key) 0.0 }
            foreach finger $group {
                set w [expr {$w + [param $finger w]}]
                set flipped [expr {[lindex [dict get $finger nets] 0] ne $drain}]
                foreach {key other} {ad as as ad pd ps ps pd} {
                    set value [param $finger $key 0]
                    set target [expr {$flipped ? $other : $key}]
                    set sum($target) [expr {$sum($target) + $value}]
                }
            }
            return [format "%s %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                $name $drain $gate $source $body $model $w [param $first l] [llength $group] \
                $sum(ad) $sum(as) $sum(pd) $sum(ps)]
        }
        var {
            return [format "%s %s %s w=%s l=%s m=%d" $name [join [dict get $first nets]] $model \
                [param $first w] [param $first l] [llength $group]]
        }
        default {
            set words [list $name {*}[dict get $first nets] $model]
            dict for {key value} [dict get $first params] { lappend words $key=$value }
            return [join $words]
        }
    }
}

# Merged netlist text from the extraction and the schematic of a cell
proc extract::merge {extracted schematic cell} {
    lassign [subckt $extracted $cell] header devices others
    lassign [subckt $schematic $cell] schematic_header schematic_devices

    # gather parallel fingers; capacitors and resistors stay one a line
    set groups [dict create]
    set order {}
    set index 0
    foreach device $devices {
        if {[kind [dict get $device model]] in {nfet var}} {
            set key [finger_key $device]
        } else {
            set key [list single [incr index]]
        }
        if {![dict exists $groups $key]} { lappend order $key }
        dict lappend groups $key $device
    }

    # name each group after its schematic device
    set taken [dict create]
    set out {}
    foreach key $order {
        set group [dict get $groups $key]
        set device [match $schematic_devices $taken $group]
        dict set taken [dict get $device name] 1
        lappend out [merged_line $device $group]
    }
    foreach device $schematic_devices {
        if {![dict exists $taken [dict get $device name]]} {
            error "extract::merge: the extraction has nothing for [dict get $device name]"
        }
    }
    set text "* $cell, extracted by Magic, parallel fingers merged and named after the schematic by lib/extract.tcl\n"
    append text "$header\n[join [lsort -dictionary $out] \n]\n[join $others \n]\n.ends $cell\n"
    return $text
}

proc extract::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Command line: extracted netlist, schematic, cell, output
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh lib/extract.tcl EXTRACTED SCHEMATIC CELL OUTPUT"
        exit 2
    }
    lassign $argv extracted schematic cell output
    if {[catch {extract::merge [extract::read_file $extracted] [extract::read_file $schematic] $cell} text]} {
        puts stderr $text
        exit 1
    }
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts "extract: [llength [regexp -all -inline -line {^x\S+} $text]] devices written to $output"
}
