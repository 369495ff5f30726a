source [file join [file dirname [info script]] lib.tcl]
set lay::pitch 1.2
set lay::spacing 1.6

lay::begin fida

# LOGIC ROWS
set logic_n {
    {sg13_lv_nmos 0.5 0.13 1 AMPB AMP VSS}
    {sg13_lv_nmos 0.5 0.13 1 CHEN AMP VSS}
    {sg13_lv_nmos 0.5 0.13 1 CHEN A2 VSS}
    {sg13_lv_nmos 0.5 0.13 1 CHB CHEN VSS}
    {sg13_lv_nmos 0.5 0.13 1 CH CHB VSS}
    {sg13_lv_nmos 0.5 0.13 1 AMPEN AMPB VSS}
    {sg13_lv_nmos 0.5 0.13 1 AMPEN CH VSS}
    {sg13_lv_nmos 0.5 0.13 1 AB AMPEN VSS}
    {sg13_lv_nmos 0.5 0.13 1 A AB VSS}
    {sg13_lv_nmos 0.5 0.13 1 AB2 A VSS}
    {sg13_lv_nmos 0.5 0.13 1 A2 AB2 VSS}
    {sg13_lv_nmos 1 0.13 1 RB CH VSS}
    {sg13_lv_nmos 1 0.13 1 BK0 BANK0 RB}
    {sg13_lv_nmos 1 0.13 1 BK1 BANK1 RB}
    {sg13_lv_nmos 1.5 0.13 1 BK2 BANK2 RB}
    {sg13_lv_nmos 1 0.13 2 BK3 BANK3 RB}
    {sg13_lv_nmos 1.5 0.13 3 BK4 BANK4 RB}
    {sg13_lv_nmos 2 0.13 4 BK5 BANK5 RB}
}
set logic_p {
    {sg13_lv_pmos 1 0.13 1 AMPB AMP VDD}
    {sg13_lv_pmos 2 0.13 1 R1 AMP VDD}
    {sg13_lv_pmos 2 0.13 1 CHEN A2 R1}
    {sg13_lv_pmos 1 0.13 1 CHB CHEN VDD}
    {sg13_lv_pmos 1 0.13 1 CH CHB VDD}
    {sg13_lv_pmos 2 0.13 1 R2 AMPB VDD}
    {sg13_lv_pmos 2 0.13 1 AMPEN CH R2}
    {sg13_lv_pmos 1 0.13 1 AB AMPEN VDD}
    {sg13_lv_pmos 1 0.13 1 A AB VDD}
    {sg13_lv_pmos 1 0.13 1 AB2 A VDD}
    {sg13_lv_pmos 1 0.13 1 A2 AB2 VDD}
    {sg13_lv_pmos 0.5 0.13 1 BK0 BANK0 RT}
    {sg13_lv_pmos 0.5 0.13 1 BK1 BANK1 RT}
    {sg13_lv_pmos 0.5 0.13 1 BK2 BANK2 RT}
    {sg13_lv_pmos 0.5 0.13 1 BK3 BANK3 RT}
    {sg13_lv_pmos 0.5 0.13 1 BK4 BANK4 RT}
    {sg13_lv_pmos 0.5 0.13 1 BK5 BANK5 RT}
    {sg13_lv_pmos 2 0.13 1 RT CHB VDD}
}

set y [lay::channel sd_logic_n 0 19]
lay::mosrow 0 $y VSS g_logic_n sd_logic_n $logic_n
set y [lay::channel g_logic_n [expr {$y + [lay::rowheight $logic_n] + 0.3}] 17]
set y [lay::channel sd_logic_p [expr {$y + 0.5}] 19]
set rows [lay::mosrow 0 $y VDD g_logic_p sd_logic_p $logic_p 1.0]
set y [lay::channel g_logic_p [expr {$y + [lay::rowheight $logic_p] + 0.3}] 17]
set y [lay::channel core_below [expr {$y + 0.3}] 6]

# AMPLIFIER CORE
# The n row stands on its own strap levels and turns its gates up; the p row above is
# flipped, so that both inverter gates meet in the band between the rows. GP and GN stay in
# that band, and the input and reset switches are flipped into it too. INP and INN leave on
# Metal2 at the outer ends, clear of the gate straps.
set gap 0.6
set base [expr {$y + 2.6}]
proc width {model width length fingers} {
    lassign [lay::cellbox [lay::device $model w $width l $length nf $fingers]] llx lly urx ury
    return [expr {$urx - $llx}]
}
# The core stands at the right end of the logic rows, next to the spines that bring it the
# enable signals, so that A2 and AB2 stay short and the amplifier starts on a sharp edge.
set wide [width sg13_lv_pmos 2 0.3 10]
set span [expr {2.0 * ($wide + $gap) + [width sg13_lv_pmos 2 0.13 4] + 8.0}]
set centre(pp) [expr {$rows - $span + $wide / 2.0}]
set centre(ampp) [expr {$centre(pp) + $wide / 2.0 + $gap + [width sg13_lv_pmos 2 0.13 4] / 2.0}]
set centre(pn) [expr {2.0 * $centre(ampp) - $centre(pp)}]
set n {}
foreach {name model width length fingers flip anchor} {
    np sg13_lv_nmos 2 0.3 5 0 pp
    eq sg13_lv_nmos 1 0.3 1 1 ampp
    nn sg13_lv_nmos 2 0.3 5 0 pn
    isn sg13_lv_nmos 2 0.3 1 1 np
    isp sg13_lv_nmos 2 0.3 1 1 nn
    ampn sg13_lv_nmos 2 0.13 2 0 isp
} {
    set size [width $model $width $length $fingers]
    switch $name {
        isn {set x [expr {[dict get $n np left] - $gap - $size}]}
        isp {set x [expr {[dict get $n nn right] + $gap}]}
        ampn {set x [expr {[dict get $n isp right] + $gap}]}
        default {set x [expr {$centre($anchor) - $size / 2.0}]}
    }
    dict set n $name [lay::mos $model $width $length $fingers $x $base $flip]
}
set gn_y [dict get $n np gate]
set in_y [expr {$gn_y + 0.7}]
set low1 [expr {$base - 0.7}]
set low2 [expr {$base - 1.4}]

# n straps below
lay::tap [dict get $n np] [lay::even 5] $low1
lay::tap [dict get $n np] [lay::odd 5] $low2
lay::tap [dict get $n nn] [lay::odd 5] $low1
lay::tap [dict get $n nn] [lay::even 5] $low2
lay::tap [dict get $n ampn] {0 2} $low1
lay::tap [dict get $n ampn] {1} $low2
set strip(np) [dict get $n np strips]
set strip(nn) [dict get $n nn strips]
set strip(ampn) [dict get $n ampn strips]
lay::hwire m2 [expr {[lindex $strip(np) 0] - 0.15}] [expr {[lindex $strip(ampn) 2] + 0.15}] $low1 0.4
lay::hwire m2 [expr {[lindex $strip(np) 1] - 0.15}] [expr {[lindex $strip(np) 5] + 0.15}] $low2 0.4
lay::hwire m2 [expr {[lindex $strip(nn) 0] - 0.15}] [expr {[lindex $strip(nn) 4] + 0.15}] $low2 0.4
lay::hwire m2 [expr {[lindex $strip(ampn) 1] - 0.25}] [expr {[lindex $strip(ampn) 1] + 0.25}] $low2 0.4

# gate band
set strip(isn) [dict get $n isn strips]
set strip(eq) [dict get $n eq strips]
set strip(isp) [dict get $n isp strips]
lay::tap [dict get $n isn] {1} $gn_y
lay::tap [dict get $n eq] {0 1} $gn_y
lay::tap [dict get $n isp] {0} $gn_y
lay::tap [dict get $n isn] {0} $in_y
lay::tap [dict get $n isp] {1} $in_y
lay::hwire m2 [expr {[lindex $strip(isn) 1] - 0.15}] [expr {[lindex $strip(eq) 0] + 0.15}] $gn_y 0.3
lay::hwire m2 [expr {[lindex $strip(eq) 1] - 0.15}] [expr {[lindex $strip(isp) 0] + 0.15}] $gn_y 0.3
set inn_x [expr {[dict get $n isn left] - 1.0}]
set inp_x [expr {[dict get $n ampn right] + 1.0}]
lay::hwire m2 $inn_x [expr {[lindex $strip(isn) 0] + 0.15}] $in_y 0.4
lay::hwire m2 [expr {[lindex $strip(isp) 1] - 0.15}] $inp_x $in_y 0.4

# p row, flipped
set pbase [expr {$in_y + 0.45}]
set p {}
foreach {name length fingers} {pp 0.3 10 ampp 0.13 4 pn 0.3 10} {
    set x [expr {$centre($name) - [width sg13_lv_pmos 2 $length $fingers] / 2.0}]
    dict set p $name [lay::mos sg13_lv_pmos 2 $length $fingers $x $pbase 1]
}
set ptop [dict get $p pp top]
set high1 [expr {$ptop + 0.7}]
set high2 [expr {$ptop + 1.4}]
lay::tap [dict get $p pp] [lay::even 10] $high1
lay::tap [dict get $p pp] [lay::odd 10] $high2
lay::tap [dict get $p ampp] [lay::even 4] $high1
lay::tap [dict get $p ampp] [lay::odd 4] $high2
lay::tap [dict get $p pn] [lay::even 10] $high1
lay::tap [dict get $p pn] [lay::odd 10] $high2
set strip(pp) [dict get $p pp strips]
set strip(ampp) [dict get $p ampp strips]
set strip(pn) [dict get $p pn strips]
lay::hwire m2 [expr {[lindex $strip(pp) 0] - 0.15}] [expr {[lindex $strip(pn) 10] + 0.15}] $high1 0.4
lay::hwire m2 [expr {[lindex $strip(pp) 1] - 0.15}] [expr {[lindex $strip(pp) 9] + 0.15}] $high2 0.4
lay::hwire m2 [expr {[lindex $strip(ampp) 1] - 0.15}] [expr {[lindex $strip(ampp) 3] + 0.15}] $high2 0.4
lay::hwire m2 [expr {[lindex $strip(pn) 1] - 0.15}] [expr {[lindex $strip(pn) 9] + 0.15}] $high2 0.4

# gates of the p row down to the band
set pgate [dict get $p pp gate]
set gnx [expr {[dict get $n np x]}]
set gpx [expr {[dict get $n nn x]}]
lay::vwire m2 $gnx $gn_y $pgate 0.3
lay::vwire m2 $gpx $gn_y $pgate 0.3

# outputs from the n straps up to the p straps
foreach {net side column} {OUTP np 3 OUTN nn 2} {
    set ox [lindex $strip($side) $column]
    lay::centred via2 $ox $low2 0.2 0.2
    lay::centred via2 $ox $high2 0.2 0.2
    lay::vwire m3 $ox [expr {$low2 - 0.26}] [expr {$high2 + 0.26}] 0.3
    set out($net) $ox
}

# body ties
set left [expr {min([dict get $n isn left], [dict get $p pp left]) - 0.4}]
set right [expr {max([dict get $n ampn right], [dict get $p pn right]) + 0.4}]
set tie_n [expr {$low2 - 0.75}]
set tie_p [expr {$high2 + 0.75}]
lay::rect psc $left [expr {$tie_n - 0.15}] $right [expr {$tie_n + 0.15}]
lay::rect nsc $left [expr {$tie_p - 0.15}] $right [expr {$tie_p + 0.15}]
lay::rect nwell [expr {$left - 0.3}] [expr {$pbase + 0.06}] [expr {$right + 0.3}] [expr {$tie_p + 0.45}]

# Each gate strap gets a full Metal2 bar over the stubs of its contacts, so that straps and
# vias that land on it leave no notch.
foreach device [concat [dict values $n] [dict values $p]] {
    set strips [dict get $device strips]
    lay::hwire m2 [expr {[lindex $strips 0] - 0.2}] [expr {[lindex $strips end] + 0.2}] [dict get $device gate] 0.29
}

# exits
proc exit_m3 {net channel x y} {
    lay::centred via2 $x $y 0.2 0.2
    lay::centred m3 $x $y 0.3 0.52
    lay::terminal $net $channel $x $y m3
}
proc exit_tie {net channel x y} {
    lay::via via1 $x $y {0.3 0.3} {0.3 0.52}
    exit_m3 $net $channel $x $y
}
exit_m3 A core_below [dict get $n isn x] [dict get $n isn gate]
exit_m3 A core_below [dict get $n isp x] [dict get $n isp gate]
exit_m3 CH core_below [dict get $n eq x] [dict get $n eq gate]
exit_m3 A2 core_below [lindex $strip(ampn) 2] [dict get $n ampn gate]
exit_m3 RB core_below [lindex $strip(ampn) 1] $low2
exit_tie VSS core_below [expr {$left + 0.4}] $tie_n
exit_m3 AB2 caps [lindex $strip(ampp) 2] $pgate
exit_m3 RT caps [lindex $strip(ampp) 1] $high2
exit_tie VDD caps [expr {$left + 0.4}] $tie_p
set y [expr {$tie_p + 0.8}]

# RESERVOIR AND TRIM BANK
# Ca and the six bank bits are 143 units of 7.3 um, planned in 13 columns of 11 and filled
# column by column from the bottom. Each run of one net in a column is a single plate of
# that many units' area, because a cap_cmim is a subcircuit with its own 55 mohm node, and
# 143 of them made every transient several times slower. Every top plate is RT on
# TopMetal1; each bottom plate drops to a Metal3 line of its own net in its column.
set fill {}
foreach {net count} {RB 33 BK5 49 BK4 31 BK3 15 BK2 9 BK1 4 BK0 2} {
    lappend fill {*}[lrepeat $count $net]
}
set columns 13
set rows_each 11
set size 7.3
set half [expr {$size / 2.0}]
set pitch [expr {$size + 2.2}]
set y [lay::channel caps [expr {$y + 0.3}] 12]
set left 0.0
set bottom [expr {$y + 12.0}]
set plates {}
for {set column 0} {$column < $columns} {incr column} {
    set plan [lrange $fill [expr {$column * $rows_each}] [expr {($column + 1) * $rows_each - 1}]]
    set nets [lsort -unique $plan]
    set cx [expr {$left + $half + 0.6 + $column * $pitch}]
    set row 0
    set previous {}
    while {$row < [llength $plan]} {
        set net [lindex $plan $row]
        set count 1
        while {[lindex $plan [expr {$row + $count}]] eq $net} {
            incr count
        }
        set length [expr {$count * $size}]
        set low [expr {$bottom + 0.6 + $row * $pitch}]
        lay::place [lay::device cap_cmim w $size l $length] $cx [expr {$low + $length / 2.0}]
        set lx [expr {$cx - $half + 0.3 + 0.6 * [lsearch $nets $net]}]
        set ly [expr {$low - 0.3}]
        lay::via via4 $lx $ly
        lay::via via3 $lx $ly
        lay::terminal $net caps $lx $ly m3
        if {$previous ne {}} {
            lay::rect m6 [expr {$cx - 1.0}] [expr {$previous - 0.2}] [expr {$cx + 1.0}] [expr {$low + 0.2}]
        }
        set previous [expr {$low + $length}]
        dict set plates $column $row [list $low [expr {$low + $length}]]
        incr row $count
    }
}

# Neighbouring columns are strapped on every row where both plates span the strap.
proc spans {plates column y} {
    dict for {row extent} [dict get $plates $column] {
        lassign $extent low high
        if {$low <= $y - 1.0 && $high >= $y + 1.0} {
            return 1
        }
    }
    return 0
}
for {set column 0} {$column < $columns - 1} {incr column} {
    set cx [expr {$left + $half + 0.6 + $column * $pitch}]
    for {set row 0} {$row < $rows_each} {incr row} {
        set cy [expr {$bottom + $half + 0.6 + $row * $pitch}]
        if {[spans $plates $column $cy] && [spans $plates [expr {$column + 1}] $cy]} {
            lay::rect m6 [expr {$cx + $half - 0.2}] [expr {$cy - 1.0}] [expr {$cx + $pitch - $half + 0.2}] [expr {$cy + 1.0}]
        }
    }
}
# RT leaves the bottom row at the right of four columns, clear of the bottom-plate lines.
foreach column {2 5 7 10} {
    set cx [expr {$left + $half + 0.6 + $column * $pitch + $half - 1.0}]
    set py [expr {$bottom - 1.6}]
    lay::rect m6 [expr {$cx - 1.0}] [expr {$py - 0.82}] [expr {$cx + 1.0}] [expr {$bottom + 1.0}]
    lay::via via5 $cx $py
    lay::via via4 $cx $py
    lay::via via3 $cx $py
    lay::terminal RT caps $cx $py m3
}

# WIRING AND PORTS
set ports {VDD VSS INP INN AMP BANK5 BANK4 BANK3 BANK2 BANK1 BANK0 OUTP OUTN}
# The capacitor nets' spines pass beside the array's column lines, the others close to the rows.
set spines [lay::route [expr {$rows + 2.5}] $ports {} {RT RB BK0 BK1 BK2 BK3 BK4 BK5} [expr {[lindex [lay::cellbox_now] 2] + 3.0}]]
set number 1
foreach port $ports {
    switch $port {
        INP {lay::pin INP m2 $inp_x $in_y $number}
        INN {lay::pin INN m2 $inn_x $in_y $number}
        OUTP {lay::pin OUTP m3 $out(OUTP) [expr {($low2 + $high2) / 2.0}] $number}
        OUTN {lay::pin OUTN m3 $out(OUTN) [expr {($low2 + $high2) / 2.0}] $number}
        default {
            lassign [dict get $spines $port] spine low
            lay::pin $port m3 $spine [expr {$low + 0.1}] $number
        }
    }
    incr number
}

select top cell
gds write build/layout/fida.gds
quit -noprompt
