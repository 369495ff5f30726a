source [file join [file dirname [info script]] lib.tcl]

# MIM PINS
# The bottom plate drops from its Metal5 border to Metal3; the top plate leaves on TopMetal1
# past the bottom plate and comes down through TopVia1 beside it.
proc mim_pins {cx cy half top bottom channel} {
    set by [expr {$cy - $half + 0.3}]
    lay::via via4 [expr {$cx - 5.0}] $by
    lay::via via3 [expr {$cx - 5.0}] $by
    lay::terminal $bottom $channel [expr {$cx - 5.0}] $by m3
    set ty [expr {$cy - $half - 0.6 - 1.0 - 0.82}]
    lay::rect m6 [expr {$cx + 4.0}] [expr {$ty - 0.82}] [expr {$cx + 6.0}] [expr {$cy - $half + 2.0}]
    lay::via via5 [expr {$cx + 5.0}] $ty
    lay::via via4 [expr {$cx + 5.0}] $ty
    lay::via via3 [expr {$cx + 5.0}] $ty
    lay::terminal $top $channel [expr {$cx + 5.0}] $ty m3
}

# A cell of one n row, two p rows side by side (the second in its own well on well) and a
# MIM capacitor above them. Returns the spines of the ports.
proc pump_cell {name n p pwell well size top bottom ports} {
    lay::begin $name
    set y [lay::channel sd_n 0 9]
    lay::mosrow 0 $y VSS g_n sd_n $n
    set y [lay::channel g_n [expr {$y + [lay::rowheight $n] + 0.3}] 5]
    set y [lay::channel sd_p [expr {$y + 0.6}] 9]
    set end [lay::mosrow 0 $y VDD g_p sd_p $p]
    lay::mosrow [expr {$end + 5.0}] $y $well g_p sd_p $pwell
    set height [expr {max([lay::rowheight $p], [lay::rowheight $pwell])}]
    set y [lay::channel g_p [expr {$y + $height + 0.6}] 5]
    set y [lay::channel caps [expr {$y + 0.3}] 3]
    set half [expr {$size / 2.0 + 0.6}]
    set cx $half
    set cy [expr {$y + 1.0 + 1.64 + 1.0 + $half}]
    lay::place [lay::device cap_cmim w $size l $size] $cx $cy
    mim_pins $cx $cy $half $top $bottom caps
    set right [expr {max(2.0 * $half, [lindex [lay::cellbox_now] 2])}]
    return [lay::route [expr {$right + 1.5}] $ports 0]
}

set spines(bootstrap_switch) [pump_cell bootstrap_switch {
    {sg13_lv_nmos 1 0.13 1 BB ONB VSS}
    {sg13_lv_nmos 2 0.13 1 GATE VDD GM}
    {sg13_lv_nmos 2 0.13 1 GM ONB VSS}
    {sg13_lv_nmos 2 0.13 1 IN GATE BB}
    {sg13_lv_nmos 0.5 0.13 1 Z GATE BB}
    {sg13_lv_nmos 0.5 0.13 1 Z ON BB}
    {sg13_lv_nmos 0.5 0.13 1 ONB ON VSS}
} {
    {sg13_lv_pmos 0.5 0.13 1 Z ON VDD}
    {sg13_lv_pmos 1 0.13 1 ONB ON VDD}
} {
    {sg13_lv_pmos 2 0.13 1 BT GATE VDD}
    {sg13_lv_pmos 2 0.13 2 GATE Z BT}
} BT 20 BT BB {VDD VSS IN ON GATE}]

set spines(gate_booster) [pump_cell gate_booster {
    {sg13_lv_nmos 0.5 0.13 1 ONB ON VSS}
    {sg13_lv_nmos 1 0.13 1 CB ONB VSS}
    {sg13_lv_nmos 2 0.13 1 VCM GATE CB}
    {sg13_lv_nmos 1 0.13 1 PG ON CB}
    {sg13_lv_nmos 1 0.13 1 GATE VDD GM}
    {sg13_lv_nmos 1 0.13 1 GM ONB VSS}
} {
    {sg13_lv_pmos 1 0.13 1 ONB ON VDD}
    {sg13_lv_pmos 0.5 0.13 1 PG ON VDD}
} {
    {sg13_lv_pmos 1 0.13 1 CT GATE VDD}
    {sg13_lv_pmos 2 0.13 1 GATE PG CT}
} CT 16 CT CB {VDD VSS VCM ON GATE}]

# The capacitor nets run far in the top level, so its tracks and spines are spread further.
set lay::pitch 1.2
set lay::spacing 2.0
lay::begin fir_network

# BOOTSTRAP AND BOOSTER CELLS
# Each cell's ports come down on its Metal3 spines into the channel below the cell. The first
# entry of instances names the ports, the others the nets that each copy joins.
proc place_cells {cell x y channel instances} {
    global spines
    lassign [lay::cellbox $cell] llx lly urx ury
    foreach nets [lrange $instances 1 end] {
        set x [expr {$x - $llx}]
        lay::place $cell $x $y
        foreach port [lindex $instances 0] net $nets {
            lassign [dict get $spines($cell) $port] spine
            lay::terminal $net $channel [expr {$x + $spine}] $y m3
        }
        set x [expr {$x + $urx + 2.0}]
    }
    return [expr {$y + $ury - $lly}]
}

set y [lay::channel boost 0 12]
set y [place_cells gate_booster 0 [expr {$y + 0.3}] boost {
    {VDD VSS VCM ON GATE}
    {VDD VSS VCM PH1 G1}
    {VDD VSS VCM PH2 G2}
    {VDD VSS VCM PH3 G3}
    {VDD VSS VCM PH4 G4}
}]
set y [lay::channel boot [expr {$y + 0.6}] 12]
set y [place_cells bootstrap_switch 0 [expr {$y + 0.3}] boot {
    {VDD VSS IN ON GATE}
    {VDD VSS R1P PH5 G5R1P}
    {VDD VSS DP PH5 G5DP}
    {VDD VSS DN PH5 G5DN}
    {VDD VSS R1N PH5 G5R1N}
}]

# SWITCHES
# The P half mirrors the N half here; the routing channels above do not mirror.
set switches {
    {sg13_lv_nmos 1 0.13 1 R1P G5R1P TOPP}
    {sg13_lv_nmos 1 0.13 1 R1N VSS TOPP}
    {sg13_lv_nmos 1 0.13 1 DP VSS TOPP}
    {sg13_lv_nmos 1 0.13 1 DN G5DN TOPP}
    {sg13_lv_nmos 1 0.13 1 DP G1 VCM}
    {sg13_lv_nmos 1 0.13 1 DP G2 R2P}
    {sg13_lv_nmos 1 0.13 1 R1P G3 VCM}
    {sg13_lv_nmos 1 0.13 1 R2P G3 VCM}
    {sg13_lv_nmos 1 0.13 1 FIDAP G3 VCM}
    {sg13_lv_nmos 1 0.13 1 FIDAP G4 R1P}
    {sg13_lv_nmos 1 0.13 1 FIDAP G4 R2P}
    {sg13_lv_nmos 1 0.13 1 FIDAN G4 R2N}
    {sg13_lv_nmos 1 0.13 1 FIDAN G4 R1N}
    {sg13_lv_nmos 1 0.13 1 FIDAN G3 VCM}
    {sg13_lv_nmos 1 0.13 1 R2N G3 VCM}
    {sg13_lv_nmos 1 0.13 1 R1N G3 VCM}
    {sg13_lv_nmos 1 0.13 1 DN G2 R2N}
    {sg13_lv_nmos 1 0.13 1 DN G1 VCM}
    {sg13_lv_nmos 1 0.13 1 DP G5DP TOPN}
    {sg13_lv_nmos 1 0.13 1 DN VSS TOPN}
    {sg13_lv_nmos 1 0.13 1 R1P VSS TOPN}
    {sg13_lv_nmos 1 0.13 1 R1N G5R1N TOPN}
}
set y [lay::channel sd_switch [expr {$y + 0.6}] 14]
lay::mosrow 0 $y VSS g_switch sd_switch $switches 1.0
set y [lay::channel g_switch [expr {$y + [lay::rowheight $switches] + 0.3}] 10]

# RESIDUE AND DELAY CAPACITOR ARRAY
# Every unit is the CDAC unit. Columns of one net share a TopMetal1 strip, and the P columns
# mirror the N columns about the middle, so that each capacitor's centroid is the array's.
# Each column leaves through one TopVia2 on its lowest unit and a TopMetal2 line over the
# dummy ring. Slots left over at the column ends are dummies, and a TopMetal1 frame ties
# them and the ring to the Metal5 sheet of bottom plates (VSS).
set half {R1P R1N R2P R2N DP DN DN DP R2N R2P R1N R1P}
set partner {R1P R1N R1N R1P R2P R2N R2N R2P DP DN DN DP}
set columns $half
for {set column 12} {$column < 24} {incr column} {
    lappend columns [dict get $partner [lindex $half [expr {23 - $column}]]]
}
set units {14 14 15 15 15 15 14 14 14 14 14 14 14 14 14 14 14 14 15 15 15 15 14 14}
set slots 15
set pitch 4.1

set y [lay::channel caps [expr {$y + 0.6}] 8]
set ax 4.0
set ay [expr {$y + 1.0 + 4.02 + 0.5}]
set last [expr {($slots + 1) * $pitch}]
set unit [lay::device cap_cmim w 2 l 2]
for {set i 0} {$i < 26} {incr i} {
    for {set j 0} {$j < $slots + 2} {incr j} {
        lay::place $unit [expr {$ax + $i * $pitch}] [expr {$ay + $j * $pitch}]
    }
}
set right [expr {$ax + 25 * $pitch}]
lay::rect m5 [expr {$ax - 3.5}] [expr {$ay - 2.2}] [expr {$right + 3.5}] [expr {$ay + $last + 3.5}]
foreach fy [list $ay [expr {$ay + $last}]] {
    lay::rect m6 [expr {$ax - 3.32}] [expr {$fy - 0.82}] [expr {$right + 3.32}] [expr {$fy + 0.82}]
    lay::via via5 [expr {$ax - 2.5}] $fy
    lay::via via5 [expr {$right + 2.5}] $fy
}
foreach fx [list $ax $right] {
    lay::rect m6 [expr {$fx - 0.82}] $ay [expr {$fx + 0.82}] [expr {$ay + $last}]
}
lay::via via4 [expr {$ax - 2.5}] [expr {$ay - 1.6}]
lay::via via3 [expr {$ax - 2.5}] [expr {$ay - 1.6}]
lay::terminal VSS caps [expr {$ax - 2.5}] [expr {$ay - 1.6}] m3

for {set column 0} {$column < 24} {incr column} {
    set net [lindex $columns $column]
    set count [lindex $units $column]
    set spare [expr {$slots - $count}]
    set below [expr {$column < 12 ? $spare / 2 : ($spare + 1) / 2}]
    set cx [expr {$ax + ($column + 1) * $pitch}]
    set first [expr {$ay + ($below + 1) * $pitch}]
    set top [expr {$first + ($count - 1) * $pitch}]
    lay::rect m6 [expr {$cx - 0.82}] [expr {$first - 0.82}] [expr {$cx + 0.82}] [expr {$top + 0.82}]
    if {$below > 0} {
        lay::rect m6 [expr {$cx - 0.82}] $ay [expr {$cx + 0.82}] [expr {$first - $pitch + 0.82}]
    }
    if {$top + $pitch < $ay + $last} {
        lay::rect m6 [expr {$cx - 0.82}] [expr {$top + $pitch - 0.82}] [expr {$cx + 0.82}] [expr {$ay + $last}]
    }
    set t2 [expr {$ay - 6.02}]
    set t1 [expr {$ay - 4.02}]
    lay::via via6 $cx $first
    lay::via via6 $cx $t2
    lay::rect m7 [expr {$cx - 1.0}] $t2 [expr {$cx + 1.0}] $first
    lay::rect m6 [expr {$cx - 1.0}] [expr {$t2 - 1.0}] [expr {$cx + 1.0}] [expr {$t1 + 0.82}]
    lay::via via5 $cx $t1
    lay::via via4 $cx $t1
    lay::via via3 $cx $t1
    lay::terminal $net caps $cx $t1 m3
}

# WIRING AND PORTS
set ports {VDD VSS VCM TOPP TOPN PH1 PH2 PH3 PH4 PH5 FIDAP FIDAN}
set routed [lay::route [expr {[lindex [lay::cellbox_now] 2] + 3.0}] $ports]
set number 1
foreach port $ports {
    lassign [dict get $routed $port] spine low
    lay::pin $port m3 $spine [expr {$low + 0.1}] $number
    incr number
}

select top cell
gds write build/layout/fir_network.gds
quit -noprompt
