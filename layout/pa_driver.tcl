# DEVICES
# name kind parameters gate {columns left to right}
# kind n and p are LV MOS with the schematic's total w, r is rhigh with {top bottom} as its columns
set devices {
    on_inv_n    n {w 0.5 l 0.13 nf 1}  on       {on_b vss}
    bias_inv_n  n {w 0.5 l 0.13 nf 1}  bias_on  {bias_b vss}
    rep_footer  n {w 1 l 0.13 nf 1}    bias_on  {rep_foot vss}
    rep_n       n {w 0.4 l 12 nf 1}    rep      {rep rep_foot}
    hold        r {w 0.5 l 8}          {}       {in rep}
    feedback    r {w 0.5 l 6.6}        {}       {in x1}
    amp_n       n {w 3 l 0.13 nf 1}    in       {x1 foot}
    footer      n {w 6 l 0.13 nf 2}    on       {vss foot vss}
    nor_n2      n {w 1 l 0.13 nf 1}    on_b     {x2 vss}
    nor_n1      n {w 1.5 l 0.13 nf 1}  x1       {vss x2}
    buf1_n      n {w 4 l 0.13 nf 1}    x2       {x3 vss}
    buf2_n      n {w 10 l 0.13 nf 2}   x3       {vss drv vss}
    on_inv_p    p {w 1 l 0.13 nf 1}    on       {on_b vdd}
    bias_inv_p  p {w 0.5 l 0.13 nf 1}  bias_on  {bias_b vdd}
    rep_header  p {w 1 l 0.13 nf 1}    bias_b   {rep_head vdd}
    rep_p       p {w 1.5 l 6 nf 1}     rep      {rep rep_head}
    header      p {w 12 l 0.13 nf 3}   on_b     {vdd head vdd head}
    amp_p       p {w 6 l 0.13 nf 2}    in       {head x1 head}
    nor_p1      p {w 6 l 0.13 nf 2}    on_b     {vdd nor_mid vdd}
    nor_p2      p {w 6 l 0.13 nf 2}    x1       {nor_mid x2 nor_mid}
    buf1_p      p {w 6 l 0.13 nf 2}    x2       {vdd x3 vdd}
    buf2_p      p {w 20 l 0.13 nf 4}   x3       {vdd drv vdd drv vdd}
}
set coupling {w 18 l 18}   ;# cap_cmim from rf_in (top plate) to in
set ports {rf_in on bias_on drv vdd vss}

# GRID
set gap 0.6          ;# between device outlines
set pitch 0.6        ;# Metal3 tracks
set track 0.3
set pad 0.36         ;# metal around every via
set connector_pitch 0.8
set rail 1.0
set output [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

units internal
proc u {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {lower cut upper x y} {
    global pad
    set half [expr {$pad / 2.0}]
    rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Label positions and outline of a generated cell, in um from its origin
proc pins {cell} {
    load $cell
    select top cell
    set result [dict create outline [lmap v [box values] {expr {$v / 200.0}}]]
    for {set i [port first]} {$i >= 0} {set i [port $i next]} {
        set name [port $i name]
        findlabel $name
        dict set result $name [lmap v [lrange [box values] 0 1] {expr {$v / 200.0}}]
    }
    return $result
}

# GENERATED CELLS
# Vias are drawn here, not by the generator, so that supply columns carry none.
set mos_options {conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0}
foreach {name kind parameters gate columns} $devices {
    if {$kind ne "r"} {
        dict set parameters w [expr {[dict get $parameters w] / [dict get $parameters nf]}]
    }
    switch $kind {
        n { set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$parameters {*}$mos_options topc 1 botc 0] }
        p { set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$parameters {*}$mos_options topc 0 botc 1] }
        r { set cell [magic::gencell_makecell sg13g2::rhigh {*}$parameters bar 0 guard 0] }
    }
    set cells($name) $cell
    set pin($name) [pins $cell]
}
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim {*}$coupling]
set cap_pins [pins $cap_cell]

load pa_driver
units internal

# ROWS
proc row_extent {kind} {
    global devices pin
    set height 0
    foreach {name k parameters gate columns} $devices {
        if {($kind eq "p") != ($k eq "p")} continue
        lassign [dict get $pin($name) outline] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    return $height
}

# terminals as {net channel x y}, channel nb, gn, gp or pt
set terminals {}
proc terminal {net channel x y} {
    global terminals
    lappend terminals [list $net $channel $x $y]
}

# channel contents follow from the device table
foreach channel {nb gn gp pt} { set nets($channel) {} }
proc use {channel net} {
    global nets
    if {$net ni {vss vdd} && $net ni $nets($channel)} { lappend nets($channel) $net }
}
foreach {name kind parameters gate columns} $devices {
    if {$kind ne "r"} {
        dict set parameters w [expr {[dict get $parameters w] / [dict get $parameters nf]}]
    }
    switch $kind {
        n { use gn $gate; foreach net $columns { use nb $net } }
        p { use gp $gate; foreach net $columns { use pt $net } }
        r { use gn [lindex $columns 0]; use nb [lindex $columns 1] }
    }
}

# TRACK ORDER
# Every carrier net gets a quiet neighbour. Adjacent x1, x2 and x3 tracks put about 8 fF of
# Miller capacitance across each inverting stage, and the extracted driver stopped switching at
# the slow corner. The replica nodes are high impedance, so they shield last.
set carrier_nets {in x1 x2 x3 drv}
proc interleave {list} {
    global carrier_nets
    set fast {}
    set quiet {}
    set weak {}
    foreach net $list {
        if {$net in $carrier_nets} {
            lappend fast $net
        } elseif {[string match rep* $net]} {
            lappend weak $net
        } else {
            lappend quiet $net
        }
    }
    set quiet [concat $quiet $weak]
    set result {}
    foreach net $fast {
        lappend result $net
        if {[llength $quiet]} {
            lappend result [lindex $quiet 0]
            set quiet [lrange $quiet 1 end]
        }
    }
    return [concat $result $quiet]
}
foreach channel {nb gn gp pt} { set nets($channel) [interleave $nets($channel)] }

# vertical plan from the bottom
foreach channel {nb gn gp pt} {
    switch $channel {
        nb { set y [expr {$rail + $pitch}] }
        gn { set y [expr {$nmos_top + 0.9}] }
        gp { set y [expr {$y + $pitch}] }
        pt { set y [expr {$pmos_top + 0.9}] }
    }
    foreach net $nets($channel) {
        set track_y($channel,$net) $y
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y - $pitch + $track / 2.0}]
    switch $channel {
        nb {
            set nmos_bottom [expr {$y + $gap}]
            set nmos_top [expr {$nmos_bottom + [row_extent n]}]
        }
        gp {
            set pmos_bottom [expr {$y + 0.9}]
            set pmos_top [expr {$pmos_bottom + [row_extent p]}]
        }
        pt { set y_vdd_bottom [expr {$y + $pitch}] }
    }
}
set y_vdd_top [expr {$y_vdd_bottom + $rail}]

# PLACEMENT
set x(n) 1.0
set x(p) 1.0
foreach {name kind parameters gate columns} $devices {
    set row [expr {$kind eq "p" ? "p" : "n"}]
    lassign [dict get $pin($name) outline] x1 y1 x2 y2
    # resistors keep their implants 0.31 um from anything else
    if {$kind eq "r"} { set x($row) [expr {$x($row) + $gap}] }
    set ox [expr {$x($row) - $x1}]
    set oy [expr {$row eq "n" ? $nmos_bottom - $y1 : $pmos_top - $y2}]
    box values [u $ox] [u $oy] [u $ox] [u $oy]
    getcell $cells($name) child 0 0 parent [u $ox] [u $oy]
    identify $name
    set x($row) [expr {$x($row) + $x2 - $x1 + ($kind eq "r" ? 2 : 1) * $gap}]
    set p $pin($name)

    if {$kind eq "r"} {
        lassign [dict get $p R1] rx ry
        terminal [lindex $columns 0] gn [expr {$ox + $rx}] [expr {$oy + $ry}]
        lassign [dict get $p R2] rx ry
        terminal [lindex $columns 1] nb [expr {$ox + $rx}] [expr {$oy + $ry}]
        continue
    }

    # gate pad and via, away from the channel side of the columns
    lassign [dict get $p G] gx gy
    set gx [expr {$ox + $gx}]
    set gy [expr {$oy + $gy}]
    if {$kind eq "n"} {
        rect metal1 [expr {$gx - 0.18}] [expr {$gy - 0.08}] [expr {$gx + 0.18}] [expr {$gy + 0.34}]
        set vy [expr {$gy + 0.13}]
        terminal $gate gn $gx $vy
    } else {
        rect metal1 [expr {$gx - 0.18}] [expr {$gy + 0.08}] [expr {$gx + 0.18}] [expr {$gy - 0.34}]
        set vy [expr {$gy - 0.13}]
        terminal $gate gp $gx $vy
    }
    rect via1 [expr {$gx - 0.1}] [expr {$vy - 0.1}] [expr {$gx + 0.1}] [expr {$vy + 0.1}]
    rect metal2 [expr {$gx - 0.1}] [expr {$vy - 0.18}] [expr {$gx + 0.1}] [expr {$vy + 0.18}]

    # columns: supplies straight to their rail on Metal1, the rest by via to a stub
    set first [expr {[dict exists $p D] ? "D" : "D0"}]
    set second [expr {[dict exists $p S] ? "S" : "S1"}]
    lassign [dict get $p $first] cx cy
    set step [expr {[lindex [dict get $p $second] 0] - $cx}]
    set i 0
    foreach net $columns {
        set colx [expr {$ox + $cx + $i * $step}]
        set coly [expr {$oy + $cy}]
        incr i
        if {$net eq "vss"} {
            rect metal1 [expr {$colx - 0.13}] $rail [expr {$colx + 0.13}] $coly
        } elseif {$net eq "vdd"} {
            rect metal1 [expr {$colx - 0.13}] $coly [expr {$colx + 0.13}] $y_vdd_bottom
        } else {
            # via shifted toward the channel, clear of the gate pad on a narrow device
            set vy [expr {$kind eq "n" ? $coly - 0.1 : $coly + 0.1}]
            rect metal1 [expr {$colx - 0.13}] [expr {$vy - 0.2}] [expr {$colx + 0.13}] [expr {$vy + 0.2}]
            rect via1 [expr {$colx - 0.1}] [expr {$vy - 0.1}] [expr {$colx + 0.1}] [expr {$vy + 0.1}]
            rect metal2 [expr {$colx - 0.1}] [expr {$vy - 0.18}] [expr {$colx + 0.1}] [expr {$vy + 0.18}]
            terminal $net [expr {$kind eq "n" ? "nb" : "pt"}] $colx $vy
        }
    }
}
set right [expr {max($x(n), $x(p))}]

# RAILS
rect psd 0 0 $right $rail
rect psc 0.2 0.2 [expr {$right - 0.2}] [expr {$rail - 0.2}]
rect metal1 0 0 $right $rail
rect nsd 0 $y_vdd_bottom $right $y_vdd_top
rect nsc 0.2 [expr {$y_vdd_bottom + 0.2}] [expr {$right - 0.2}] [expr {$y_vdd_top - 0.2}]
rect metal1 0 $y_vdd_bottom $right $y_vdd_top
rect nwell -0.4 [expr {$pmos_bottom - 0.6}] [expr {$right + 0.4}] [expr {$y_vdd_top + 0.4}]

# CONNECTORS
# A net found in more than one channel is joined by a Metal4 column right of the rows.
set x_connector [expr {$right + 1.0}]
set joined {}
foreach net [concat $nets(nb) $nets(gn) $nets(gp) $nets(pt)] {
    if {$net in $joined || $net eq "in"} continue
    set found 0
    foreach channel {nb gn gp pt} {
        if {$net in $nets($channel)} { incr found }
    }
    if {$found > 1} { lappend joined $net }
}
foreach net [interleave $joined] {
    set connector($net) $x_connector
    set x_connector [expr {$x_connector + $connector_pitch}]
}
# in meets the coupling capacitor, so its column is the last one
set connector(in) $x_connector
set x_connector [expr {$x_connector + $connector_pitch}]

# TRACKS AND STUBS
foreach channel {nb gn gp pt} {
    foreach net $nets($channel) {
        set ty $track_y($channel,$net)
        set xs {}
        foreach t $terminals {
            lassign $t tnet tchannel tx tyy
            if {$tnet ne $net || $tchannel ne $channel} continue
            lappend xs $tx
            rect metal2 [expr {$tx - 0.1}] $tyy [expr {$tx + 0.1}] $ty
            via metal2 via2 metal3 $tx $ty
        }
        if {[info exists connector($net)]} {
            lappend xs $connector($net)
            via metal3 via3 metal4 $connector($net) $ty
        }
        if {$net in $ports} { lappend xs 0.3 }
        set half [expr {$track / 2.0}]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$ty - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$ty + $half}]
    }
}
foreach net [array names connector] {
    set ys {}
    foreach channel {nb gn gp pt} {
        if {$net in $nets($channel)} { lappend ys $track_y($channel,$net) }
    }
    set cx $connector($net)
    rect metal4 [expr {$cx - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$cx + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# COUPLING CAPACITOR
lassign [dict get $cap_pins outline] x1 y1 x2 y2
set cap_x [expr {$x_connector + 2.0 - $x1}]
set cap_y [expr {($y_vdd_top + 0) / 2.0}]
box values [u $cap_x] [u $cap_y] [u $cap_x] [u $cap_y]
getcell $cap_cell child 0 0 parent [u $cap_x] [u $cap_y]
identify couple
# bottom plate tab, outside the MIM, down to the in column
set in_y [tcl::mathfunc::min {*}[lmap c {gn gp} {set track_y($c,in)}]]
set tab_x [expr {$cap_x + $x1}]
rect metal5 [expr {$tab_x - 1.2}] [expr {$cap_y - 0.5}] [expr {$tab_x + 0.2}] [expr {$cap_y + 0.5}]
rect metal4 [expr {$connector(in) - 0.15}] [expr {$cap_y - 0.5}] [expr {$tab_x - 0.2}] [expr {$cap_y + 0.5}]
rect metal4 [expr {$connector(in) - 0.15}] $in_y [expr {$connector(in) + 0.15}] $cap_y
foreach dy {-0.25 0.25} {
    rect via4 [expr {$tab_x - 0.9}] [expr {$cap_y + $dy - 0.1}] [expr {$tab_x - 0.7}] [expr {$cap_y + $dy + 0.1}]
}
# TopMetal1 tab on the top plate for the rf_in label
set plate_edge [expr {$cap_x + $x2 - 0.8}]
rect metal6 $plate_edge [expr {$cap_y - 1.0}] [expr {$cap_x + $x2 + 2.0}] [expr {$cap_y + 1.0}]

# LABELS
proc port_label {net layer x y index} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $net c $layer
    port make $index
}
set index 1
foreach net $ports {
    switch $net {
        rf_in { port_label $net metal6 [expr {$cap_x + $x2 + 1.0}] $cap_y $index }
        vdd { port_label $net metal1 0.1 [expr {$y_vdd_bottom + $rail / 2.0}] $index }
        vss { port_label $net metal1 0.1 [expr {$rail / 2.0}] $index }
        default {
            foreach channel {gn gp nb pt} {
                if {$net in $nets($channel)} break
            }
            port_label $net metal3 0.4 $track_y($channel,$net) $index
        }
    }
    incr index
}

# benches set or probe these nets, so they keep their names in every extraction
box values [u $connector(in)] [u $cap_y] [u $connector(in)] [u $cap_y]
label in c metal4
# half a pitch above the lowest via, because Magic moves a label on a via to the via layer
foreach net {rep x1 x3} {
    set ys {}
    foreach channel {nb gn gp pt} {
        if {$net in $nets($channel)} { lappend ys $track_y($channel,$net) }
    }
    set y [expr {[tcl::mathfunc::min {*}$ys] + $pitch / 2.0}]
    box values [u $connector($net)] [u $y] [u $connector($net)] [u $y]
    label $net c metal4
}

# CHECK AND WRITE
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "pa_driver: [lindex [box values] 2] x [lindex [box values] 3] internal units, magic drc $errors"
puts [drc listall why]
file mkdir $output
gds write $output/pa_driver.gds
quit -noprompt
