# SIZES FROM THE SCHEMATIC
# The unit's fingers and the gate drivers are read from the cells, so a resized stage redraws alone.
proc instances {file} {
    set result {}
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set connections {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=([0-9.]+)u?} $word -> key value]} {
                dict set parameters $key $value
            } else {
                lappend connections $word
            }
        }
        lappend result [string tolower [lindex $words 0]] [lrange $connections 0 end-1] [lindex $connections end] $parameters
    }
    close $handle
    return $result
}
set root [expr {[info exists env(ROOT)] ? $env(ROOT) : "."}]
foreach {name connections model parameters} [instances $root/cells/pa_unit.spice] {
    set unit([string range $name 1 end]) $parameters
}
set switch_w [dict get $unit(switch) w]      ;# total width of the LV switch
set switch_nf [dict get $unit(switch) ng]
set cascode_w [dict get $unit(cascode) w]    ;# total width of the HV cascode
set cascode_nf [dict get $unit(cascode) ng]
set cascode_l [dict get $unit(cascode) l]

# COMMON-CENTROID PATTERN
# rows from the bottom, one letter a slot: group 3 (8 units), 2 (4), 1 (2), 0 (1), X dummy.
# Every row has a dummy at each end.
set pattern {
    {X 1 2 3 3 X}
    {X 3 0 3 2 X}
    {X 2 3 X 3 X}
    {X 3 3 2 1 X}
}
set ports {drain drv on code3 code2 code1 code0 vcasc vdd vss}

# GRID
set gap 0.6
set pitch 0.6
set track 0.3
set pad 0.36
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

# more cuts one above the other
proc via {lower cut upper x y {size 0} {cuts 1}} {
    global pad
    set half [expr {($size > 0 ? $size : $pad) / 2.0}]
    set extra [expr {($cuts - 1) * 0.23}]
    rect $lower [expr {$x - $half}] [expr {$y - $half - $extra}] [expr {$x + $half}] [expr {$y + $half + $extra}]
    rect $upper [expr {$x - $half}] [expr {$y - $half - $extra}] [expr {$x + $half}] [expr {$y + $half + $extra}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1 - $extra}] [expr {$x + 0.1}] [expr {$y + 0.1 + $extra}]
}

# from Metal1 up to the named metal, pads large enough for the minimum area
proc stack {x y top {cuts 1}} {
    foreach {lower cut upper} {metal1 via1 metal2 metal2 via2 metal3 metal3 via3 metal4 metal4 via4 metal5} {
        via $lower $cut $upper $x $y 0.4 $cuts
        if {$upper eq $top} break
    }
}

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

proc columns {p count} {
    set first [expr {[dict exists $p D] ? "D" : "D0"}]
    set second [expr {[dict exists $p S] ? "S" : "S1"}]
    lassign [dict get $p $first] x0 y0
    set step [expr {[lindex [dict get $p $second] 0] - $x0}]
    set result {}
    for {set i 0} {$i <= $count} {incr i} { lappend result [expr {$x0 + $i * $step}] }
    return [list $result $y0]
}

# GATE DRIVER DEVICES
# drain gate source columns: one finger is {d s}, more alternate from the source
set devices {}
set holds {}
foreach {name connections model parameters} [instances $root/cells/pa_stage.spice] {
    if {$model eq "cap_cmim"} {
        lappend holds [lindex $connections 0] [dict get $parameters w] [dict get $parameters l]
        continue
    }
    if {![string match sg13_lv_* $model]} continue
    lassign $connections drain gate source
    set nf [dict get $parameters ng]
    set cols {}
    if {$nf == 1} {
        set cols [list $drain $source]
    } else {
        for {set i 0} {$i <= $nf} {incr i} { lappend cols [expr {$i % 2 ? $drain : $source}] }
    }
    set kind [expr {[string match *pmos $model] ? "p" : "n"}]
    lappend devices [string range $name 1 end] $kind \
        [list w [expr {[dict get $parameters w] / $nf}] l [dict get $parameters l] nf $nf] $gate $cols
}

set mos_options {conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0}
foreach {name kind parameters gate columns} $devices {
    switch $kind {
        n { set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$parameters {*}$mos_options topc 1 botc 0] }
        p { set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$parameters {*}$mos_options topc 0 botc 1] }
    }
    set cells($name) $cell
    set pin($name) [pins $cell]
}
set switch_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w [expr {$switch_w / $switch_nf}] \
    l [dict get $unit(switch) l] nf $switch_nf {*}$mos_options topc 0 botc 1]
set cascode_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w [expr {$cascode_w / $cascode_nf}] \
    l $cascode_l nf $cascode_nf {*}$mos_options topc 1 botc 0]
set switch_pins [pins $switch_cell]
set cascode_pins [pins $cascode_cell]
foreach {net w l} $holds {
    set hold_cell($net) [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    set hold_pins($net) [pins $hold_cell($net)]
}

load pa_stage
units internal

# GATE DRIVERS, TWO ROWS WITH CHANNELS
proc row_extent {kind} {
    global devices pin
    set height 0
    foreach {name k parameters gate columns} $devices {
        if {$k ne $kind} continue
        lassign [dict get $pin($name) outline] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    return $height
}

set terminals {}
proc terminal {net channel x y} {
    global terminals
    lappend terminals [list $net $channel $x $y]
}

set channels {nb gn gp pt}
foreach channel $channels { set nets($channel) {} }
proc use {channel net} {
    global nets
    if {$net ni {vss vdd} && $net ni $nets($channel)} { lappend nets($channel) $net }
}
foreach {name kind parameters gate columns} $devices {
    switch $kind {
        n { use gn $gate; foreach net $columns { use nb $net } }
        p { use gp $gate; foreach net $columns { use pt $net } }
    }
}

# TRACK ORDER
# The code tracks lie together at one end of each channel, screened by the NAND stack nodes and
# vcasc. Beside a casc_b track each took 15 fF from a rail-to-rail edge, and at a turn-on at fast
# code2 rose 0.19 V over vdd.
proc codes_apart {list} {
    set first {}
    foreach net $list { if {[string match code* $net]} { lappend first $net } }
    foreach net $list { if {[string match nand*_mid $net] || $net eq "vcasc"} { lappend first $net } }
    return [concat $first [lmap net $list { expr {$net in $first ? [continue] : $net} }]]
}
foreach channel $channels { set nets($channel) [codes_apart $nets($channel)] }

foreach channel $channels {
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

set x(n) 1.0
set x(p) 1.0
foreach {name kind parameters gate columns} $devices {
    lassign [dict get $pin($name) outline] x1 y1 x2 y2
    set ox [expr {$x($kind) - $x1}]
    set oy [expr {$kind eq "n" ? $nmos_bottom - $y1 : $pmos_top - $y2}]
    box values [u $ox] [u $oy] [u $ox] [u $oy]
    getcell $cells($name) child 0 0 parent [u $ox] [u $oy]
    identify $name
    set x($kind) [expr {$x($kind) + $x2 - $x1 + $gap}]
    set p $pin($name)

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

    lassign [columns $p [expr {[llength $columns] - 1}]] xs cy
    foreach net $columns colx $xs {
        set colx [expr {$ox + $colx}]
        set coly [expr {$oy + $cy}]
        if {$net eq "vss"} {
            rect metal1 [expr {$colx - 0.13}] $rail [expr {$colx + 0.13}] $coly
        } elseif {$net eq "vdd"} {
            rect metal1 [expr {$colx - 0.13}] $coly [expr {$colx + 0.13}] $y_vdd_bottom
        } else {
            set vy [expr {$kind eq "n" ? $coly - 0.1 : $coly + 0.1}]
            rect metal1 [expr {$colx - 0.13}] [expr {$vy - 0.2}] [expr {$colx + 0.13}] [expr {$vy + 0.2}]
            rect via1 [expr {$colx - 0.1}] [expr {$vy - 0.1}] [expr {$colx + 0.1}] [expr {$vy + 0.1}]
            rect metal2 [expr {$colx - 0.1}] [expr {$vy - 0.18}] [expr {$colx + 0.1}] [expr {$vy + 0.18}]
            terminal $net [expr {$kind eq "n" ? "nb" : "pt"}] $colx $vy
        }
    }
}
set gates_right [expr {max($x(n), $x(p))}]

# UNIT ARRAY
# Each row from its base: drv track, substrate tie, switch (gates down), mid strap on Metal2,
# cascode (gates up), then the four cascode gate tracks.
set columns_count [llength [lindex $pattern 0]]
set array_x 1.0
set array_y [expr {$y_vdd_top + 2.0}]
lassign [dict get $switch_pins outline] sx1 sy1 sx2 sy2
lassign [dict get $cascode_pins outline] cx1 cy1 cx2 cy2
set slot_width [expr {$cx2 - $cx1 + 1.5}]
# casc3 runs next to the following row's drv track, because its hold capacitor is the largest.
# The extra 1.2 um between them cuts the coupling from drv further.
set row_pitch [expr {2.1 + $sy2 - $sy1 + 1.15 + $cy2 - $cy1 + 0.85 + 4 * $pitch + 1.2}]
lassign [columns $switch_pins $switch_nf] switch_columns switch_cy
lassign [columns $cascode_pins $cascode_nf] cascode_columns cascode_cy
lassign [dict get $switch_pins G] switch_gx switch_gy
lassign [dict get $cascode_pins G] cascode_gx cascode_gy
set array_right [expr {$array_x + $columns_count * $slot_width}]

set row 0
set units_done 0
set straps {}
foreach letters $pattern {
    set base [expr {$array_y + $row * $row_pitch}]
    set drv_y [expr {$base + 0.3}]
    set tie_y1 [expr {$base + 0.9}]
    set tie_y2 [expr {$base + 1.5}]
    set switch_oy [expr {$base + 2.1 - $sy1}]
    set mid_y [expr {$switch_oy + $sy2 + 0.55}]
    set cascode_oy [expr {$mid_y + 0.6 - $cy1}]
    set cascode_top [expr {$cascode_oy + $cy2}]
    set vss_y1 [expr {$base + 0.7}]
    set vss_y2 [expr {$switch_oy + $switch_cy + 1.0}]
    set drain_y1 [expr {$cascode_oy + $cascode_cy - 1.2}]
    set drain_y2 [expr {$cascode_oy + $cascode_cy + 1.2}]
    set casc_base [expr {$cascode_top + 0.85}]

    # substrate tie and the row's supply and drain straps
    rect psd $array_x $tie_y1 $array_right $tie_y2
    rect psc [expr {$array_x + 0.15}] [expr {$tie_y1 + 0.15}] [expr {$array_right - 0.15}] [expr {$tie_y2 - 0.15}]
    rect metal1 $array_x $tie_y1 $array_right $tie_y2
    rect metal4 [expr {$row == 0 ? -2.0 : $array_x}] $vss_y1 $array_right $vss_y2
    rect metal5 $array_x $drain_y1 $array_right $drain_y2
    lappend straps $vss_y1 $vss_y2 $drain_y1 $drain_y2

    set column 0
    foreach letter $letters {
        set x0 [expr {$array_x + $column * $slot_width}]
        set centre [expr {$x0 + $slot_width / 2.0}]
        incr column
        stack [expr {$x0 + 0.35}] [expr {($tie_y1 + $tie_y2) / 2.0}] metal4

        set switch_ox $centre
        box values [u $switch_ox] [u $switch_oy] [u $switch_ox] [u $switch_oy]
        getcell $switch_cell child 0 0 parent [u $switch_ox] [u $switch_oy]
        identify switch_${row}_$column
        box values [u $centre] [u $cascode_oy] [u $centre] [u $cascode_oy]
        getcell $cascode_cell child 0 0 parent [u $centre] [u $cascode_oy]
        identify cascode_${row}_$column

        # switch columns alternate vss and mid from the left
        set mids {}
        set i 0
        foreach colx $switch_columns {
            set colx [expr {$switch_ox + $colx}]
            set coly [expr {$switch_oy + $switch_cy}]
            # vias staggered, since neighbouring columns are closer than two via pads
            # Stacks and Via1 on the current path have two cuts a level. With one, the source
            # stacks alone were 13.5 ohm a unit, which a capacitance extraction does not see.
            if {$i % 2 == 0} {
                set vy [expr {$coly - 0.75}]
                rect metal1 [expr {$colx - 0.13}] [expr {$vy - 0.2}] [expr {$colx + 0.13}] [expr {$vy + 0.2}]
                stack $colx $vy metal4 2
            } else {
                set vy [expr {$coly + 0.5}]
                rect metal1 [expr {$colx - 0.13}] [expr {$vy - 0.2}] [expr {$colx + 0.13}] [expr {$vy + 0.2}]
                via metal1 via1 metal2 $colx $vy 0 2
                rect metal2 [expr {$colx - 0.1}] $vy [expr {$colx + 0.1}] $mid_y
                lappend mids $colx
            }
            incr i
        }
        # cascode columns alternate drain and mid from the left
        set i 0
        set drains {}
        foreach colx $cascode_columns {
            set colx [expr {$centre + $colx}]
            set coly [expr {$cascode_oy + $cascode_cy}]
            if {$i % 2 == 0} {
                rect metal1 [expr {$colx - 0.13}] [expr {$coly - 0.2}] [expr {$colx + 0.13}] [expr {$coly + 0.2}]
                stack $colx $coly metal4 2
                lappend drains $colx
            } else {
                set vy [expr {$coly - 0.1}]
                rect metal1 [expr {$colx - 0.13}] [expr {$vy - 0.2}] [expr {$colx + 0.13}] [expr {$vy + 0.2}]
                via metal1 via1 metal2 $colx $vy 0 2
                rect metal2 [expr {$colx - 0.1}] $mid_y [expr {$colx + 0.1}] $vy
                lappend mids $colx
            }
            incr i
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$mids] - 0.1}] [expr {$mid_y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$mids] + 0.1}] [expr {$mid_y + 0.15}]

        set sgx [expr {$switch_ox + $switch_gx}]
        set sgy [expr {$switch_oy + $switch_gy}]
        rect metal1 [expr {$sgx - 0.18}] [expr {$sgy + 0.08}] [expr {$sgx + 0.18}] [expr {$sgy - 0.34}]
        set sgy [expr {$sgy - 0.13}]
        set cgx [expr {$centre + $cascode_gx}]
        set cgy [expr {$cascode_oy + $cascode_gy}]
        rect metal1 [expr {$cgx - 0.18}] [expr {$cgy - 0.08}] [expr {$cgx + 0.18}] [expr {$cgy + 0.34}]
        set cgy [expr {$cgy + 0.13}]
        set pad_x1 [expr {[lindex $drains 0] - 0.3}]
        set pad_x2 [expr {[lindex $drains end] + 0.3}]

        if {$letter eq "X"} {
            # dummy: every terminal on vss, its drain pad tied down to the vss strap
            stack $sgx $sgy metal4
            stack $cgx $cgy metal4
            rect metal4 [expr {$x0 + 0.15}] $drain_y1 $pad_x2 [expr {$cgy + 0.18}]
            rect metal4 [expr {$x0 + 0.15}] $vss_y2 [expr {$x0 + 0.55}] $drain_y1
            continue
        }
        incr units_done
        rect metal4 $pad_x1 $drain_y1 $pad_x2 $drain_y2
        foreach colx $drains { via metal4 via4 metal5 $colx [expr {$drain_y1 + 0.4}] }
        via metal1 via1 metal2 $sgx $sgy
        rect metal2 [expr {$sgx - 0.1}] $drv_y [expr {$sgx + 0.1}] $sgy
        via metal2 via2 metal3 $sgx $drv_y
        lappend array_stubs(drv) [list $drv_y $sgx]
        via metal1 via1 metal2 $cgx $cgy
        set ty [expr {$casc_base + $letter * $pitch}]
        rect metal2 [expr {$cgx - 0.1}] $cgy [expr {$cgx + 0.1}] $ty
        via metal2 via2 metal3 $cgx $ty
        lappend array_stubs(casc$letter) [list $ty $cgx]
    }
    incr row
}
set array_top [expr {$array_y + $row * $row_pitch}]

# the gate drivers' rail joins row 0's vss strap on the left
rect metal4 -2.0 0 -1.4 [lindex $straps 1]
rect metal1 -2.0 0 0 $rail
stack -1.7 [expr {$rail / 2.0}] metal4

# GROUND AND DRAIN ON THE TOP METALS
# Every row's vss and drain straps rise through via arrays to TopMetal1 straps, which meet
# TopMetal2 spines over the end dummies on both sides: drain outside, vss inside. The vss bar
# over row 0 and the drain bar over row 3 join the two sides and carry the ports.
set spine 4.9
set overhang 3.0
set outer_left [expr {$array_x - $overhang}]
set outer_right [expr {$array_right + $overhang}]
set inner_left [expr {$array_x + $slot_width}]
set inner_right [expr {$array_right - $slot_width}]
set drain_spines [list $outer_left [expr {$outer_left + $spine}] [expr {$outer_right - $spine}] $outer_right]
set vss_spines [list [expr {$inner_left - $spine}] $inner_left $inner_right [expr {$inner_right + $spine}]]
set top_straps {}
foreach {vss_y1 vss_y2 drain_y1 drain_y2} $straps {
    set top_y1 [expr {$drain_y1 - 0.28}]
    set top_y2 [expr {$top_y1 + 4.0}]   ;# two rows of TopVia2
    lappend top_straps $vss_y1 $vss_y2 $top_y1 $top_y2

    # vss: Via4 in a band clear of the stacks' Via3, TopVia1 below it
    rect metal5 $array_x $vss_y1 $array_right $vss_y2
    rect metal6 [lindex $vss_spines 0] $vss_y1 [lindex $vss_spines 3] $vss_y2
    rect via4 [expr {$array_x + 0.3}] [expr {$vss_y2 - 1.2}] [expr {$array_right - 0.3}] [expr {$vss_y2 - 0.1}]
    rect via5 [expr {$inner_left + 0.4}] [expr {$vss_y1 + 0.32}] [expr {$inner_right - 0.4}] [expr {$vss_y2 - 1.3}]
    foreach {x1 x2} $vss_spines { rect via6 $x1 $vss_y1 $x2 $vss_y2 }

    # drain: TopVia1 above the drain pads' Via4
    rect metal6 $outer_left $top_y1 $outer_right $top_y2
    rect via5 [expr {$inner_left + 0.4}] [expr {$drain_y1 + 0.68}] [expr {$inner_right - 0.4}] [expr {$drain_y2 - 0.1}]
    foreach {x1 x2} $drain_spines { rect via6 $x1 $top_y1 $x2 $top_y2 }
}
lassign [lrange $top_straps 0 3] first_vss_y1 first_vss_y2 first_drain_y1 first_drain_y2
lassign [lrange $top_straps end-3 end] last_vss_y1 last_vss_y2 last_drain_y1 last_drain_y2
foreach {x1 x2} $vss_spines { rect metal7 $x1 $first_vss_y1 $x2 $last_vss_y2 }
foreach {x1 x2} $drain_spines { rect metal7 $x1 $first_drain_y1 $x2 $last_drain_y2 }
rect metal7 [lindex $vss_spines 0] $first_vss_y1 [lindex $vss_spines 3] $first_vss_y2
rect metal7 $outer_left $last_drain_y1 $outer_right $last_drain_y2

# RAILS OF THE GATE DRIVERS
set right [expr {max($gates_right, $array_right)}]
rect psd 0 0 $gates_right $rail
rect psc 0.2 0.2 [expr {$gates_right - 0.2}] [expr {$rail - 0.2}]
rect metal1 0 0 $gates_right $rail
rect nsd 0 $y_vdd_bottom $gates_right $y_vdd_top
rect nsc 0.2 [expr {$y_vdd_bottom + 0.2}] [expr {$gates_right - 0.2}] [expr {$y_vdd_top - 0.2}]
rect metal1 0 $y_vdd_bottom $gates_right $y_vdd_top
rect nwell -0.4 [expr {$pmos_bottom - 0.6}] [expr {$gates_right + 0.4}] [expr {$y_vdd_top + 0.4}]

# CONNECTORS
# Metal4 columns right of everything join a net's tracks in the gate drivers and the array.
# a track runs only from its row's leftmost stub of the net to the connector
foreach net [array names array_stubs] {
    set array_nets($net) [lsort -real -unique [lmap stub $array_stubs($net) {lindex $stub 0}]]
}
set x_connector [expr {$outer_right + 1.0}]
foreach net [concat code3 code2 code1 code0 vcasc drv casc3 casc2 casc1 casc0 $nets(nb) $nets(gn) $nets(gp) $nets(pt)] {
    if {[info exists connector($net)]} continue
    set ys {}
    foreach channel $channels {
        if {$net in $nets($channel)} { lappend ys $track_y($channel,$net) }
    }
    if {[info exists array_nets($net)]} { set ys [concat $ys $array_nets($net)] }
    if {[llength $ys] < 2 && $net ni $ports} continue
    set connector($net) $x_connector
    set connector_ys($net) $ys
    set x_connector [expr {$x_connector + $connector_pitch}]
}

foreach channel $channels {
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
        } elseif {$net in $ports} {
            lappend xs 0.3
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$ty - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$ty + 0.15}]
    }
}
foreach net [array names array_nets] {
    foreach ty $array_nets($net) {
        set start [tcl::mathfunc::min {*}[lmap stub [lsearch -all -inline -real -index 0 $array_stubs($net) $ty] {lindex $stub 1}]]
        rect metal3 [expr {$start - 0.15}] [expr {$ty - 0.15}] [expr {$connector($net) + 0.15}] [expr {$ty + 0.15}]
        via metal3 via3 metal4 $connector($net) $ty
    }
}

# HOLD CAPACITORS
# stacked right of the connectors: bottom plates on a Metal5 spine to the vss rail,
# top plates on TopMetal1 back to their cascode gate column
set cap_left [expr {$x_connector + 2.5}]
set cap_y [expr {$rail + 1.5}]
set spine_x 0
foreach {net w l} $holds {
    lassign [dict get $hold_pins($net) outline] x1 y1 x2 y2
    set spine_x [expr {max($spine_x, $cap_left + $x2 - $x1)}]
}
set spine_x [expr {$spine_x + 1.0}]
foreach {net w l} $holds {
    lassign [dict get $hold_pins($net) outline] x1 y1 x2 y2
    set ox [expr {$cap_left - $x1}]
    set oy [expr {$cap_y - $y1}]
    box values [u $ox] [u $oy] [u $ox] [u $oy]
    getcell $hold_cell($net) child 0 0 parent [u $ox] [u $oy]
    identify hold_$net
    rect metal5 [expr {$ox + $x2 - 0.1}] [expr {$oy - 0.5}] [expr {$spine_x + 0.1}] [expr {$oy + 0.5}]
    set cx $connector($net)
    rect metal6 [expr {$cx - 1.0}] [expr {$oy - 1.0}] [expr {$ox + $x1 + 0.8}] [expr {$oy + 1.0}]
    rect metal5 [expr {$cx - 0.6}] [expr {$oy - 0.6}] [expr {$cx + 0.6}] [expr {$oy + 0.6}]
    rect via5 [expr {$cx - 0.45}] [expr {$oy - 0.45}] [expr {$cx + 0.45}] [expr {$oy + 0.45}]
    via metal4 via4 metal5 $cx $oy
    lappend connector_ys($net) $oy
    set cap_y [expr {$cap_y + $y2 - $y1 + 2.0}]
}
rect metal5 $spine_x 0 [expr {$spine_x + 2.0}] [expr {$cap_y - 2.0}]
rect metal1 $right 0 [expr {$spine_x + 2.0}] $rail
rect metal1 $gates_right 0 $right $rail
stack [expr {$spine_x + 1.0}] [expr {$rail / 2.0}] metal5

foreach net [array names connector] {
    set cx $connector($net)
    set ys $connector_ys($net)
    set bottom [tcl::mathfunc::min {*}$ys]
    set top [expr {max([tcl::mathfunc::max {*}$ys], $bottom + 0.6)}]
    rect metal4 [expr {$cx - 0.15}] $bottom [expr {$cx + 0.15}] $top
}

# LABELS
proc port_label {net layer x y index} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $net c $layer
    port make $index
}
set index 1
foreach net $ports {
    switch $net {
        drain { port_label $net metal7 [expr {($array_x + $array_right) / 2.0}] [expr {($last_drain_y1 + $last_drain_y2) / 2.0}] $index }
        vdd { port_label $net metal1 0.1 [expr {$y_vdd_bottom + $rail / 2.0}] $index }
        vss { port_label $net metal7 [expr {($array_x + $array_right) / 2.0}] [expr {($first_vss_y1 + $first_vss_y2) / 2.0}] $index }
        default {
            if {[info exists connector($net)]} {
                port_label $net metal4 $connector($net) [lindex $connector_ys($net) 0] $index
            } else {
                foreach channel $channels { if {$net in $nets($channel)} break }
                port_label $net metal3 0.4 $track_y($channel,$net) $index
            }
        }
    }
    incr index
}

# CHECK AND WRITE
select top cell
drc style drc(full)
drc check
drc catchup
puts "pa_stage: $units_done units, magic drc [drc list count total]"
foreach {rule places} [drc listall why] { puts "  [llength $places] $rule [lindex $places 0]" }
file mkdir $output
gds write $output/pa_stage.gds
quit -noprompt
