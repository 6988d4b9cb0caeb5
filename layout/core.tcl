# core: both transconductors and both squarers of diasquare, drawn with the kit's generators

# Device sizes as in the schematics: total width and length in um, fingers
array set size {
    pair   {W 36   L 2.35 nf 4}
    load   {W 110  L 1.4 nf 12}
    gmtail {W 56   L 1   nf 7}
    unit   {W 24   L 3   nf 2}
    sqtail {W 48   L 3   nf 4}
    tap    {W 2.85 L 178 segments 4}
    mim    {W 16   L 16  count 2}
}
set gds build/layout/core.gds

# Drawing rules of our own (um)
set pitch 1.0    ;# m2 track pitch
set gap 0.6      ;# diffusion gap between islands
set inner 6.0    ;# rows start this far from the axis
set ringgap 0.6  ;# device to guard ring li
set dnwgap 2.8   ;# row to deep n-well edge, room for the s trunk at the outer end

# Nets shared by both halves; every other net is local to its half (a -> a1, a2)
set shared {xp xn yp yn vbn vbsq VDD VSS}

# ---------------------------------------------------------------- geometry helpers

proc g {v} { format %.3fum [expr {round($v * 200) / 200.0}] }
proc at {x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
}
proc rect {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }
proc X {u} { expr {$::side * $u} }
proc um {v} { expr {$v / 200.0} }

proc via1 {x y} { at [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]; sky130::via1_draw }
proc via2 {x y} { at [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]; sky130::via2_draw }
proc via3 {x y} { at [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]; sky130::via3_draw }

# ---------------------------------------------------------------- device cells

# Per kind: generator, gate-to-poly-contact distance, and how far the generated cell reaches
# beyond the diffusion at the side, bottom and top (the pfet cell carries its n-well)
proc kind {name gen gtp margins} {
    set s [dict create {*}$::size($name)]
    set ::kind($name) [dict create gen $gen l [dict get $s L] nf [dict get $s nf] \
        fw [expr {double([dict get $s W]) / [dict get $s nf]}] gtp $gtp margins $margins]
}
kind pair   sky130_fd_pr__nfet_01v8_lvt 0.275 {0 0.13 0.44}
kind unit   sky130_fd_pr__nfet_01v8_lvt 0.275 {0 0.13 0.44}
kind gmtail sky130_fd_pr__nfet_01v8_lvt 0.275 {0 0.13 0.44}
kind sqtail sky130_fd_pr__nfet_01v8_lvt 0.275 {0 0.13 0.44}
kind load   sky130_fd_pr__pfet_01v8_lvt 0.32  {0.18 0.31 0.5}

proc k {kind key} { dict get $::kind($kind) $key }

proc gen {device args} {
    set key [list $device {*}$args]
    if {![info exists ::cell($key)]} {
        set ::cell($key) [magic::gencell_makecell sky130::$device {*}$args]
    }
    return $::cell($key)
}

# Poly contacts on top only, m1 on every strip and gate
proc mos {kind nf} {
    gen [k $kind gen] w [k $kind fw] l [k $kind l] nf $nf guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100
}

# Place a cell with its bbox lower-left at (x, y) and check the size it has. A flipped cell
# lands off by its offset from the origin, so it is moved back.
proc place {cell x y w h {orient 0}} {
    at $x $y $x $y
    getcell $cell $orient
    lassign [box values] x1 y1 x2 y2
    if {abs([um [expr {$x2-$x1}]] - $w) > 0.006 || abs([um [expr {$y2-$y1}]] - $h) > 0.006} {
        error "cell $cell is [um [expr {$x2-$x1}]] x [um [expr {$y2-$y1}]], expected $w x $h"
    }
    set dx [expr {$x - [um $x1]}]
    if {abs($dx) > 0.001} { move [expr {$dx > 0 ? "e" : "w"}] [g [expr {abs($dx)}]] }
}

# ---------------------------------------------------------------- tracks

# Bands of m2 tracks, slots listed from the top
proc band {name top slots} {
    set ::slots($name) $slots
    set i 0
    foreach slot $slots { set ::ty($name,$slot) [expr {$top - $i * $::pitch}]; incr i }
    return [expr {$top - ($i - 1) * $::pitch}]
}

# Via from an m1 stub onto a track; the track later spans every via on it
proc hit {band slot x {via 1}} {
    if {![info exists ::ty($band,$slot)]} { error "band $band has no track $slot" }
    set y $::ty($band,$slot)
    if {$via} { via1 $x $y }
    set key [expr {$slot in $::shared ? "$band,$slot" : "$band,$slot,$::half"}]
    if {[info exists ::span($key)]} {
        lassign $::span($key) lo hi
        set ::span($key) [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
    } else {
        set ::span($key) [list $x $x]
    }
    return $y
}

proc tracks {} {
    foreach key [array names ::span] {
        lassign [split $key ,] band slot
        lassign $::span($key) lo hi
        set y $::ty($band,$slot)
        rect m2 [expr {$lo-0.3}] [expr {$y-0.2}] [expr {$hi+0.3}] [expr {$y+0.2}]
    }
}

# Vertical m1 trunk at u through every listed band's track of its net
proc trunk {slot u bands {w 0.6}} {
    set x [X $u]
    set ys {}
    foreach b $bands { lappend ys [hit $b $slot $x] }
    rect m1 [expr {$x-$w/2}] [expr {[tcl::mathfunc::min {*}$ys]-0.2}] [expr {$x+$w/2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]
}

# ---------------------------------------------------------------- islands and rows

# Fingers alternate P Q Q P ... so that each device gets both island ends over two islands
proc alternate {p q n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out {*}[expr {$i % 2 ? [list $q $p] : [list $p $q]}]
    }
    return $out
}

# Net sequence (strip gate strip ... strip) of fingers from the device table; strips alternate
# source and drain, starting with the source unless start is d
proc island {fingers {start s}} {
    set src [expr {$start eq "s"}]
    lassign $::dev([lindex $fingers 0]) g d s
    set seq [list [expr {$src ? $s : $d}]]
    foreach f $fingers {
        lassign $::dev($f) g d s
        set left [expr {$src ? $s : $d}]
        if {[lindex $seq end] ne $left} { error "fingers $fingers: $f cannot share a strip with its neighbour" }
        lappend seq $g [expr {$src ? $d : $s}]
        set src [expr {!$src}]
    }
    return $seq
}

proc dummy {net} { list $net $net $net }

# A row of islands from u0 outward, diffusion bottom at y, gates wired up into band above and
# strips down into band below. A dummy (an island of one net) has its gate tied to its own
# strip. Returns the row's extents {u0 u1 ytop}.
proc row {kind u0 y islands above below} {
    set l [k $kind l]; set fw [k $kind fw]; set gtp [k $kind gtp]
    lassign [k $kind margins] ms mb mt
    set p [expr {$l + 0.29}]
    set gy [expr {$y + $fw + $gtp}]
    set u $u0
    set ::strips {}; set ::gates {}
    foreach isl $islands {
        if {[lindex $isl 0] eq "tap"} {
            set x [X [expr {$u + 0.085}]]
            tapstrip [lindex $isl 1] $x $y [expr {$y + $fw}] $below
            set u [expr {$u + 0.17 + $::gap}]
            continue
        }
        set nf [expr {([llength $isl] - 1) / 2}]
        set width [expr {$nf * $p + 0.29}]
        set left [expr {min([X $u], [X [expr {$u + $width}]])}]
        place [mos $kind $nf] [expr {$left - $ms}] [expr {$y - $mb}] [expr {$width + 2 * $ms}] [expr {$fw + $mb + $mt}]
        for {set j 0} {$j <= $nf} {incr j} {
            lappend ::strips [expr {$u + 0.145 + $j * $p}]
            set x [X [expr {$u + 0.145 + $j * $p}]]
            set ty [hit $below [lindex $isl [expr {2 * $j}]] $x]
            rect m1 [expr {$x-0.2}] [expr {$ty-0.2}] [expr {$x+0.2}] [expr {$y+0.3}]
        }
        for {set i 0} {$i < $nf} {incr i} {
            lappend ::gates [expr {$u + 0.145 + ($i + 0.5) * $p}]
            set x [X [expr {$u + 0.145 + ($i + 0.5) * $p}]]
            set net [lindex $isl [expr {2 * $i + 1}]]
            if {[llength [lsort -unique $isl]] > 1} {
                set ty [hit $above $net $x]
                rect m1 [expr {$x-0.2}] $gy [expr {$x+0.2}] [expr {$ty+0.2}]
            } else {
                set xs [X [expr {$u + 0.145 + $i * $p}]]
                rect m1 [expr {min($x,$xs)-0.2}] [expr {$y+$fw-0.4}] [expr {max($x,$xs)+0.2}] [expr {$gy+0.115}]
            }
        }
        set u [expr {$u + $width + $::gap}]
    }
    return [list $u0 [expr {$u - $::gap}] [expr {$gy + 0.165}]]
}

# Body tie beside a row: p-tap, or n-tap in the loads' n-well
proc tapstrip {net x y0 y1 band} {
    lassign [expr {$net eq "VDD" ? {nsc nsd} : {psc psd}}] c d
    rect li [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1
    rect $c [expr {$x-0.085}] [expr {$y0+0.3}] [expr {$x+0.085}] [expr {$y1-0.3}]
    rect $d [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1
    at [expr {$x-0.085}] [expr {$y0+0.3}] [expr {$x+0.085}] [expr {$y1-0.3}]
    sky130::mcon_draw vert
    set ty [hit $band $net $x]
    rect m1 [expr {$x-0.2}] [expr {$ty-0.2}] [expr {$x+0.2}] [expr {$y0+0.5}]
}

# Kit guard rings on a centre-line box given in u
proc ring {what u0 y0 u1 y1} {
    at [X $u0] $y0 [X $u1] $y1
    switch $what {
        ntap  { sky130::nwell_draw }
        ptap  { sky130::subconn_guard_draw }
        dnwell { sky130::deep_nwell_draw }
    }
}

# Ring contact at (u, y) on a vertical or horizontal side, with an m1 stub onto a track
proc ringtap {band net u y dir} {
    set x [X $u]
    set a [expr {$dir eq "vert" ? 0.085 : 0.3}]
    set b [expr {$dir eq "vert" ? 0.3 : 0.085}]
    at [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
    sky130::mcon_draw $dir
    set ty [hit $band $net $x]
    rect m1 [expr {$x-0.2}] [expr {min($y,$ty)-0.2}] [expr {$x+0.2}] [expr {max($y,$ty)+0.2}]
}

# ---------------------------------------------------------------- tap resistors

# RA and RB of one squarer as 2 x segments series pieces in one kit array, interleaved
# A B B A ...; each chain starts and ends on top, in band above
proc resistors {u0 ytop above} {
    set s [dict create {*}$::size(tap)]
    set n [dict get $s segments]
    if {$n % 2} { error "tap resistor segments must be even" }
    set w [dict get $s W]
    set l [expr {round(double([dict get $s L]) / $n * 200) / 200.0}]
    set cell [gen sky130_fd_pr__res_high_po_2p85 w $w l $l nx [expr {2 * $n}] m 1 guard 0]
    set rp [expr {$w + 0.48}]
    set width [expr {2 * $n * $rp - 0.48}]
    set height [expr {$l - 0.16 + 4.32}]
    place $cell [expr {min([X $u0], [X [expr {$u0 + $width}]])}] [expr {$ytop - $height}] $width $height
    set ytp [expr {$ytop - 1.08}]
    set ybp [expr {$ytop - $height + 1.08}]
    set order [alternate A B $n]
    foreach r {A B} start {a b} {
        set pos [lsearch -all $order $r]
        set level [expr {$r eq "A" ? 1.0 : 1.8}]
        for {set i 0} {$i < [llength $pos] - 1} {incr i} {
            set j [lindex $pos $i]; set k [lindex $pos [expr {$i + 1}]]
            set xj [X [expr {$u0 + $w/2 + $j * $rp}]]
            set xk [X [expr {$u0 + $w/2 + $k * $rp}]]
            set yp [expr {$i % 2 ? $ytp : $ybp}]
            if {$k == $j + 1} {
                rect m1 $xj [expr {$yp-0.3}] $xk [expr {$yp+0.3}]
            } else {
                set yl [expr {$i % 2 ? $yp + $level : $yp - $level}]
                foreach x [list $xj $xk] {
                    rect m1 [expr {$x-0.2}] [expr {min($yp,$yl)-0.2}] [expr {$x+0.2}] [expr {max($yp,$yl)+0.2}]
                    via1 $x $yl
                }
                rect m2 [expr {$xj}] [expr {$yl-0.2}] [expr {$xk}] [expr {$yl+0.2}]
            }
        }
        foreach j [list [lindex $pos 0] [lindex $pos end]] net [list $start cm] {
            set x [X [expr {$u0 + $w/2 + $j * $rp}]]
            set ty [hit $above $net $x]
            rect m1 [expr {$x-0.3}] $ytp [expr {$x+0.3}] [expr {$ty+0.2}]
        }
    }
    return [list $u0 [expr {$u0 + $width}] [expr {$ytop - $height}]]
}

# ---------------------------------------------------------------- MIM

# The caps of one squarer side by side from u0 outward, top plates (cm) joined in m4 between
# them, bottom-plate contacts on the outer sides. Returns the u of the joint and the plate box.
proc mims {u0 ymid} {
    set s [dict create {*}$::size(mim)]
    set w [dict get $s W]; set l [dict get $s L]; set n [dict get $s count]
    if {$n != 2} { error "the layout joins exactly two MIM caps" }
    set cell [gen sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    set cw [expr {$w + 1.86}]
    set ch [expr {$l + 0.4}]
    set u1 [expr {$u0 + $cw + 1.0}]
    # the bottom-plate contact is on the cell's right; it must face away from the other cap
    foreach u [list $u0 $u1] away {-1 1} {
        set orient [expr {$away * $::side > 0 ? 0 : "h"}]
        place $cell [expr {min([X $u], [X [expr {$u + $cw}]])}] [expr {$ymid - $ch/2}] $cw $ch $orient
    }
    set ujoint [expr {$u0 + $cw + 0.5}]
    rect m4 [X [expr {$ujoint - 1.1}]] [expr {$ymid - $l/2 + 0.195}] [X [expr {$ujoint + 1.1}]] [expr {$ymid + $l/2 - 0.195}]
    return [list $ujoint [expr {$u1 + $cw}] [expr {$ymid - $ch/2}] [expr {$ymid + $ch/2}]]
}

# ---------------------------------------------------------------- ports

set portno 0
proc pin {net layer x y} {
    at [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $net FreeSans 0.3um 0 0 0 c $layer
    port make [incr ::portno]
}

# ---------------------------------------------------------------- floorplan

load core
box values 0 0 0 0

# One half of the core: the gm and squarer of half h, mirrored for h 2. The transconductor pairs
# and loads are in band 1, the tails below it, the squarer pocket with its tail and tap resistors
# below those.
proc half {h} {
    set ::half $h
    set ::side [expr {$h == 1 ? -1 : 1}]
    set y1 [expr {$h == 1 ? "yp" : "yn"}]
    set y2 [expr {$h == 1 ? "yn" : "yp"}]
    array set ::dev [list \
        X1 [list xp b tx] X2 [list xn a tx] Y1 [list $y1 b ty] Y2 [list $y2 a ty] \
        A {a a VDD} B {b b VDD} TX {vbn tx VSS} TY {vbn ty VSS} \
        M1 {a dp s} M2 {b dp s} M3A {cm dn s} M3B {cm dn s} MT {vbsq s VSS}]

    # pairs: the two pairs cross-coupled common-centroid
    set n [expr {[k pair nf] / 2}]
    if {[k pair nf] % 2} { error "the pairs need an even finger count" }
    set pairs [row pair $::inner $::edge1 [list {tap VSS} [dummy VSS] \
        [island [alternate X1 Y1 $n]] [island [alternate X2 Y2 $n]] {tap VSS} \
        [island [alternate Y2 X2 $n]] [island [alternate Y1 X1 $n]] [dummy VSS] {tap VSS}] T M]
    set ut [expr {[lindex $pairs 1] + 1.0}]

    # trunks between the pairs and the loads
    trunk a $ut {T M N} 0.4
    trunk tx [expr {$ut + 1.0}] {M N} 0.4
    trunk b [expr {$ut + 2.0}] {T M N} 0.4
    trunk ty [expr {$ut + 3.0}] {M N} 0.4

    # loads interdigitated, each device in two-finger units A A and B B
    set m [expr {[k load nf] / 2}]
    if {$m % 2} { error "the loads need a finger count divisible by 4" }
    set ua [alternate A B [expr {$m / 2}]]
    set ub [alternate B A [expr {$m / 2}]]
    set unitsa {}; set unitsb {}
    foreach f $ua { lappend unitsa $f $f }
    foreach f $ub { lappend unitsb $f $f }
    set ul [expr {$ut + 3.0 + 2.6}]
    set loads [row load $ul $::edge1 [list {tap VDD} [dummy VDD] [island $unitsa] [island $unitsb] [dummy VDD] {tap VDD}] T M]
    lassign $loads l0 l1 ltop
    set rn [expr {$::ringgap + 0.085}]
    set ybot [expr {$::edge1 - 0.13 - $rn}]
    ring ntap [expr {$l0 - $rn}] $ybot [expr {$l1 + $rn}] [expr {$ltop + $rn}]
    ring ptap [expr {$l0 - $rn - 0.8}] [expr {$ybot - 0.8}] [expr {$l1 + $rn + 0.8}] [expr {$ltop + $rn + 0.8}]
    ringtap M VDD [expr {$l1 + $rn}] [expr {$ybot + 1.0}] vert
    ringtap M VSS [expr {$l1 + $rn + 0.8}] [expr {$ybot + 0.2}] vert

    # transconductor tails
    set st [expr {[k gmtail nf] % 2 ? "d" : "s"}]
    set tails [row gmtail $::inner $::edge2 [list {tap VSS} [dummy VSS] \
        [island [lrepeat [k gmtail nf] TX]] [island [lrepeat [k gmtail nf] TY] $st] [dummy VSS] {tap VSS}] M N]

    # squarer pocket: M3 halves around the pair, bodies on s in deep n-well
    set n [expr {[k unit nf] / 2}]
    if {[k unit nf] % 2} { error "the squarer units need an even finger count" }
    set pocket [row unit $::inner $::edge3 [list {tap s} [dummy s] \
        [island [alternate M3A M3B $n]] [island [alternate M1 M2 $n]] {tap s} \
        [island [alternate M2 M1 $n]] [island [alternate M3B M3A $n]] [dummy s] {tap s}] N B]
    set strips $::strips; set gates $::gates
    lassign $pocket p0 p1 ptop
    set pbot [expr {$::edge3 - 0.13}]
    ring dnwell [expr {$p0 - $::dnwgap}] [expr {$pbot - 1.6}] [expr {$p1 + $::dnwgap}] [expr {$ptop + 1.6}]
    ring ptap [expr {$p0 - $::dnwgap - 0.8}] [expr {$pbot - 2.4}] [expr {$p1 + $::dnwgap + 0.8}] [expr {$ptop + 2.4}]
    ringtap N VDD [lindex $strips [expr {[llength $strips] / 2}]] [expr {$ptop + 1.63}] horz
    ringtap B VSS [lindex $gates [expr {[llength $gates] / 2}]] [expr {$pbot - 2.4}] horz
    trunk s [expr {$p1 + 0.9}] {B C}

    # squarer tail below the pocket
    row sqtail $::inner $::edge4 [list {tap VSS} [dummy VSS] [island [lrepeat [k sqtail nf] MT]] [dummy VSS] {tap VSS}] B C

    # tap resistors beside the pocket
    set res [resistors [expr {$p1 + $::dnwgap + 0.8 + 0.6}] [expr {$::ty(N,cm) - 2.6}] N]

    # supply trunk at the outer edge
    set uv [expr {max([lindex $res 1], $l1 + $rn + 0.8) + 1.2}]
    trunk VDD $uv {M N} 1.0
    set ::outer [expr {$uv + 1.0}]
    set ::bottom [expr {min([lindex $res 2], $::ty(C,VSS))}]
    if {$h == 1} { pin VDD m1 [X $uv] [expr {$::ty(N,VDD) + 0.5}] }

    # MIM over the squarer tail and the tap resistors: over the gm rows its bottom plate added
    # 14 fF to each a/b net. cm goes up to the pocket's track in m4.
    lassign [mims [expr {$::inner - 1.5}] $::mimy] uj uend
    set x [X $uj]
    rect m4 [expr {$x-1.1}] [expr {min($::ty(N,cm)-0.5, $::mimy)}] [expr {$x+1.1}] [expr {max($::ty(N,cm)+0.5, $::mimy)}]
    rect m3 [expr {$x-0.5}] [expr {$::ty(N,cm)-0.5}] [expr {$x+0.5}] [expr {$::ty(N,cm)+0.5}]
    via3 $x $::ty(N,cm)
    via2 $x $::ty(N,cm)
    hit N cm $x 0
    set ::mimend [expr {max($::mimend, $uend)}]
}

# Vertical plan from the top track down
proc fit {kind} { expr {[k $kind fw] + [k $kind gtp] + 0.165} }
set ybottom [band T 0 {a xp xn b yp yn}]
set edge1 [expr {$ybottom - 0.6 - max([fit pair], [fit load])}]
set ybottom [band M [expr {$edge1 - 0.8}] {VSS a VDD b tx ty vbn}]
set edge2 [expr {$ybottom - 0.6 - [fit gmtail]}]
set ybottom [band N [expr {$edge2 - 0.8}] {tx ty VSS a VDD b cm}]
set edge3 [expr {min($ybottom - 0.6, $edge2 - 0.4 - 2.4 - 0.085) - [fit unit]}]
set ybottom [band B [expr {$edge3 - 0.8}] {s dp dn VSS vbsq}]
set edge4 [expr {min($ybottom - 0.6, $edge3 - 0.13 - 2.4 - 0.5) - [fit sqtail]}]
band C [expr {$edge4 - 0.8}] {s VSS}
set mimy [expr {round(($ty(B,vbsq) - 1.0 - ([dict get $size(mim) L] + 0.4) / 2) * 100) / 100.0}]
set mimend 0

half 1
half 2

# VSS on the axis: every band's VSS track and the MIM bottom plates
set half 0; set side 1
trunk VSS 0 {M N B C} 1.0
rect m1 -0.5 $mimy 0.5 $ty(C,VSS)
via1 0 $mimy
via2 0 $mimy
set ch [expr {[dict get $size(mim) L] + 0.4}]
rect m3 [expr {-$mimend}] [expr {$mimy - $ch/2}] $mimend [expr {$mimy + $ch/2}]

tracks

pin VSS m1 0 [expr {$ty(B,VSS) - 0.5}]
foreach net {xp xn yp yn vbn vbsq} band {T T T T M B} {
    pin $net m2 0 $ty($band,$net)
}
foreach h {1 2} {
    foreach net {dp dn} {
        lassign $span(B,$net,$h) lo hi
        pin $net$h m2 [expr {($lo + $hi) / 2}] $ty(B,$net)
    }
}

select top cell
file mkdir [file dirname $gds]
gds write $gds
puts "core: [format %.2f [expr {2 * $outer}]] x [format %.2f [expr {$ty(T,a) + 0.5 - $bottom}]] um"
quit -noprompt
