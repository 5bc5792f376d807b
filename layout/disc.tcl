# Goatrim disc layout: four device rows, each with wiring channels; writes build/layout/disc.gds.
# Wiring: Metal2 device pads, Metal3 stubs down or up to a channel, Metal4 tracks, Metal5 risers at the right.

# stub, track and riser widths; wires run 0.25 um past their end vias (endcaps)
set W3 0.2
set W 0.3
set E 0.25
proc rect {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; paint $layer }

# via from Metal(k) to Metal(k+1), 0.2 square cut area in Magic's units
proc via {k x y} { rect via$k [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }

# a kit device (its PCell), centre at x y; its labels become terminals T(inst.label)
array set T {}
array set BB {}
# one PCell per parameter set: its name, box and labels
array set GC {}
proc gc {type par} {
    global GC
    set key "$type $par"
    if {![info exists GC($key)]} {
        set c [magic::gencell_makecell sg13g2::$type {*}$par]
        load $c
        select top cell
        set bb [box values]
        set labs {}
        set i [port first]
        while {$i >= 0} {
            set n [port $i name]
            findlabel $n
            set b [box values]
            lappend labs $n [lindex $b 0] [lindex $b 1]
            set j [port $i next]
            if {$j <= $i} break
            set i $j
        }
        load disc
        set GC($key) [list $c $bb $labs]
    }
    return $GC($key)
}
proc dev {inst type x y args} {
    global T BB
    lassign [gc $type $args] c bb labs
    box $x $y $x $y
    getcell $c child 0 0 parent $x $y
    identify $inst
    foreach {n lx ly} $labs {
        set px [expr {$x+$lx}]; set py [expr {$y+$ly}]
        set T($inst.$n) [list $px $py]
        # pads grown to the kit's minimum Metal1 and Metal2 areas: gates up, drains and sources and R2 down, R1 up
        switch -glob $n {
            G* - R1 { set y1 $py; set y2 [expr {$py+0.65}] }
            C* { continue }
            default { set y1 [expr {$py-0.75}]; set y2 $py }
        }
        foreach l {metal1 metal2} { rect $l [expr {$px-0.1}] $y1 [expr {$px+0.1}] $y2 }
    }
    # narrow devices: the kit cell's own gate contact sits too near its drain and source contacts (Metal1
    # spacing); these come without it, and get a poly extension with a contact 0.25 um further out
    if {[dict exists $args topc] && [dict get $args topc] == 0} {
        set w [dict get $args w]; set l [dict get $args l]
        set yt [expr {$y + $w/2.0}]
        set yc [expr {$yt + 0.4}]
        rect poly [expr {$x-$l/2.0}] [expr {$yt-0.05}] [expr {$x+$l/2.0}] [expr {$yc+0.15}]
        rect pc [expr {$x-0.08}] [expr {$yc-0.08}] [expr {$x+0.08}] [expr {$yc+0.08}]
        foreach lay {metal1 metal2} { rect $lay [expr {$x-0.15}] [expr {$yc-0.15}] [expr {$x+0.15}] [expr {$yc+0.45}] }
        via 1 $x $yc
        set T($inst.G) [list $x $yc]
    }
    set BB($inst) [list [expr {$x+[lindex $bb 0]}] [expr {$y+[lindex $bb 1]}] [expr {$x+[lindex $bb 2]}] [expr {$y+[lindex $bb 3]}]]
    return [expr {[lindex $bb 2]-[lindex $bb 0]}]
}

# a row of devices left to right from x0, centres on one line, the tallest touching ytop; returns the row's box
proc row {ytop x0 gap devs} {
    global BB
    set h 0
    foreach d $devs { set bb [lindex [gc [lindex $d 1] [lrange $d 2 end]] 1]; set h [expr {max($h,[lindex $bb 3])}] }
    set y [expr {$ytop - $h}]
    set x $x0
    set ymin 1e9; set ymax -1e9
    foreach d $devs {
        set inst [lindex $d 0]; set type [lindex $d 1]; set par [lrange $d 2 end]
        set bb [lindex [gc $type $par] 1]
        set w [expr {[lindex $bb 2]-[lindex $bb 0]}]
        dev $inst $type [expr {$x - [lindex $bb 0]}] $y {*}$par
        set b $BB($inst)
        set ymin [expr {min($ymin,[lindex $b 1])}]; set ymax [expr {max($ymax,[lindex $b 3])}]
        set x [expr {$x + $w + $gap}]
    }
    return [list $x0 $ymin [expr {$x-$gap}] $ymax]
}

# a substrate or well tap block at x y (2 x 1 um), with a Metal2 pad for its terminal T(name.t)
proc tap {name kind x y} {
    global T
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    rect $d [expr {$x-1.0}] [expr {$y-0.5}] [expr {$x+1.0}] [expr {$y+0.5}]
    rect $c [expr {$x-0.8}] [expr {$y-0.2}] [expr {$x+0.8}] [expr {$y+0.2}]
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    via 1 $x $y
    set T($name.t) [list $x $y]
}

# a tap strip from x0 to x1 at y (0.6 um tall), terminal T(name.t) near its left end
proc strip {name kind x0 x1 y} {
    global T
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    rect $d $x0 [expr {$y-0.3}] $x1 [expr {$y+0.3}]
    rect $c [expr {$x0+0.15}] [expr {$y-0.15}] [expr {$x1-0.15}] [expr {$y+0.15}]
    set xt [expr {$x0+0.6}]
    rect metal2 [expr {$xt-0.2}] [expr {$y-0.2}] [expr {$xt+0.2}] [expr {$y+0.2}]
    via 1 $xt $y
    set T($name.t) [list $xt $y]
}

# a Metal3 stub from a terminal (Metal2 pad) to the track at yt, with its vias
proc stub {term yt} {
    global T W3 E
    set x [lindex $T($term) 0]; set y [lindex $T($term) 1]
    via 2 $x $y
    rect metal3 [expr {$x-$W3/2}] [expr {min($y,$yt)-$E}] [expr {$x+$W3/2}] [expr {max($y,$yt)+$E}]
    via 3 $x $yt
    return $x
}

# one net in one channel: its stubs now, its Metal4 track later (tracks), from the leftmost stub to the
# rightmost, and to the net's riser where it has one (rise = 1)
set TR {}
proc track {net yt terms {rise 0}} {
    global TR
    set xs {}
    foreach t $terms { lappend xs [stub $t $yt] }
    lappend TR [list $net $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $rise]
}

# a riser's place: where the net's tracks overlap (or mid-gap), 0.8 um from every riser placed before it
set USED {}
proc place_riser {net} {
    global TR USED XR
    set x1s {}; set x2s {}; set ys {}
    foreach t $TR { lassign $t n yt a b r; if {$n eq $net && $r} { lappend x1s $a; lappend x2s $b; lappend ys $yt } }
    set lo [tcl::mathfunc::min {*}$x2s]; set hi [tcl::mathfunc::max {*}$x1s]
    set x0 [expr {round(($lo+$hi)/2.0*200)/200.0}]
    set ylo [tcl::mathfunc::min {*}$ys]; set yhi [tcl::mathfunc::max {*}$ys]
    foreach d {0 0.8 -0.8 1.6 -1.6 2.4 -2.4 3.2 -3.2 4.0 -4.0 4.8 -4.8 5.6 -5.6 6.4 -6.4} {
        set x [expr {$x0+$d}]; set ok 1
        foreach u $USED { lassign $u ux uy1 uy2; if {abs($ux-$x) < 0.79 && $uy1 < $yhi+1 && $uy2 > $ylo-1} { set ok 0 } }
        if {$ok} break
    }
    lappend USED [list $x $ylo $yhi]
    set XR($net) $x
}

# every track, then every riser (Metal5, joining a net's tracks)
proc tracks {} {
    global TR XR W E SPAN
    foreach t $TR {
        lassign $t n yt a b r
        if {$r} { set a [expr {min($a,$XR($n))}]; set b [expr {max($b,$XR($n))}] }
        rect metal4 [expr {$a-$E}] [expr {$yt-$W/2}] [expr {$b+$E}] [expr {$yt+$W/2}]
        set SPAN($n,$yt) $a
    }
}
proc riser {net} {
    global W E TR XR
    set ys {}
    foreach t $TR { lassign $t n yt a b r; if {$n eq $net && $r} { lappend ys $yt } }
    set x $XR($net)
    rect metal5 [expr {$x-$W/2}] [expr {[tcl::mathfunc::min {*}$ys]-$E}] [expr {$x+$W/2}] [expr {[tcl::mathfunc::max {*}$ys]+$E}]
    foreach y $ys { via 4 $x $y }
}

# a label on Metal4 at the left end of the net's track at y; a port unless inner
proc pin {net y {inner 0}} {
    global SPAN
    set x [expr {$SPAN($net,$y)-0.18}]
    box $x $y $x $y
    label $net c metal4
    if {!$inner} { port make }
}

load disc
drc off
snap internal

# ---- devices ----
set P2 {sg13_lv_pmos w 2 l 6.5 nf 1 m 1 botc 0}
# row 1, PMOS: first-stage pair ABBA between dummies (over the rows that it feeds); bias diode, tail, stage-2 bias
set r1 [row 0 2.5 1.0 [list \
    [list DP1 {*}$P2] [list M1a {*}$P2] [list M2a {*}$P2] [list M2b {*}$P2] [list M1b {*}$P2] [list DP2 {*}$P2] \
    [list M7 sg13_lv_pmos w 1 l 2 nf 1 m 1 botc 0] \
    [list M8t sg13_lv_pmos w 6 l 2 nf 3 m 1 botc 0] \
    [list M11 sg13_lv_pmos w 0.5 l 2 nf 1 m 1 botc 0]]]
# channel 1 tracks, top down
set c1 [expr {[lindex $r1 1] - 1.2}]
foreach {n k} {ib_disc 0 tail 1 vdd 2 a 3 ith 4 nb 5 sh_out 6 vref 7} { set Y1($n) [expr {$c1 - 0.8*$k}] }
# row 2, PMOS: stage-2 mirror, clamp and its level shift, stage 3, inverters
set r2 [row [expr {$c1 - 0.8*7 - 2.2}] 2.5 1.0 [list \
    [list M6a sg13_lv_pmos w 0.5 l 0.5 nf 1 m 1 botc 0] [list M6b sg13_lv_pmos w 0.5 l 0.5 nf 1 m 1 botc 0] \
    [list Mc sg13_lv_pmos w 0.15 l 1 nf 1 m 1 botc 0 topc 0] [list M8 sg13_lv_pmos w 0.25 l 0.5 nf 1 m 1 botc 0 topc 0] \
    [list M16 sg13_lv_pmos w 0.15 l 0.5 nf 1 m 1 botc 0 topc 0] [list M18 sg13_lv_pmos w 0.3 l 0.5 nf 1 m 1 botc 0 topc 0] \
    [list Mr sg13_lv_pmos w 2 l 1 nf 1 m 1 botc 0]]]
set c2 [expr {[lindex $r2 1] - 1.2}]
foreach {n k} {pb2 0 vdd 1 x 2 vss 3 y 4 disc 5 yb 6 cgp 7} { set Y2($n) [expr {$c2 - 0.8*$k}] }
# row 3, NMOS: bias, stage-2 tail, pair ABBA between dummies, stage-3 load, hysteresis, inverters
set N1 {sg13_lv_nmos w 0.5 l 1 nf 1 m 1 botc 0}
set r3 [row [expr {$c2 - 0.8*7 - 2.2}] 2.5 1.0 [list \
    [list DN1 {*}$N1] [list M5a1 {*}$N1] [list M5b1 {*}$N1] [list M5b2 {*}$N1] [list M5a2 {*}$N1] [list DN2 {*}$N1] \
    [list Mhs sg13_lv_nmos w 0.15 l 0.5 nf 1 m 1 botc 0 topc 0] [list M17 sg13_lv_nmos w 0.15 l 0.5 nf 1 m 1 botc 0 topc 0] \
    [list M19 sg13_lv_nmos w 0.3 l 0.5 nf 1 m 1 botc 0 topc 0] [list M10 sg13_lv_nmos w 2 l 2 nf 1 m 1 botc 0] \
    [list M12 sg13_lv_nmos w 2 l 2 nf 1 m 1 botc 0] [list M9 sg13_lv_nmos w 5 l 2 nf 1 m 1 botc 0] \
    [list Mir sg13_lv_nmos w 0.5 l 2 nf 1 m 1 botc 0] [list Mh sg13_lv_nmos w 0.8 l 2 nf 1 m 1 botc 0]]]
set c3 [expr {[lindex $r3 1] - 1.2}]
foreach {n k} {t2 0 vss 1 x 2 nb 3 pb2 4 h1 5 a 6 ith 7 y 8 disc 9 yb 10 cgp 11} { set Y3($n) [expr {$c3 - 0.8*$k}] }
# channel 4 (row 4's upper terminals), bottom up
set c4 [expr {$c3 - 0.8*11 - 1.5}]
foreach {n k} {a 0 ith 1 vss 2 l1 3 l2 4} { set Y4($n) [expr {$c4 - 0.8*$k}] }
# row 4: rhigh loads, Ra and Rb interleaved, a dummy at each end (0.5/16, bar 0, no guard ring)
set R {rhigh w 0.5 l 16 m 1 bar 0 guard 0}
set rl [list [list DR1 {*}$R]]
foreach k {8 7 6 5 4 3 2 1} { lappend rl [list Ra$k {*}$R] [list Rb$k {*}$R] }
lappend rl [list DR2 {*}$R]
set r4 [row [expr {$Y4(l2) - 1.0}] 4.0 1.4 $rl]
set c5 [expr {[lindex $r4 1] - 1.0}]
foreach {n k} {l1 0 l2 1 vss 2} { set Y5($n) [expr {$c5 - 0.8*$k}] }

# ---- taps and wells ----
# a strip above each transistor row (latch-up: every diffusion within 20 um of its tie)
foreach {n k r} [list tn1 n $r1 tn2 n $r2 tp3 p $r3] { strip $n $k 0.0 [expr {[lindex $r 2]}] [expr {[lindex $r 3]+1.1}] }
tap tp4 p 1.0 [expr {[lindex $r4 1]+1.0}]
foreach r [list $r1 $r2] { rect nwell -0.5 [expr {[lindex $r 1]}] [expr {[lindex $r 2]+0.5}] [expr {[lindex $r 3]+1.8}] }

# ---- channel 1 (row 1, stubs down) ----
track ib_disc $Y1(ib_disc) {M7.D M7.G M8t.G0 M8t.G1 M8t.G2 M11.G}
track vdd $Y1(vdd) {tn1.t M7.S M8t.S1 M8t.S2 M11.S DP1.D DP1.G DP1.S DP2.D DP2.G DP2.S} 1
track tail $Y1(tail) {M8t.D0 M8t.D2 M1a.S M2a.S M2b.S M1b.S}
track nb $Y1(nb) {M11.D} 1
track a $Y1(a) {M1a.D M1b.D} 1
track ith $Y1(ith) {M2a.D M2b.D} 1
track sh_out $Y1(sh_out) {M1a.G M1b.G}
track vref $Y1(vref) {M2a.G M2b.G}

# ---- channel 2 (row 2) ----
track vdd $Y2(vdd) {tn2.t M6a.S M6b.S M8.S M16.S M18.S} 1
track pb2 $Y2(pb2) {M6a.D M6a.G M6b.G Mr.S} 1
track x $Y2(x) {M6b.D Mc.S M8.G} 1
track y $Y2(y) {M8.D M16.G} 1
track cgp $Y2(cgp) {Mr.D Mr.G Mc.G} 1
track vss $Y2(vss) {Mc.D} 1
track yb $Y2(yb) {M16.D M18.G} 1
track disc $Y2(disc) {M18.D} 1

# ---- channel 3 (row 3) ----
track nb $Y3(nb) {M12.D M12.G M9.G Mir.G Mh.G M10.G} 1
track vss $Y3(vss) {tp3.t M12.S M9.S Mir.S Mh.S DN1.D DN1.G DN1.S DN2.D DN2.G DN2.S M10.S M17.S M19.S} 1
track t2 $Y3(t2) {M9.D M5a1.S M5b1.S M5b2.S M5a2.S}
track x $Y3(x) {M5a1.D M5a2.D Mhs.D} 1
track pb2 $Y3(pb2) {M5b1.D M5b2.D} 1
track a $Y3(a) {M5a1.G M5a2.G} 1
track ith $Y3(ith) {M5b1.G M5b2.G} 1
track y $Y3(y) {M10.D Mhs.G M17.G} 1
track cgp $Y3(cgp) {Mir.D} 1
track h1 $Y3(h1) {Mhs.S Mh.D}
track yb $Y3(yb) {M17.D M19.G} 1
track disc $Y3(disc) {M19.D} 1

# ---- channels 4 and 5 (row 4: Ra k and Rb k alternate ends, so each chain steps between the two channels) ----
track a $Y4(a) {Ra8.R1} 1
track ith $Y4(ith) {Rb8.R1} 1
track vss $Y4(vss) {DR1.R1 Ra1.R1 Rb1.R1 DR2.R1} 1
foreach {p q} {7 6 5 4 3 2} { track ra$q $Y4(l1) [list Ra$p.R1 Ra$q.R1]; track rb$q $Y4(l2) [list Rb$p.R1 Rb$q.R1] }
foreach {p q} {8 7 6 5 4 3 2 1} {
    if {$p == 8} { track itrim $Y5(l2) {Rb8.R2 Rb7.R2} } else { track rb$q $Y5(l2) [list Rb$p.R2 Rb$q.R2] }
    track ra$q $Y5(l1) [list Ra$p.R2 Ra$q.R2]
}
track vss $Y5(vss) {tp4.t DR1.R2 DR2.R2} 1

# risers: the fast nets first, so that they sit nearest their devices
foreach n {x y pb2 cgp yb disc a ith nb vdd vss} { place_riser $n }
tracks
foreach n {x y pb2 cgp yb disc a ith nb vdd vss} { riser $n }

# ---- band-limiting capacitor Cd (a to ith), right of the risers ----
set xc [expr {max([lindex $r2 2],[lindex $r3 2],[lindex $r4 2],[tcl::mathfunc::max {*}[lmap u $USED {lindex $u 0}]]) + 10.0}]
set yc [expr {$Y4(a) + 2.0}]
dev Cd cap_cmim $xc $yc w 5.0 l 5.0
# bottom plate (ith): a Metal5 tab and a via to the ith track, clear of the MIM
rect metal5 [expr {$xc+2.9}] [expr {$Y4(ith)-0.3}] [expr {$xc+5.0}] [expr {$yc+0.5}]
rect metal4 [expr {$SPAN(ith,$Y4(ith))}] [expr {$Y4(ith)-$W/2}] [expr {$xc+4.6+$E}] [expr {$Y4(ith)+$W/2}]
via 4 [expr {$xc+4.6}] $Y4(ith)
# top plate (a): TopMetal1 from the MIM contact to a TopVia1 left of the cap, Metal5 pad, via to the a track
set xa [expr {$xc-6.0}]
rect metal6 [expr {$xa-0.82}] [expr {$yc-0.82}] [expr {$xc}] [expr {$yc+0.82}]
rect metal5 [expr {$xa-0.5}] [expr {$Y4(a)-0.3}] [expr {$xa+0.5}] [expr {$yc+0.5}]
rect via5 [expr {$xa-0.31}] [expr {$yc-0.31}] [expr {$xa+0.31}] [expr {$yc+0.31}]
rect metal4 [expr {$SPAN(a,$Y4(a))}] [expr {$Y4(a)-$W/2}] [expr {$xa+$E}] [expr {$Y4(a)+$W/2}]
via 4 $xa $Y4(a)

# ---- ports, and labels on the inner nets that benches probe ----
foreach {n y} [list vdd $Y1(vdd) vss $Y3(vss) sh_out $Y1(sh_out) vref $Y1(vref) ith $Y1(ith) itrim $Y5(l2) disc $Y3(disc) ib_disc $Y1(ib_disc)] { pin $n $y }
foreach {n y} [list a $Y3(a) x $Y3(x) y $Y3(y) pb2 $Y3(pb2) tail $Y1(tail)] { pin $n $y 1 }

select top cell
file mkdir build/layout
gds write build/layout/disc.gds
quit -noprompt
