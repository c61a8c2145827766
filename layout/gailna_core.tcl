# DEVICE TABLE
# name generator parameters, with w the total width of a transistor as in the netlist
set table {
    cin     cap_cmim     {w 57.7 l 57.7}
    rgb     rppd         {w 0.5 l 19}
    m1      sg13_lv_nmos {w 440 l 0.13 nf 88 topc 0}
    m2      sg13_lv_nmos {w 200 l 0.13 nf 40 botc 0}
    cex1    cap_cmim     {w 5.5 l 5.5}
    cex2    cap_cmim     {w 45 l 45}
    sw0     sg13_lv_nmos {w 130 l 0.13 nf 26 guard 1}
    rsw0    rppd         {w 0.5 l 19}
    rcex2   rppd         {w 0.5 l 38}
    cd1     cap_cmim     {w 4.6 l 4.6}
    cd2     cap_cmim     {w 25.8 l 25.8}
    sw2     sg13_lv_nmos {w 100 l 0.13 nf 20 guard 1}
    rsw2    rppd         {w 0.5 l 19}
    rcd2    rppd         {w 0.5 l 38}
    r1      rppd         {w 2 l 100}
    sw1     sg13_lv_pmos {w 10 l 0.13 nf 2 guard 1}
    rsw1    rppd         {w 0.5 l 19}
    cout    cap_cmim     {w 15.9 l 15.9}
    cout2   cap_cmim     {w 51.6 l 51.6}
    sw3     sg13_lv_nmos {w 100 l 0.13 nf 20 guard 1}
    rsw3    rppd         {w 0.5 l 19}
    rcout2  rppd         {w 0.5 l 38}
    rout    rppd         {w 0.5 l 38}
    dcin    cap_cmim     {w 30 l 30}
    rg      rppd         {w 0.5 l 96}
    dum     sg13_lv_nmos {w 10 l 0.4 nf 1}
    mrf     sg13_lv_nmos {w 40 l 0.4 nf 4}
    mref    sg13_lv_nmos {w 50 l 0.4 nf 5}
    csrc    cap_cmim     {w 26 l 26}
    rf      rppd         {w 0.5 l 96}
    cf      cap_cmim     {w 26 l 26}
    tail    sg13_lv_nmos {w 8 l 8 nf 1}
    tref    sg13_lv_nmos {w 16 l 8 nf 2}
    msink   sg13_lv_nmos {w 8 l 8 nf 1}
    mp      sg13_lv_pmos {w 4 l 2 nf 1 guard 1}
    mbias   sg13_lv_nmos {w 40 l 0.4 nf 4}
    rbias   rppd         {w 0.5 l 96}
    cbias   cap_cmim     {w 36 l 36}
}

# GEOMETRY HELPERS
proc q {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

# Manhattan path through the points, each segment grown by half the width
proc wire {layer width args} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
            [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# Via stack between metal levels; TopMetal1 encloses TopVia1 widely
proc via {x y from to {s 0.7}} {
    set h [expr {$s / 2.0}]
    for {set m $from} {$m <= $to} {incr m} {
        set e [expr {$m >= 6 ? 0.5 : 0.1}]
        rect m$m [expr {$x - $h - $e}] [expr {$y - $h - $e}] [expr {$x + $h + $e}] [expr {$y + $h + $e}]
    }
    for {set m $from} {$m < $to} {incr m} {
        rect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc pin {name layer x y} {
    box values [q $x] [q $y] [q $x] [q $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# DEVICE GENERATION
# One cell is made for each table entry; instances are placed by the lower-left corner of their box.
array set GEN {}
array set PAR {}
foreach {key gen par} $table {
    set GEN($key) $gen
    set PAR($key) $par
}

# Via1 and Metal2 cover only the half of each strip under its own band, source strips the upper half
# and drain strips the lower, which keeps Metal2 of d off dm1 along every finger. On long devices the
# generator runs Via1 nearly the full finger and leaves less than the Metal2 space to the gate bar
# drawn by conn_gates, so there both strips are shortened to 90 % instead.
proc halfstrips {l} {expr {$l < 0.42}}
proc cutlen {w l} {expr {$w - 0.15 - ($l < 0.42 ? 0.22 : 0)}}
proc cover {w l} {
    set c [cutlen $w $l]
    if {![halfstrips $l]} {return 90}
    expr {int(100 * (($c - 0.19) / 2 - 0.1) / $c)}
}

# Metal2 extent {lo hi} of a source strip above the finger centre, as the generator draws it
proc stripspan {w l} {
    set c [cutlen $w $l]
    set k [expr {[cover $w $l] / 100.0}]
    if {![halfstrips $l]} {
        set e [expr {$k * $c / 2 + 0.045}]
        return [list [expr {-$e}] $e]
    }
    set top [expr {($c - 0.19) / 2}]
    list [expr {$top - $k * $c - 0.045}] [expr {$top + 0.045}]
}

proc cellof {key} {
    global GEN PAR DEF SAME
    if {[info exists DEF($key)]} {return $DEF($key)}
    set p $PAR($key)
    if {[info exists SAME($GEN($key),$p)]} {
        set DEF($key) $SAME($GEN($key),$p)
        return $DEF($key)
    }
    switch -glob $GEN($key) {
        cap_cmim {
            dict set p lmax 100
            dict set p wmax 100
        }
        rppd {
            dict set p bar 0
            dict set p guard 0
        }
        sg13_* {
            dict set p w [expr {[dict get $p w] / double([dict get $p nf])}]
            dict set p conn_gates 1
            set cov [cover [dict get $p w] [dict get $p l]]
            if {[halfstrips [dict get $p l]]} {
                dict set p viasrc -$cov
                dict set p viadrn +$cov
            } else {
                dict set p viasrc $cov
                dict set p viadrn $cov
            }
        }
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$GEN($key) scratch {*}$p
    set DEF($key) [instance list celldef scratch]
    set SAME($GEN($key),$PAR($key)) $DEF($key)
    select cell scratch
    delete
    return $DEF($key)
}

proc orient {o} {expr {$o == 0 ? {} : $o}}

proc put {inst key x y {orient 0}} {
    global BB KEY ORI
    set def [cellof $key]
    box values 0 0 0 0
    getcell $def {*}[orient $orient] child 0 0 parent 0 0
    identify $inst
    select cell $inst
    lassign [select bbox] x1 y1 x2 y2
    delete
    set cx [expr {$x - $x1}]
    set cy [expr {$y - $y1}]
    box values [q $cx] [q $cy] [q $cx] [q $cy]
    getcell $def {*}[orient $orient] child 0 0 parent [q $cx] [q $cy]
    identify $inst
    select clear
    set BB($inst) [list [q $x] [q $y] [q [expr {$x + $x2 - $x1}]] [q [expr {$y + $y2 - $y1}]] [q $cx] [q $cy]]
    set KEY($inst) $key
    set ORI($inst) $orient
}

proc L {i} {lindex $::BB($i) 0}
proc B {i} {lindex $::BB($i) 1}
proc R {i} {lindex $::BB($i) 2}
proc T {i} {lindex $::BB($i) 3}
proc X {i} {lindex $::BB($i) 4}
proc Y {i} {lindex $::BB($i) 5}
proc W {key} {lindex [size $key] 0}
proc H {key} {lindex [size $key] 1}

proc size {key} {
    set def [cellof $key]
    box values 0 0 0 0
    getcell $def child 0 0 parent 0 0
    identify probe
    select cell probe
    lassign [select bbox] x1 y1 x2 y2
    delete
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc par {inst name} {dict get $::PAR($::KEY($inst)) $name}

# MOS STRAPS
# Odd diffusion strips join the upper Metal3 band and even strips the lower band; gate straps lie over
# the Metal2 gate bars drawn by conn_gates. Each band is stored as {x1 y1 x2 y2}.
proc mos {inst {gates {top}} {span 0}} {
    global UP LO GT GB
    set nf [par $inst nf]
    set l [par $inst l]
    set w [expr {[par $inst w] / double($nf)}]
    set p [expr {$l + 0.38}]
    set cx [X $inst]
    set cy [Y $inst]
    set hw [expr {$w / 2.0}]
    lassign [stripspan $w $l] lo hi
    set v0 [expr {max($lo + 0.06, 0.2)}]
    set v1 [expr {$hi - 0.06}]
    set x0 [expr {$cx - $nf * $p / 2.0}]
    set xn [expr {$cx + $nf * $p / 2.0}]
    set UP($inst) [list [expr {$x0 - 0.1}] [expr {$cy + 0.15}] [expr {$xn + 0.1}] [expr {$cy + $hi}]]
    set LO($inst) [list [expr {$x0 - 0.1}] [expr {$cy - $hi}] [expr {$xn + 0.1}] [expr {$cy - 0.15}]]
    rect m3 {*}$UP($inst)
    rect m3 {*}$LO($inst)
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $p}]
        if {$i % 2} {
            rect via2 [expr {$x - 0.1}] [expr {$cy + $v0}] [expr {$x + 0.1}] [expr {$cy + $v1}]
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$cy - $v1}] [expr {$x + 0.1}] [expr {$cy - $v0}]
        }
    }
    # A short strap (span) only taps the gate bar in the middle. Metal2 is widened to the via pads along the
    # whole bar, which leaves no notch beside the pads.
    if {$span > 0} {
        set gx0 [expr {$cx - $span / 2.0}]
        set gx1 [expr {$cx + $span / 2.0}]
    } else {
        set gx0 [expr {$x0 + 0.1}]
        set gx1 [expr {$xn - 0.1}]
    }
    if {"top" in $gates} {
        set GT($inst) [list [expr {$gx0 - 0.2}] [expr {$cy + $hw + 0.115}] [expr {$gx1 + 0.2}] [expr {$cy + $hw + 0.8}]]
        rect m3 {*}$GT($inst)
        rect m2 $x0 [expr {$cy + $hw + 0.075}] $xn [expr {$cy + $hw + 0.365}]
        rect via2 $gx0 [expr {$cy + $hw + 0.12}] $gx1 [expr {$cy + $hw + 0.32}]
    }
    if {"bottom" in $gates} {
        set GB($inst) [list [expr {$gx0 - 0.2}] [expr {$cy - $hw - 0.8}] [expr {$gx1 + 0.2}] [expr {$cy - $hw - 0.115}]]
        rect m3 {*}$GB($inst)
        rect m2 $x0 [expr {$cy - $hw - 0.365}] $xn [expr {$cy - $hw - 0.075}]
        rect via2 $gx0 [expr {$cy - $hw - 0.32}] $gx1 [expr {$cy - $hw - 0.12}]
    }
}

# centre line of a band
proc mid {band} {expr {([lindex $band 1] + [lindex $band 3]) / 2.0}}

# Guard ring tab: Metal1 out of the bottom of the ring to a stack up to Metal3
proc ringtap {inst x} {
    global LO
    set w [expr {[par $inst w] / double([par $inst nf])}]
    set yr [expr {[Y $inst] - $w / 2.0 - 0.59}]
    set yt [expr {[B $inst] - 1.0}]
    rect m1 [expr {$x - 0.3}] $yt [expr {$x + 0.3}] $yr
    via $x $yt 1 4
    wire m4 0.6 $x $yt $x [mid $LO($inst)]
    via $x [mid $LO($inst)] 3 4 0.6
}

# RESISTOR ENDS
# end a is the top (or left) contact; a Metal2 tail leads out to a stack up to the given level
proc rend {inst end to} {
    set l [par $inst l]
    set e [expr {$l / 2.0 + 0.24}]
    set o [expr {$e + 1.4}]
    set s [expr {$end eq "a" ? 1 : -1}]
    if {$::ORI($inst) == 0} {
        set x [X $inst]
        set y [expr {[Y $inst] + $s * $o}]
        rect m2 [expr {$x - 0.18}] [expr {[Y $inst] + $s * $e}] [expr {$x + 0.18}] $y
    } else {
        set x [expr {[X $inst] - $s * $o}]
        set y [Y $inst]
        rect m2 [expr {[X $inst] - $s * $e}] [expr {$y - 0.18}] $x [expr {$y + 0.18}]
    }
    if {$to > 2} {via $x $y 2 $to}
    return [list $x $y]
}

# CAPACITOR PLATES
# A MIM's top plate is TopMetal1 inside the box less 0.8 um; its bottom plate is Metal5 filling the box.
proc top {inst} {
    list [expr {[L $inst] + 0.8}] [expr {[B $inst] + 0.8}] [expr {[R $inst] - 0.8}] [expr {[T $inst] - 0.8}]
}

# Metal5 tab from the bottom plate out to a stack down to Metal4 at x y
proc bottomtab {inst x y} {
    set xc [expr {min(max($x, [L $inst] + 1), [R $inst] - 1)}]
    set yc [expr {min(max($y, [B $inst] + 1), [T $inst] - 1)}]
    wire m5 1.0 $x $y $x $yc $xc $yc
    via $x $y 4 5
}

# TopMetal1 tab from the top plate out to x y (a stack down to level `to` when to < 6)
proc toptab {inst x y {to 6}} {
    lassign [top $inst] x1 y1 x2 y2
    set xc [expr {min(max($x, $x1 + 1), $x2 - 1)}]
    set yc [expr {min(max($y, $y1 + 1), $y2 - 1)}]
    wire m6 2.0 $x $y $x $yc $xc $yc
    if {$to < 6} {via $x $y $to 6}
}

load gailna_core
units microns
box values 0 0 0 0

# INPUT CAPACITOR ARRAY
# Abutted units share one Metal5 bottom plate (lg_out); TopMetal1 over the array joins the top plates (rfin).
set s [W cin]
for {set k 0} {$k < 8} {incr k} {
    put xcin[expr {$k + 1}] cin [expr {($k % 2) * $s}] [expr {($k / 2) * $s}]
}
rect m6 0.8 0.8 [expr {2 * $s - 0.8}] [expr {4 * $s - 0.8}]
pin rfin m6 [expr {$s / 2}] [expr {$s / 2}]
rect m5 0.1 [expr {$s - 1}] 0.5 [expr {$s + 1}]
pin lg_out m5 0.3 [expr {$s}]

# CORE PLACEMENT
set x0 [expr {2 * $s + 6}]
set xvss [expr {$x0 + 0.6}]
set yrow 62.0
set ybus 1.0

put sw0 sw0 [expr {$x0 + 4}] [expr {$yrow - [H sw0] / 2}]
put m1 m1 [expr {[R sw0] + 5}] [expr {$yrow - [H m1] / 2}]
put m2 m2 [expr {[R m1] + 3}] [expr {$yrow - [H m2] / 2}]

# One tie ring holds M1 and M2. The generator's own ring is drawn for gate contacts on both ends and
# comes within the pSD space of the gate once one end has none, so the ring is drawn here instead.
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.5}] [expr {$ym - 0.08}] [expr {$x2 - 0.5}] [expr {$ym + 0.08}]
        rect m1 [expr {$x1 + 0.05}] [expr {$ym - 0.13}] [expr {$x2 - 0.05}] [expr {$ym + 0.13}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$xm - 0.08}] [expr {$y1 + 0.5}] [expr {$xm + 0.08}] [expr {$y2 - 0.5}]
        rect m1 [expr {$xm - 0.13}] [expr {$y1 + 0.05}] [expr {$xm + 0.13}] [expr {$y2 - 0.05}]
    }
}
set rx1 [expr {[L m1] - 1.4}]
set rx2 [expr {[R m2] + 1.4}]
set ry1 [expr {min([B m1], [B m2]) - 1.4}]
set ry2 [expr {max([T m1], [T m2]) + 1.4}]
tie $rx1 $ry1 $rx2 [expr {$ry1 + 0.4}]
tie $rx1 [expr {$ry2 - 0.4}] $rx2 $ry2
tie $rx1 $ry1 [expr {$rx1 + 0.4}] $ry2
tie [expr {$rx2 - 0.4}] $ry1 $rx2 $ry2
set hrow [expr {$ry2 - $ry1}]

set ycap [expr {$yrow + $hrow / 2 + 8}]
put cout cout [L m2] $ycap
put cd2 cd2 [expr {[R cout] + 3}] $ycap
put cd1 cd1 [expr {[R cd2] + 3}] $ycap
put cout2 cout2 [expr {[R cd1] + 3}] $ycap
put r1 r1 [expr {[R cout2] + 5}] [expr {$ycap + 1}]

put sw2 sw2 [expr {max([X cd2] - [W sw2] / 2, [R m2] + 4)}] [expr {$yrow - [H sw2] / 2}]
put sw3 sw3 [expr {max([X cout2] - [W sw3] / 2, [R sw2] + 4)}] [expr {$yrow - [H sw3] / 2}]
put sw1 sw1 [expr {max([X r1] - [W sw1] / 2, [R sw3] + 4)}] [expr {$yrow - [H sw1] / 2}]

set ytop [expr {$yrow - $hrow / 2 - 4}]
put cex2 cex2 [L m1] [expr {$ytop - 0.5 - [H cex2]}]
put cex1 cex1 [expr {[R cex2] + 3}] [expr {[T cex2] - [H cex1]}]
put rsw0 rsw0 [expr {[X sw0] - 2}] [expr {$ytop - [H rsw0]}]
put rcex2 rcex2 [expr {[X sw0] + 2.5}] [expr {$ytop - [H rcex2]}]
put rgb rgb [expr {[R cex1] + 3}] [expr {$ytop - 2 - [H rgb]}]
put rsw2 rsw2 [expr {[X sw2] - 2}] [expr {$ytop - [H rsw2]}]
put rcd2 rcd2 [expr {[X sw2] + 1}] [expr {$ytop - [H rcd2]}]
put rsw3 rsw3 [expr {[X sw3] - 3}] [expr {$ytop - [H rsw3]}]
put rcout2 rcout2 [expr {[X sw3]}] [expr {$ytop - [H rcout2]}]
put rout rout [expr {[X sw3] + 3}] [expr {$ytop - [H rout]}]
put rsw1 rsw1 [expr {[X sw1]}] [expr {$ytop - [H rsw1]}]

mos sw0 {bottom}
mos m1 {bottom} 8
mos m2 {top} 4
mos sw2 {bottom}
mos sw3 {bottom}
mos sw1 {top}

# CONTROL AND GROUND BUSES
# Metal3 along the bottom edge: vss, lift_lo, sel_lo; each resistor's lower end drops to its bus in Metal2.
set xend [expr {[R r1] + 3}]
set yvss $ybus
set yhi [expr {$ybus + 2}]
set ylo [expr {$ybus + 4}]
wire m3 1.0 $xvss $yvss $xend $yvss
wire m3 1.0 $x0 $yhi $xend $yhi
wire m3 1.0 $x0 $ylo $xend $ylo
pin vss m3 [expr {$x0 + 2}] $yvss
pin lift_lo m3 [expr {$x0 + 2}] $yhi
pin sel_lo m3 [expr {$x0 + 2}] $ylo

proc tobus {inst yb} {
    lassign [rend $inst b 2] x y
    wire m2 0.4 $x $y $x $yb
    via $x $yb 2 3 0.4
}
foreach r {rsw0 rsw2 rsw3 rsw1} {tobus $r $ylo}
foreach r {rcex2 rcd2 rcout2} {tobus $r $yhi}
tobus rout $yvss

# INPUT PAIR
# s: SW0 and M1 lower bands are one strap; dm1: M1 and M2 upper bands are one strap. M1 has its gate
# bar only on the s side and M2 only on the dm1 side, so no gate metal runs along dm1 strips of M1 or d strips of M2.
rect m3 [lindex $LO(sw0) 2] [lindex $LO(sw0) 1] [lindex $LO(m1) 0] [lindex $LO(sw0) 3]
rect m3 [lindex $UP(m1) 2] [lindex $UP(m1) 1] [lindex $UP(m2) 0] [lindex $UP(m1) 3]
pin s m3 [expr {[lindex $LO(sw0) 2] + 1}] [mid $LO(sw0)]
pin vcas m3 [X m2] [mid $GT(m2)]

# g: a stack below M1's gate strap feeds TopMetal1 to Cex2, Cex1 and the bias resistor
set xg [X m1]
set yg [expr {$ry1 - 0.8}]
rect m3 [expr {$xg - 0.5}] $yg [expr {$xg + 0.5}] [lindex $GB(m1) 3]
via $xg $yg 3 6
wire m6 2.0 $xg $yg [expr {[X rgb] + 1}] $yg
toptab cex2 $xg $yg
toptab cex1 [expr {[X cex1] - 1.5}] $yg
lassign [rend rgb a 6] xa ya
wire m6 2.0 $xa $ya $xa $yg
pin g m6 $xg $yg
lassign [rend rgb b 3] xb yb
pin vbias m3 $xb $yb

# s: Cex1's bottom plate up to M1's lower band
set xs [expr {[X cex1] + 1.5}]
set ys [expr {[T cex1] + 1.5}]
rect m5 [expr {$xs - 0.5}] [expr {[T cex1] - 1}] [expr {$xs + 0.5}] $ys
via $xs $ys 4 5
set xs1 [expr {[R m1] - 1.5}]
wire m4 0.6 $xs $ys $xs1 $ys $xs1 [mid $LO(m1)]
via $xs1 [mid $LO(m1)] 3 4 0.6

# cex2_b: SW0 upper band, Cex2 bottom plate, lift resistor
set xb2 [expr {[L cex2] - 2}]
rect m3 [lindex $UP(sw0) 2] [lindex $UP(sw0) 1] [expr {$xb2 + 0.5}] [lindex $UP(sw0) 3]
bottomtab cex2 $xb2 [expr {[Y cex2] + 5}]
wire m4 0.6 $xb2 [expr {[Y cex2] + 5}] $xb2 [mid $UP(sw0)]
via $xb2 [mid $UP(sw0)] 3 4 0.6
lassign [rend rcex2 a 4] xa ya
wire m4 0.6 $xa $ya $xa [mid $UP(sw0)]
via $xa [mid $UP(sw0)] 3 4 0.6

# sw0_g
lassign [rend rsw0 a 4] xa ya
wire m4 0.6 $xa $ya $xa [mid $GB(sw0)]
via $xa [mid $GB(sw0)] 3 4 0.6

# d: stacks along M2's lower band up to TopMetal1, which rises into Cout's top plate; short bridges
# join the tank plates, so the top plates themselves carry d and no long strap is needed
set nd 4
for {set k 0} {$k < $nd} {incr k} {
    set x [expr {[lindex $LO(m2) 0] + 2 + $k * ([W m2] - 5) / ($nd - 1)}]
    via $x [mid $LO(m2)] 3 6 0.9
}
set yd [expr {[T m2] + 1}]
rect m6 [lindex $LO(m2) 0] [mid $LO(m2)] [lindex $LO(m2) 2] $yd
rect m6 [expr {[L cout] + 1}] [expr {$yd - 1}] [expr {[R cout] - 1}] [expr {[B cout] + 2}]
set ybr0 [expr {$ycap + 1.5}]
set ybr1 [expr {$ycap + 4.5}]
foreach {a b} {cout cd2 cd2 cd1 cd1 cout2} {rect m6 [expr {[R $a] - 1}] $ybr0 [expr {[L $b] + 1}] $ybr1}
lassign [rend r1 b 6] xa ya
wire m6 2.0 $xa $ya $xa [expr {($ybr0 + $ybr1) / 2}] [expr {[R cout2] - 1}] [expr {($ybr0 + $ybr1) / 2}]
pin d m6 [X m2] [mid $LO(m2)]

# TANK SWITCHES
# cd2_b: SW2 upper band up to CD2's bottom plate, lift resistor from below
set ybt [expr {$ycap - 1.8}]
proc switchcap {sw cap res xoff} {
    global UP ybt
    set x [expr {[X $sw] + $xoff}]
    wire m4 0.6 $x [mid $UP($sw)] $x $ybt
    via $x [mid $UP($sw)] 3 4 0.6
    bottomtab $cap $x $ybt
    lassign [rend $res a 4] xa ya
    wire m4 0.6 $xa $ya $xa [mid $UP($sw)]
    via $xa [mid $UP($sw)] 3 4 0.6
}
switchcap sw2 cd2 rcd2 -3
switchcap sw3 cout2 rcout2 -3

proc switchgate {sw res} {
    global GB
    lassign [rend $res a 4] xa ya
    wire m4 0.6 $xa $ya $xa [mid $GB($sw)]
    via $xa [mid $GB($sw)] 3 4 0.6
}
switchgate sw2 rsw2
switchgate sw3 rsw3

# vss: SW2 lower band to CD1's bottom plate and down to the bus
set xv [expr {[X cd1]}]
rect m3 [lindex $LO(sw2) 0] [lindex $LO(sw2) 1] [expr {$xv + 0.5}] [lindex $LO(sw2) 3]
wire m4 0.6 $xv [mid $LO(sw2)] $xv $ybt
via $xv [mid $LO(sw2)] 3 4 0.6
bottomtab cd1 $xv $ybt
set xv2 [expr {[lindex $LO(sw2) 0] + 1}]
wire m4 0.6 $xv2 [mid $LO(sw2)] $xv2 $yvss
via $xv2 [mid $LO(sw2)] 3 4 0.6
via $xv2 $yvss 3 4 0.6
ringtap sw2 [expr {[X sw2] + 3}]

# rfout: SW3 lower band, Cout's bottom plate, the output resistor, the detector coupling capacitor
set yrf [expr {$yrow + $hrow / 2 + 1.2}]
set xrf [expr {[L cout] + 2}]
bottomtab cout $xrf $ybt
wire m4 0.6 $xrf $ybt $xrf $yrf
via $xrf $yrf 3 4 0.6
set xr3 [expr {[X sw3] + 3}]
wire m3 0.8 $xrf $yrf $xr3 $yrf
wire m4 0.6 $xr3 $yrf $xr3 [mid $LO(sw3)]
via $xr3 $yrf 3 4 0.6
via $xr3 [mid $LO(sw3)] 3 4 0.6
lassign [rend rout a 4] xa ya
wire m4 0.6 $xa $ya $xa [mid $LO(sw3)]
via $xa [mid $LO(sw3)] 3 4 0.6
pin rfout m3 [expr {$xrf + 3}] $yrf

# R1 and SW1: r1_b runs down beside R1 to SW1's upper band
set x1b [expr {[X sw1] - 2}]
set xgs [expr {[X sw1] + 2}]
set xvdd [expr {[X sw1] + 4}]
rect m3 [expr {$x1b - 0.5}] [lindex $UP(sw1) 1] [lindex $UP(sw1) 2] [lindex $UP(sw1) 3]
rect m3 [lindex $GT(sw1) 0] [lindex $GT(sw1) 1] [expr {$xgs + 0.5}] [lindex $GT(sw1) 3]
rect m3 [lindex $LO(sw1) 0] [lindex $LO(sw1) 1] [expr {$xvdd + 0.5}] [lindex $LO(sw1) 3]
lassign [rend r1 a 4] xa ya
wire m4 0.6 $xa $ya $x1b $ya $x1b [mid $UP(sw1)]
via $x1b [mid $UP(sw1)] 3 4 0.6
lassign [rend rsw1 a 4] xa ya
wire m4 0.6 $xa $ya $xgs $ya $xgs [mid $GT(sw1)]
via $xgs [mid $GT(sw1)] 3 4 0.6
ringtap sw1 [expr {[X sw1] + 0.8}]
via $xvdd [mid $LO(sw1)] 3 4 0.6

# DETECTOR PLACEMENT
set xd [expr {$x0 + 3}]
set yd0 [expr {max([T cout2], [T cd2]) + 6}]
set xrow [expr {$xd + 16}]

# tails row: td1 tr1 ref tr2 td2, then the mirror
set ytail [expr {$yd0 + 3 + [H tail] / 2}]
set x $xrow
foreach {inst key} {td1 tail tr1 tail tref tref tr2 tail td2 tail} {
    put $inst $key $x [expr {$ytail - [H $key] / 2}]
    set x [expr {[R $inst] + 1.5}]
}
put msink msink [expr {$x + 3}] [expr {$ytail - [H msink] / 2}]
put mpin mp [expr {[R msink] + 3}] [expr {$ytail - [H mp] / 2}]
put mpout mp [expr {[R mpin] + 1}] [expr {$ytail - [H mp] / 2}]
foreach inst {td1 tr1 tref tr2 td2 msink mpin mpout} {mos $inst {top}}

# pair row: dummy, 1a 3a 2a 4a 4b 2b 3b 1b, dummy
set ysrc [expr {[lindex $GT(td1) 3] + 1.6}]
set ysrr [expr {$ysrc + 1.6}]
set ypair [expr {$ysrr + 2.0 + [H mref] / 2}]
set x $xrow
foreach {inst key} {dum1 dum m1a mrf m3a mrf m2a mref m4a mref m4b mref m2b mref m3b mrf m1b mrf dum2 dum} {
    put $inst $key $x [expr {$ypair - [H $key] / 2}]
    set x [expr {[R $inst] + 1.0}]
}
put mbias mbias [expr {$x + 4}] [expr {$ypair - [H mbias] / 2}]
foreach inst {dum1 m1a m3a m2a m4a m4b m2b m3b m1b dum2 mbias} {mos $inst {top}}

set ygate [expr {[lindex $GT(m1a) 3] + 1.4}]
set ygate_rf $ygate
set ygate_ref [expr {$ygate + 1.4}]
set ygate_rep1 [expr {$ygate + 2.8}]
set ygate_rep2 [expr {$ygate + 4.2}]
set yvdd [expr {$ygate + 5.8}]

# resistor stack: horizontal, left ends staggered so each drops on its own Metal4 track
set yres [expr {$yvdd + 3.0}]
set k 0
foreach {inst key} {rg1 rg rg2 rg rg3 rg rg4 rg rfd rf rfr rf rbias rbias} {
    put $inst $key [expr {$xd + 2 + 1.6 * $k}] [expr {$yres + 2.0 * $k - 0.25}] 90
    incr k
}

set ycaps [expr {[Y rbias] + 8}]
# The plates sit 0.2 um apart for the TopMetal1 space; Metal5 fills the gaps, so the bottom plates form one vss plate.
put csd csrc $xd $ycaps
put csr csrc [expr {[R csd] + 0.2}] $ycaps
put cfd cf [expr {[R csr] + 0.2}] $ycaps
put cbias cbias [expr {[R cfd] + 0.2}] $ycaps
put cfr cf [expr {[R cbias] + 0.2}] $ycaps
foreach {a b} {csd csr csr cfd cfd cbias cbias cfr} {
    rect m5 [R $a] [expr {max([B $a], [B $b])}] [L $b] [expr {min([T $a], [T $b])}]
}
put dcin dcin [expr {[R cfr] + 3}] $ycaps
set ystack [expr {$ycaps - 2.5}]
set yjog [expr {$ycaps - 5}]

# substrate ties beside both rows
proc ptap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect psc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.13}] [expr {$x2 - 0.05}] [expr {$y + 0.13}]
}
set xtapl [expr {$xvss - 0.5}]
set xtapr [expr {[R mpout] + 1}]
set ytap1 [expr {[B td1] - 1.2}]
set ytap2 [expr {([T td1] + [B m1a]) / 2}]
set ytap3 [expr {[T m1a] + 0.9}]
foreach y [list $ytap1 $ytap2 $ytap3] {
    ptap $xtapl [expr {$y == $ytap3 ? [R mbias] + 1 : $xtapr}] $y
    via $xvss $y 1 4 0.5
}

# DETECTOR WIRING
# vss: the tails' own strap, the dummies, rbias and the capacitor plates return on the Metal4 line at xvss
rect m3 [lindex $LO(td1) 0] [lindex $LO(td1) 1] [lindex $LO(msink) 2] [lindex $LO(td1) 3]
rect m3 $xvss [lindex $LO(td1) 1] [lindex $LO(td1) 0] [lindex $LO(td1) 3]
via [expr {$xvss + 0.1}] [mid $LO(td1)] 3 4 0.6
wire m4 0.8 $xvss $yvss $xvss [expr {$ycaps + 3}]
via $xvss $yvss 3 4 0.6
bottomtab csd $xvss [expr {$ycaps + 3}]

foreach d {dum1 dum2} {
    set xo [expr {$d eq "dum1" ? [lindex $UP($d) 0] - 0.4 : [lindex $UP($d) 2] + 0.4}]
    rect m3 [expr {min($xo, [lindex $UP($d) 0])}] [lindex $LO($d) 1] [expr {max($xo, [lindex $UP($d) 2])}] [lindex $GT($d) 3]
    wire m4 0.6 [X $d] [mid $UP($d)] [X $d] [mid $LO(td1)]
    via [X $d] [mid $UP($d)] 3 4 0.6
    via [X $d] [mid $LO(td1)] 3 4 0.6
}

# ibias_det: gate straps of the tails row, the reference diode
rect m3 [lindex $GT(td1) 0] [lindex $GT(td1) 1] [lindex $GT(msink) 2] [lindex $GT(td1) 3]
rect m3 [lindex $UP(tref) 0] [lindex $UP(tref) 1] [lindex $UP(tref) 2] [lindex $GT(tref) 3]
pin ibias_det m3 [X tref] [mid $GT(tref)]

foreach inst {rg1 rg2 rg3 rg4 rfd rfr rbias} {set END($inst) [rend $inst a 4]}
proc xa {inst} {lindex $::END($inst) 0}

# source buses
wire m3 0.8 [xa rfd] $ysrc [lindex $UP(msink) 0] $ysrc
wire m3 0.8 [xa rfr] $ysrr [lindex $UP(msink) 0] $ysrr
foreach {inst y} [list td1 $ysrc tr1 $ysrr tr2 $ysrr td2 $ysrc] {
    set x [expr {[X $inst] + 2}]
    wire m4 0.6 $x [mid $UP($inst)] $x $y
    via $x [mid $UP($inst)] 3 4 0.6
    via $x $y 3 4 0.6
}
foreach {inst y} [list m1a $ysrc m2a $ysrc m2b $ysrc m1b $ysrc m3a $ysrr m4a $ysrr m4b $ysrr m3b $ysrr] {
    wire m4 0.6 [X $inst] [mid $LO($inst)] [X $inst] $y
    via [X $inst] [mid $LO($inst)] 3 4 0.6
    via [X $inst] $y 3 4 0.6
}

# gate buses
wire m3 0.8 [xa rg1] $ygate_rf [expr {[X dcin] + 2}] $ygate_rf
wire m3 0.8 [xa rg2] $ygate_ref [lindex $UP(dum2) 0] $ygate_ref
wire m3 0.8 [xa rg3] $ygate_rep1 [lindex $UP(dum2) 0] $ygate_rep1
wire m3 0.8 [xa rg4] $ygate_rep2 [lindex $UP(dum2) 0] $ygate_rep2
foreach {inst y} [list m1a $ygate_rf m1b $ygate_rf m2a $ygate_ref m2b $ygate_ref \
                     m3a $ygate_rep1 m3b $ygate_rep1 m4a $ygate_rep2 m4b $ygate_rep2] {
    wire m4 0.6 [X $inst] [mid $GT($inst)] [X $inst] $y
    via [X $inst] [mid $GT($inst)] 3 4 0.6
    via [X $inst] $y 3 4 0.6
}
foreach {inst y} [list rg1 $ygate_rf rg2 $ygate_ref rg3 $ygate_rep1 rg4 $ygate_rep2 rfd $ysrc rfr $ysrr rbias [mid $LO(td1)]] {
    lassign $END($inst) xa ya
    wire m4 0.6 $xa $ya $xa $y
    via $xa $y 3 4 0.6
}

# vdd: pair drains, mirror sources, SW1
rect m3 [lindex $UP(m1a) 0] [lindex $UP(m1a) 1] [lindex $UP(m1b) 2] [lindex $UP(m1a) 3]
rect m3 [lindex $LO(mpin) 0] [lindex $LO(mpin) 1] [lindex $LO(mpout) 2] [lindex $LO(mpin) 3]
set xvd [expr {[X m4b] + 1.3}]
wire m4 0.6 $xvd [mid $UP(m4b)] $xvd $yvdd
via $xvd [mid $UP(m4b)] 3 4 0.6
via $xvd $yvdd 3 4 0.6
wire m3 0.8 [expr {$xvd - 0.5}] $yvdd $xvdd $yvdd
wire m4 0.6 $xvdd [mid $LO(sw1)] $xvdd $yvdd
via $xvdd $yvdd 3 4 0.6
set xmv [expr {[X mpin] - 1.2}]
wire m4 0.6 $xmv [mid $LO(mpin)] $xmv $yvdd
via $xmv [mid $LO(mpin)] 3 4 0.6
via $xmv $yvdd 3 4 0.6
foreach inst {mpin mpout} {ringtap $inst [expr {[X $inst] + 0.8}]}
pin vdd m3 [expr {$xvdd - 2}] $yvdd

# pbias: sink drain, mirror input diode and gates
rect m3 [lindex $UP(msink) 0] [lindex $UP(msink) 1] [lindex $UP(mpin) 2] [lindex $UP(mpin) 3]
rect m3 [lindex $UP(mpin) 0] [lindex $UP(mpin) 1] [lindex $UP(mpin) 2] [lindex $GT(mpin) 3]
rect m3 [lindex $GT(mpin) 0] [lindex $GT(mpin) 1] [lindex $GT(mpout) 2] [lindex $GT(mpin) 3]

# bias: mirror output, diode copy, gate resistors, filter capacitor
set xbias [X cbias]
set xmo [expr {[X mpout] + 0.6}]
wire m4 0.6 $xmo [mid $UP(mpout)] $xmo [Y rg1]
via $xmo [mid $UP(mpout)] 3 4 0.6
via $xmo [Y rg1] 3 4 0.6
rect m3 [lindex $UP(mbias) 0] [lindex $UP(mbias) 1] [lindex $UP(mbias) 2] [lindex $GT(mbias) 3]
wire m3 0.8 [lindex $UP(mbias) 2] [mid $GT(mbias)] $xbias [mid $GT(mbias)]
via $xbias [mid $GT(mbias)] 3 4 0.6
wire m4 0.6 $xbias [mid $GT(mbias)] $xbias $ystack
foreach inst {rg1 rg2 rg3 rg4} {
    lassign [rend $inst b 3] xb yb
    wire m3 0.9 [expr {$inst eq "rg1" ? min($xb, $xmo) : $xb}] $yb $xbias $yb
    via $xbias $yb 3 4 0.6
}
via $xbias $ystack 4 6
toptab cbias $xbias $ystack

# bias_low: diode copy source to rbias
set xbl [X mbias]
wire m4 0.6 $xbl [mid $LO(mbias)] $xbl [Y rbias]
via $xbl [mid $LO(mbias)] 3 4 0.6
lassign [rend rbias b 3] xb yb
wire m3 0.6 $xb $yb $xbl $yb
via $xbl $yb 3 4 0.6

# det_p, det_n: filter resistors to their capacitors
foreach {res cap name dx} {rfd cfd det_p 4 rfr cfr det_n -4} {
    lassign [rend $res b 3] xb yb
    set xt [expr {[X $cap] + $dx}]
    wire m3 0.6 $xb $yb $xt $yb
    via $xt $yb 3 4 0.6
    wire m4 0.6 $xt $yb $xt $ystack
    via $xt $ystack 4 6
    toptab $cap $xt $ystack
    pin $name m4 $xt [expr {$yb + 1}]
}

# src_det, src_rep: the source capacitors join the filter resistors' left ends
foreach {res cap y} [list rfd csd $ystack rfr csr $yjog] {
    lassign $END($res) xa ya
    set xt [X $cap]
    via $xt $y 3 6
    toptab $cap $xt $y
    wire m3 0.8 $xt $y $xa $y
    wire m4 0.6 $xa $ya $xa $y
    via $xa $y 3 4 0.6
}

# rfout up to the coupling capacitor, its bottom plate to gate_rf
set xrc [expr {[X dcin] + 6}]
wire m4 0.6 $xrc $yrf $xrc $ystack
via $xrc $yrf 3 4 0.6
wire m3 0.8 $xr3 $yrf $xrc $yrf
via $xrc $ystack 4 6
toptab dcin $xrc $ystack
set xgr [expr {[X dcin] - 2}]
bottomtab dcin $xgr $ystack
wire m4 0.6 $xgr $ystack $xgr $ygate_rf
via $xgr $ygate_rf 3 4 0.6

# WRITE
select top cell
gds write gailna_core.gds
quit -noprompt
