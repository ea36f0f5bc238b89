# CELL AND FOLDERS
set cell $env(CELL)
set output [file normalize [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]]
set scratch $output/$cell.extract
file delete -force $scratch $output/$cell.spice
file mkdir $scratch

# PORT ORDER
# The GDS keeps port labels as plain text without their indices, so the order is taken from the
# schematic's .subckt line, which the layout scripts follow.
set handle [open cells/$cell.spice]
set found [regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [read $handle] -> line]
close $handle
if {!$found} { error "$cell: no .subckt line in cells/$cell.spice" }
set ports [lsearch -all -inline -not [string tolower $line] *=*]

# EXTRACTION
# Flat, capacitance only and every capacitor kept, as in the sign-off's own extraction.
crashbackups stop
drc off
gds read $output/$cell.gds
if {[cellname list exists $cell] eq 0} { error "$cell was not read from $output/$cell.gds" }
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
cd $scratch
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $scratch/flat.spice

# READING
proc value {text} {
    regexp {^([-+.0-9e]+)([fpnum]?)} $text -> number unit
    return [expr {$number * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $unit]}]
}

set handle [open $scratch/flat.spice]
set text [string tolower [regsub -all {\n\+} [read $handle] " "]]
close $handle
set devices {}
set capacitors {}
foreach line [split $text "\n"] {
    set words [lrange [regexp -all -inline {\S+} $line] 1 end]
    set pins [lsearch -all -inline -not $words *=*]
    set parameters [split [join [lsearch -all -inline $words *=*]] " ="]
    switch [string index $line 0] {
        x { lappend devices [list [lindex $pins end] $parameters [lrange $pins 0 end-1]] }
        c { if {[value [lindex $words 2]] != 0} { lappend capacitors $words } }
    }
}

# MERGING
# MOS fingers with the same model, finger size, gate, bulk and drain-source pair become one
# instance with m. Junction areas and perimeters are summed on each net and shared out evenly,
# so m times each one is the fingers' total.
set merged {}
foreach device $devices {
    lassign $device model parameters pins
    if {![string match sg13_*mos $model]} { lappend merged $device; continue }
    lassign $pins drain gate source bulk
    set key [list $model [dict get $parameters w] [dict get $parameters l] $gate $bulk [lsort [list $drain $source]]]
    if {![info exists first($key)]} { set first($key) $pins }
    set multiplier [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
    incr fingers($key) $multiplier
    foreach {name sum} [list ad a,$drain as a,$source pd p,$drain ps p,$source] {
        lappend total($key,$sum) [expr {$multiplier * [value [dict get $parameters $name]]}]
    }
}
foreach key [array names fingers] {
    lassign $first($key) drain gate source bulk
    set share [expr {$fingers($key) * ($drain eq $source ? 2.0 : 1.0)}]
    set parameters [list w [lindex $key 1] l [lindex $key 2]]
    foreach {name sum unit scale} [list ad a,$drain p 1e12 as a,$source p 1e12 pd p,$drain u 1e6 ps p,$source u 1e6] {
        lappend parameters $name [format %.6g$unit [expr {[tcl::mathop::+ {*}$total($key,$sum)] / $share * $scale}]]
    }
    if {$fingers($key) > 1} { lappend parameters m $fingers($key) }
    lappend merged [list [lindex $key 0] [concat $parameters pre_layout 0] $first($key)]
}

# NET NAMES
# Labels name the ports and the probed nets. Magic's other names lose the characters that SPICE
# reads as hierarchy or comment, and a leading digit.
set attached [lsort -unique [concat {*}[lmap device $merged {lindex $device 2}]]]
set nets [lsort -unique [concat $attached {*}[lmap capacitor $capacitors {lrange $capacitor 0 1}]]]
foreach port $ports { if {$port ni $nets} { error "$cell: port $port is not a net of the layout" } }
set clean {^[a-z][a-z0-9_]*$}
set rename {}
foreach net [concat [lsearch -all -inline -regexp $nets $clean] [lsearch -all -inline -not -regexp $nets $clean]] {
    set name [regsub {^([^a-z])} [regsub -all {[^a-z0-9_]} $net _] {n_\1}]
    while {$name in [dict values $rename]} { append name _ }
    dict set rename $net $name
}

# NETLIST
# Magic's order of capacitors changes from run to run, so every line is sorted. A net with
# capacitors alone gets a DC path, to avoid a singular operating point.
set entries(X) [lsort [lmap device $merged {
    lassign $device model parameters pins
    join [concat [lmap pin $pins {dict get $rename $pin}] $model [lmap {key text} $parameters {string cat $key = $text}]]
}]]
set entries(C) [lsort [lmap capacitor $capacitors {
    join [concat [lsort [lmap net [lrange $capacitor 0 1] {dict get $rename $net}]] [lindex $capacitor 2]]
}]]
set entries(Rfloat) [lsort [lmap net $nets {
    if {$net in $attached} continue
    string cat [dict get $rename $net] " 0 1e15"
}]]
set lines [list "* $cell, capacitance extracted by layout/extract.tcl" ".subckt $cell $ports"]
foreach prefix {X C Rfloat} {
    set index 0
    foreach entry $entries($prefix) { lappend lines "$prefix$index $entry"; incr index }
}
lappend lines ".ends $cell"

set handle [open $output/$cell.spice w]
puts $handle [join $lines "\n"]
close $handle
puts "$cell: [llength $merged] devices from [llength $devices], [llength $capacitors] capacitors"
quit -noprompt
