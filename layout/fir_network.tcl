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

# Each cell's ports come down on its Metal3 spines into the channel below the cell, or with
# flip set the cell is turned upside down and they go up into the channel above it. The
# first entry of instances names the ports, the others the nets that each copy joins.
# Returns the left edge of each copy.
proc place_cells {cell x y channel instances {flip 0}} {
    global spines
    lassign [lay::cellbox $cell] llx lly urx ury
    set lefts {}
    foreach nets [lrange $instances 1 end] {
        set x [expr {$x - $llx}]
        if {$flip} {
            set y0 [lay::snap [expr {$y + $ury}]]
            box [lay::snap $x]um ${y0}um [lay::snap $x]um ${y0}um
            getcell $cell v child 0 0 parent [lay::snap $x]um ${y0}um
            set edge [expr {$y + $ury - $lly}]
        } else {
            lay::place $cell $x $y
            set edge $y
        }
        lappend lefts $x
        foreach port [lindex $instances 0] net $nets {
            lassign [dict get $spines($cell) $port] spine
            lay::terminal $net $channel [expr {$x + $spine}] $edge m3
        }
        set x [expr {$x + $urx + 2.0}]
    }
    return $lefts
}

# x at which a one-device row starts, so that the device's gate strap lies at gatex
proc row_start {entry gatex} {
    lassign $entry model width length fingers
    set cell [lay::device $model w $width l $length nf $fingers]
    lassign [lay::fingers $cell $length $fingers] pitch first bottom pad bbox
    return [expr {$gatex - ([lindex $pad 0] - [lindex $bbox 0])}]
}

# name of a net of the TOPP half in its flipped copy
proc mirrored {net} {
    set pairs {R1P R1N R1N R1P R2P R2N R2N R2P DP DN DN DP TOPP TOPN TOPN TOPP FIDAP FIDAN FIDAN FIDAP}
    if {[dict exists $pairs $net]} {
        return [dict get $pairs $net]
    }
    return $net
}

# HALF OF THE SWITCHES
# The TOPP half is drawn once and placed twice, the second copy flipped about the middle of
# the capacitor array, so that every line couples to the N nets exactly as its image does to
# the P nets. Each ph5 switch sits under the gate spine of its own bootstrap circuit.
lay::begin fir_half

# Every switch is 1/0.13 um, as in the schematic, whose notes give the reasons.
set switches {
    {sg13_lv_nmos 1 0.13 1 DP G1 VCM}
    {sg13_lv_nmos 1 0.13 1 DP G2 R2P}
    {sg13_lv_nmos 1 0.13 1 R1P G3 VCM}
    {sg13_lv_nmos 1 0.13 1 R2P G3 VCM}
    {sg13_lv_nmos 1 0.13 1 FIDAP G3 VCM}
    {sg13_lv_nmos 1 0.13 1 FIDAP G4 R1P}
    {sg13_lv_nmos 1 0.13 1 FIDAP G4 R2P}
    {sg13_lv_nmos 1 0.13 1 R1N VSS TOPP}
    {sg13_lv_nmos 1 0.13 1 DP VSS TOPP}
}

# ph5 bootstrap circuits and their switches
set sampled {
    {{VDD VSS R1P PH5 G5R1P} {sg13_lv_nmos 1 0.13 1 R1P G5R1P TOPP}}
    {{VDD VSS DN PH5 G5DN} {sg13_lv_nmos 1 0.13 1 DN G5DN TOPP}}
}
set capacitors {R1P R1N R2P R2N DP DN}

# switch rows under the bootstrap cells
set y [lay::channel sd 0 10]
set rowy [expr {$y + 0.6}]
set height [lay::rowheight [lmap pair $sampled {lindex $pair 1}]]
set height [expr {max($height, [lay::rowheight $switches])}]
set y [lay::channel gates [expr {$rowy + $height + 0.3}] 12]
set celly [expr {$y + 0.3}]
set lefts [place_cells bootstrap_switch 0 $celly gates \
    [concat {{VDD VSS IN ON GATE}} [lmap pair $sampled {lindex $pair 0}]]]
set gate [lindex [dict get $spines(bootstrap_switch) GATE] 0]
foreach pair $sampled left $lefts {
    set entry [lindex $pair 1]
    lay::mosrow [row_start $entry [expr {$left + $gate}]] $rowy VSS gates sd [list $entry]
}
lay::mosrow 0 $rowy VSS gates sd $switches 1.0

# Every capacitor net that the half touches leaves upwards to the array.
lassign [lay::cellbox bootstrap_switch] llx lly urx ury
set y [lay::channel exit [expr {$celly + $ury - $lly + 0.6}] 7]
set used [lsort -unique [lmap terminal $lay::terminals {lindex $terminal 0}]]
set x [expr {[lindex [lay::cellbox_now] 2] + 1.0}]
set exits {}
foreach net $capacitors {
    if {$net in $used} {
        lay::terminal $net exit $x $y m3
        lappend exits $net
        set x [expr {$x + 1.0}]
    }
}

# The router lays spines in the order in which nets first appear, so the terminals are
# sorted to put the capacitor nets, top plate, FIDA output and quiet nets on the far side
# and the switching lines next to the middle.
set order [concat $exits {TOPP FIDAP VCM VDD VSS PH5 G1 G2 G3 G4}]
proc spine_rank {a b} {
    global order
    expr {[lsearch -exact $order [lindex $a 0]] - [lsearch -exact $order [lindex $b 0]]}
}
set lay::terminals [lsort -command spine_rank $lay::terminals]
set halfports {TOPP FIDAP VCM VDD VSS PH5 G1 G2 G3 G4}
set spinex [expr {max([lindex [lay::cellbox_now] 2] + 3.0, $x + 1.0)}]
set halfspines [lay::route $spinex $halfports 0]

# A ph5 gate line meets its switch in one via stack, whose Metal4 alone is under the
# minimum area.
foreach pair $sampled left $lefts {
    set net [lindex $pair 1 5]
    lay::hwire m4 [expr {$left + $gate - 0.3}] [expr {$left + $gate + 0.3}] [lay::track gates $net] 0.26
}

# TOP LEVEL
lay::begin fir_network

set ax 4.0
set pitch 4.1
set middle [expr {$ax + 12.5 * $pitch}]

# GATE BOOSTERS
# The boosters stand upside down, so that their ports reach the shared channel without
# spines.
lassign [lay::cellbox gate_booster] llx lly urx ury
set x [expr {$middle - 2.0 * ($urx - $llx + 2.0) + 1.0}]
place_cells gate_booster $x 0 shared {
    {VDD VSS VCM ON GATE}
    {VDD VSS VCM PH1 G1}
    {VDD VSS VCM PH2 G2}
    {VDD VSS VCM PH3 G3}
    {VDD VSS VCM PH4 G4}
} 1
set ceiling [expr {$ury - $lly}]
set y [lay::channel shared [expr {$ceiling + 0.6}] 13]

# SWITCH HALVES
lassign [lay::cellbox fir_half] hllx hlly hurx hury
set hx [expr {$middle - 1.5 - $hurx}]
set hy [expr {$y + 1.0}]
set image [lay::snap [expr {2 * $middle - $hx}]]
lay::place fir_half $hx $hy
box ${image}um [lay::snap $hy]um ${image}um [lay::snap $hy]um
getcell fir_half h child 0 0 parent ${image}um [lay::snap $hy]um
set halftop [expr {$hy + $hury}]

# Capacitor nets go up to the array, switching and supply lines down to the shared channel.
set pins {}
foreach side {1 -1} {
    set origin [expr {$side > 0 ? $hx : $image}]
    dict for {net spine} $halfspines {
        lassign $spine sx low high
        set x [expr {$origin + $side * $sx}]
        set name [expr {$side > 0 ? $net : [mirrored $net]}]
        if {$net in $exits} {
            lay::terminal $name caps $x [expr {$hy + $high}] m3
        } elseif {$net in {TOPP FIDAP}} {
            lay::rect m3 [expr {$x - 0.1}] $hy [expr {$x + 0.1}] [expr {$hy + 0.6}]
            lappend pins $name $x
        } else {
            lay::terminal $name shared $x $hy m3
        }
    }
}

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
set units {15 15 16 16 16 16 15 15 15 15 14 14 14 14 15 15 15 15 16 16 16 16 15 15}
set slots 16

set y [lay::channel caps [expr {$halftop + 0.6}] 8]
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
set routed [lay::route [expr {[lindex [lay::cellbox_now] 2] + 3.0}] {VDD VSS VCM}]

# Each switching line of the shared channel is drawn out to the mirror image of its span.
set spans [dict create]
foreach terminal $lay::terminals {
    lassign $terminal net channel x
    if {$channel eq "shared"} {
        dict lappend spans $net $x
    }
}
foreach net {PH5 G1 G2 G3 G4} {
    set xs [dict get $spans $net]
    set low [expr {2 * $middle - [tcl::mathfunc::max {*}$xs] - 0.15}]
    set high [expr {2 * $middle - [tcl::mathfunc::min {*}$xs] + 0.15}]
    lay::hwire m4 $low $high [lay::track shared $net] 0.26
}

# The PH1 to PH4 pins sit on the boosters' inputs, whose Metal4 is again one via stack.
foreach port {PH1 PH2 PH3 PH4} {
    set x [lindex [dict get $spans $port] 0]
    lay::hwire m4 [expr {$x - 0.3}] [expr {$x + 0.3}] [lay::track shared $port] 0.26
    dict set pins $port $x
}

# port pins
set number 1
foreach port {VDD VSS VCM TOPP TOPN PH1 PH2 PH3 PH4 PH5 FIDAP FIDAN} {
    if {$port eq "PH5"} {
        lay::pin $port m4 $middle [lay::track shared PH5] $number
    } elseif {$port in {PH1 PH2 PH3 PH4}} {
        lay::pin $port m3 [dict get $pins $port] [expr {$ceiling + 0.3}] $number
    } elseif {[dict exists $pins $port]} {
        lay::pin $port m3 [dict get $pins $port] [expr {$hy + 0.3}] $number
    } else {
        lassign [dict get $routed $port] spine low
        lay::pin $port m3 $spine [expr {$low + 0.1}] $number
    }
    incr number
}

select top cell
gds write build/layout/fir_network.gds
quit -noprompt
