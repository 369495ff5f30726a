namespace eval lay {
    variable terminals {}
    variable channels {}
    variable top {}
}

# PRIMITIVES
# Coordinates are in microns.
proc lay::begin {name} {
    variable top $name
    variable terminals {}
    variable channels {}
    cellname create $name
    load $name
}

proc lay::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc lay::rect {type x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [lay::snap $value]um
    }
    box {*}$coords
    paint $type
}

proc lay::centred {type x y width height} {
    lay::rect $type [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc lay::hwire {type x1 x2 y width} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    lay::rect $type $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc lay::vwire {type x y1 y2 width} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    lay::rect $type [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# One cut between two metals. The landing pads default to upright 0.3 x 0.52 um, which meets
# the minimum area rules where a pad stands alone; lower and upper give other sizes.
proc lay::via {cut x y {lower {}} {upper {}}} {
    switch $cut {
        via1 {set below m1; set above m2; set size 0.2; set pad {0.3 0.52}}
        via2 {set below m2; set above m3; set size 0.2; set pad {0.3 0.52}}
        via3 {set below m3; set above m4; set size 0.2; set pad {0.3 0.52}}
        via4 {set below m4; set above m5; set size 0.2; set pad {0.3 0.52}}
        via5 {set below m5; set above m6; set size 0.62; set pad {1.64 1.64}}
        via6 {set below m6; set above m7; set size 1.9; set pad {2.0 2.0}}
    }
    if {$lower eq {}} {set lower $pad}
    if {$upper eq {}} {set upper $pad}
    lay::centred $below $x $y {*}$lower
    lay::centred $above $x $y {*}$upper
    lay::centred $cut $x $y $size $size
}

proc lay::pin {text type x y {port 0}} {
    set x [lay::snap $x]
    set y [lay::snap $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $text c $type
    if {$port > 0} {
        port make $port
    }
}

proc lay::place {cell x y} {
    set x [lay::snap $x]
    set y [lay::snap $y]
    box ${x}um ${y}um ${x}um ${y}um
    return [getcell $cell child 0 0 parent ${x}um ${y}um]
}

proc lay::cellbox_now {} {
    select top cell
    return [box values]
}

proc lay::cellbox {cell} {
    variable top
    variable boxes
    if {[info exists boxes($cell)]} {
        return $boxes($cell)
    }
    load $cell
    select top cell
    set values [box values]
    load $top
    set boxes($cell) $values
    return $values
}

# DEVICES
proc lay::device {model args} {
    if {[string match sg13_* $model]} {
        set args [dict merge {guard 0 botc 0 conn_gates 1 viasrc 0 viadrn 0} $args]
    }
    variable top
    set cell [magic::gencell_makecell sg13g2::$model {*}$args]
    load $top
    return $cell
}

# The drain and source strips of a generated transistor lie at finger pitch l + 0.38, with
# the drain on even fingers. Their Metal1 is lengthened below the channel, so that the vias
# to Metal3 sit clear of the gate contact.
proc lay::fingers {cell l nf} {
    variable top
    load $cell
    set pitch [expr {$l + 0.38}]
    set first [expr {-$nf * $pitch / 2.0}]
    box [lay::snap [expr {$first - 0.05}]]um -20um [lay::snap [expr {$first + 0.05}]]um 0um
    select area m1,ndc,pdc
    set bottom [lindex [select bbox] 1]
    select clear
    findlabel G
    set gate [lrange [box values] 0 1]
    select top cell
    set bbox [box values]
    load $top
    return [list $pitch $first $bottom $gate $bbox]
}

# A row of transistors inside one guard ring, which is also their body tie. Each entry is
# {model w l nf drain gate source}. Gates leave upwards on Metal2 into the channel above,
# drains and sources downwards on Metal3 into the channel below. The row takes the height
# that rowheight gives.
proc lay::mosrow {x y body above below entries {gap 0.6}} {
    set start $x
    set height [expr {[lay::rowheight $entries] - 2.2}]
    foreach entry $entries {
        lassign $entry model width length fingers drain gate source
        set cell [lay::device $model w $width l $length nf $fingers]
        lassign [lay::fingers $cell $length $fingers] pitch first bottom pad bbox
        lassign $bbox llx lly urx ury
        set originx [expr {$x - $llx}]
        set originy [expr {$y + 1.1 - $lly}]
        lay::place $cell $originx $originy
        set level [expr {$originy + $bottom}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set fx [expr {$originx + $first + $k * $pitch}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            lay::rect m1 [expr {$fx - 0.13}] [expr {$level - 0.5}] [expr {$fx + 0.13}] [expr {$level + 0.1}]
            lay::via via1 $fx [expr {$level - 0.3}] {0.26 0.4} {0.3 0.52}
            lay::centred via2 $fx [expr {$level - 0.3}] 0.2 0.2
            lay::terminal $net $below $fx [expr {$level - 0.15}] m3
        }
        lassign $pad gx gy
        lay::terminal $gate $above [expr {$originx + $gx}] [expr {$originy + $gy}] m2
        set x [expr {$x + ($urx - $llx) + $gap}]
    }
    set end [expr {$x - $gap}]
    lay::ring $body [expr {$start - 1.1}] $y [expr {$end + 1.1}] [expr {$y + $height + 2.2}]
    lay::via via1 [expr {$start - 0.95}] [expr {$y + 0.15}]
    lay::via via2 [expr {$start - 0.95}] [expr {$y + 0.15}]
    lay::terminal $body $below [expr {$start - 0.95}] [expr {$y + 0.41}] m3
    return $end
}

# A substrate or well tie ring on Metal1, 0.3 um wide, inside the given box. A ring tied to
# anything but VSS is an n-well tie, and the well covers it by 0.3 um.
proc lay::ring {body x1 y1 x2 y2} {
    if {$body eq "VSS"} {
        set tap psc
    } else {
        set tap nsc
        lay::rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    }
    lay::rect $tap $x1 $y1 $x2 [expr {$y1 + 0.3}]
    lay::rect $tap $x1 [expr {$y2 - 0.3}] $x2 $y2
    lay::rect $tap $x1 $y1 [expr {$x1 + 0.3}] $y2
    lay::rect $tap [expr {$x2 - 0.3}] $y1 $x2 $y2
}

proc lay::rowheight {entries} {
    set height 0
    foreach entry $entries {
        lassign $entry model width length fingers
        set cell [lay::device $model w $width l $length nf $fingers]
        lassign [lay::cellbox $cell] llx lly urx ury
        set height [expr {max($height, $ury - $lly)}]
    }
    return [expr {$height + 2.2}]
}

# CHANNELS
# A channel holds one Metal4 track for each net. Nets that reach more than one channel, and
# ports, also get a Metal3 spine right of everything, and the spines of ports reach down to
# floor, where the cell that places this one meets them. The spines of the nets in late come
# last and start at latex or further right. Tracks and spines are spaced wider than the rules
# ask, to keep the coupling between long parallel runs down.
set lay::pitch 0.8
set lay::spacing 1.0

proc lay::channel {name y count} {
    variable channels
    variable pitch
    dict set channels $name [dict create y $y count $count nets {}]
    return [expr {$y + $pitch * ($count + 1)}]
}

proc lay::terminal {net channel x y layer} {
    variable terminals
    lappend terminals [list $net $channel $x $y $layer]
}

proc lay::track {channel net} {
    variable channels
    variable pitch
    set nets [dict get $channels $channel nets]
    set index [lsearch -exact $nets $net]
    if {$index < 0} {
        set index [llength $nets]
        if {$index >= [dict get $channels $channel count]} {
            error "channel $channel has no track left for $net"
        }
        dict set channels $channel nets [linsert $nets end $net]
    }
    return [expr {[dict get $channels $channel y] + $pitch * ($index + 1)}]
}

proc lay::route {spinex ports {floor {}} {late {}} {latex 0}} {
    variable terminals
    variable spacing
    set reach [dict create]
    foreach entry $terminals {
        lassign $entry net channel x y layer
        set ty [lay::track $channel $net]
        if {$layer eq "m2"} {
            lay::vwire m2 $x $y [expr {$ty + ($ty > $y ? 0.1 : -0.1)}] 0.2
            lay::via via2 $x $ty
        } else {
            lay::vwire m3 $x $y [expr {$ty + ($ty > $y ? 0.1 : -0.1)}] 0.2
        }
        lay::via via3 $x $ty {0.3 0.52} {0.26 0.26}
        dict lappend reach $net [list $channel $x $ty]
    }
    set spines [dict create]
    set column $spinex
    foreach group [list early late] {
        if {$group eq "late"} {
            set column [expr {max($column, $latex)}]
        }
        dict for {net points} $reach {
            set used [lsort -unique [lmap point $points {lindex $point 0}]]
            if {($net in $late) == ($group eq "late") && ([llength $used] > 1 || $net in $ports)} {
                dict set spines $net $column
                set column [expr {$column + $spacing}]
            }
        }
    }
    dict for {net points} $reach {
        foreach channel [lsort -unique [lmap point $points {lindex $point 0}]] {
            set xs {}
            foreach point $points {
                lassign $point where x ty
                if {$where eq $channel} {lappend xs $x}
            }
            set ty [lay::track $channel $net]
            if {[dict exists $spines $net]} {
                lappend xs [dict get $spines $net]
                lay::via via3 [dict get $spines $net] $ty {0.3 0.52} {0.26 0.26}
            }
            lay::hwire m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $ty 0.26
        }
        if {[dict exists $spines $net]} {
            set ys [lmap point $points {lindex $point 2}]
            set low [expr {[tcl::mathfunc::min {*}$ys] - 0.26}]
            set high [expr {[tcl::mathfunc::max {*}$ys] + 0.26}]
            if {$floor ne {} && $net in $ports} {
                set low $floor
            }
            lay::vwire m3 [dict get $spines $net] $low $high 0.2
            dict set spines $net [list [dict get $spines $net] $low $high]
        }
    }
    return $spines
}

# HAND-PLACED DEVICES
# A transistor with its bounding box's lower left corner at x y. A flipped one is turned
# upside down, with its gate strap at the bottom. Returns the strip positions, the y of the
# strips' free end, the gate strap's y and the box.
proc lay::mos {model width length fingers x y {flip 0}} {
    set cell [lay::device $model w $width l $length nf $fingers]
    lassign [lay::fingers $cell $length $fingers] pitch first bottom gate bbox
    lassign $bbox llx lly urx ury
    set originx [expr {$x - $llx}]
    set originy [expr {$y - $lly}]
    set use [lay::place $cell $originx $originy]
    if {$flip} {
        select cell $use
        upsidedown
        select clear
        set far [expr {$y + $ury - $bottom}]
        set gatey [expr {$y + $ury - [lindex $gate 1]}]
    } else {
        set far [expr {$originy + $bottom}]
        set gatey [expr {$originy + [lindex $gate 1]}]
    }
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$originx + $first + $k * $pitch}]
    }
    return [dict create strips $strips far $far gate $gatey x $originx \
        left $x right [expr {$x + $urx - $llx}] bottom $y top [expr {$y + $ury - $lly}]]
}

# Strips of a placed transistor carried on Metal1 to a Metal2 strap at y, with one via each.
proc lay::tap {device ks y} {
    set far [dict get $device far]
    foreach k $ks {
        set sx [lindex [dict get $device strips] $k]
        lay::vwire m1 $sx $far [expr {$y + ($y > $far ? 0.2 : -0.2)}] 0.26
        lay::via via1 $sx $y {0.26 0.4} {0.3 0.4}
    }
}

proc lay::even {fingers} {
    set ks {}
    for {set k 0} {$k <= $fingers} {incr k 2} {lappend ks $k}
    return $ks
}

proc lay::odd {fingers} {
    set ks {}
    for {set k 1} {$k <= $fingers} {incr k 2} {lappend ks $k}
    return $ks
}
