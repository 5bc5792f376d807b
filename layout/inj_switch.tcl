# inj_switch: C_inj with seven dummy cmim units around it, beside its break-before-make switches.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/inj_switch.tcl
load inj_switch -force
box values 0 0 0 0

proc r {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}
proc cut {type x y {h 0.15}} { r $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# mos NAME TYPE W X LEFT GATE RIGHT: one transistor (l = 0.13) at x on the row, diffusion centred on y = 0;
# source and drain contacts on metal1 legs down to via1 at y = -0.6, gate contact above on a leg up to via1
proc mos {name type w x left gate right} {
    global pins
    set l 0.13
    set d [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set wd [expr {max($w, 0.3)}]
    set hl [expr {$l/2}]; set dx [expr {$hl+0.22}]; set yg [expr {$wd/2+0.3}]
    r $d [expr {-$hl-0.07+$x}] [expr {-$w/2}] [expr {$hl+0.07+$x}] [expr {$w/2}]
    foreach s {-1 1} {
        set xc [expr {$x+$s*$dx}]
        r $d [expr {$xc-0.15}] [expr {-$wd/2}] [expr {$xc+0.15}] [expr {$wd/2}]
        r ${d}c [expr {$xc-0.08}] -0.08 [expr {$xc+0.08}] 0.08
        r m1 [expr {$xc-0.1}] -0.75 [expr {$xc+0.1}] 0.13
        cut via1 $xc -0.6
    }
    r poly [expr {$x-$hl}] [expr {-$w/2-0.18}] [expr {$x+$hl}] $yg
    r poly [expr {$x-0.15}] [expr {$yg-0.15}] [expr {$x+0.15}] [expr {$yg+0.15}]
    r pc [expr {$x-0.08}] [expr {$yg-0.08}] [expr {$x+0.08}] [expr {$yg+0.08}]
    r m1 [expr {$x-0.1}] [expr {$yg-0.13}] [expr {$x+0.1}] [expr {$yg+0.45}]
    cut via1 $x [expr {$yg+0.3}]
    lappend pins($left) [list [expr {$x-$dx}] -0.6 down]
    lappend pins($right) [list [expr {$x+$dx}] -0.6 down]
    lappend pins($gate) [list $x [expr {$yg+0.3}] up]
}

# --- switches and their logic: one row, y = 0; sources and drains go down to their tracks, gates up ---
mos MHI  n 0.15  7.2 tap_hi gh plate
mos MLO  n 0.15  8.8 plate gl tap_lo
mos MN0  n 0.3   10.4 injb inj vss
mos MNA1 n 0.3   12.0 vss injb gh
mos MNA2 n 0.3   13.6 gh gl vss
mos MNB1 n 0.3   15.2 vss inj gl
mos MNB2 n 0.3   16.8 gl gh vss
mos MP0  p 0.3   19.6 injb inj vdd
mos MPA1 p 0.3   21.2 vdd injb pa
mos MPA2 p 0.3   22.8 pa gl gh
mos MPB1 p 0.3   24.4 vdd inj pb
mos MPB2 p 0.3   26.0 pb gh gl

# substrate tie (vss) left of the row, well tie (vdd) right of it
r psd 5.7 -0.4 6.3 0.2
r psc 5.92 -0.18 6.08 -0.02
r m1 5.87 -0.75 6.13 0.03
cut via1 6.0 -0.6
lappend pins(vss) {6.0 -0.6 down}
r nwell 18.8 -0.9 28.2 0.6
r nsd 27.1 -0.4 27.7 0.2
r nsc 27.32 -0.18 27.48 -0.02
r m1 27.27 -0.75 27.53 0.03
cut via1 27.4 -0.6
lappend pins(vdd) {27.4 -0.6 down}

# series nodes of the NOR gates: metal2 between neighbours
foreach n {pa pb} {
    lassign [lindex $pins($n) 0] xa ya
    lassign [lindex $pins($n) 1] xb yb
    r m2 [expr {$xa-0.1}] -0.7 [expr {$xb+0.1}] -0.5
    unset pins($n)
}

# --- tracks: metal3, one per net; metal2 stubs from the pins, via2 at the track ---
set lo {tap_hi -1.0 plate -1.5 tap_lo -2.0 vss -2.5 injb -3.0 gh -3.5 gl -4.0 vdd -4.5}
set hi {inj 1.0 injb 1.5 gh 2.0 gl 2.5}
# gh, gl and injb are gates above and drains below: a metal2 jumper joins their two tracks
lappend pins(injb) {11.2 0 jump}
lappend pins(gh) {14.4 0 jump}
lappend pins(gl) {18.2 0 jump}
array set ends {}
foreach {n yt} [concat $lo $hi] {
    set xs {}
    foreach p $pins($n) {
        lassign $p x y dir
        if {($dir eq "up") != ($yt > 0) && $dir ne "jump"} continue
        if {$dir eq "jump"} { set y [expr {$yt > 0 ? -1.0 : 1.0}] }
        if {$yt > $y} { r m2 [expr {$x-0.15}] $y [expr {$x+0.15}] $yt } else { r m2 [expr {$x-0.15}] $yt [expr {$x+0.15}] $y }
        cut via2 $x $yt
        lappend xs $x
    }
    # each track only as long as its pins need: the plate reaches C_inj, vss the dummies' tie, a tap its label
    if {$n eq "plate"} { lappend xs 0 }
    if {$n eq "vss"} { lappend xs -5.3 }
    if {$n in {tap_hi tap_lo}} { lappend xs [expr {[lindex $xs 0]-1.0}] }
    set ends($n) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $yt]
    r m3 [expr {[lindex $ends($n) 0]-0.15}] [expr {$yt-0.1}] [expr {[lindex $ends($n) 1]+0.15}] [expr {$yt+0.1}]
}

# --- C_inj: one cmim unit 1.14 x 1.15 um centred at (0, 0.7); plate = metal5 (bottom), in = TopMetal1 ---
set yc 0.7
proc capunit {x y} {
    r m5 [expr {$x-1.17}] [expr {$y-1.175}] [expr {$x+1.17}] [expr {$y+1.175}]
    r mimcc [expr {$x-0.57}] [expr {$y-0.575}] [expr {$x+0.57}] [expr {$y+0.575}]
    r m6 [expr {$x-0.82}] [expr {$y-0.82}] [expr {$x+0.82}] [expr {$y+0.82}]
}
capunit 0 $yc
# plate: metal5 tab down to via4 (0.81 um from the MIM), metal4, via3 onto the plate track
r m5 -0.2 [expr {$yc-1.8}] 0.2 $yc
cut via4 0 [expr {$yc-1.6}]
r m4 -0.15 -1.65 0.15 [expr {$yc-1.45}]
cut via3 0 -1.5
# in: TopMetal1 straight up between the top dummies
r m6 -0.82 $yc 0.82 6.0

# dummies: the ring of the 3 x 3 array at a 3.3 um pitch, top centre left open for in;
# their metal5 and TopMetal1 joined along the ring and tied to each other and to vss (shorted dummies)
set ring {{-1 1} {-1 0} {-1 -1} {0 -1} {1 -1} {1 0} {1 1}}
set prev {}
foreach d $ring {
    lassign $d i j
    set x [expr {3.3*$i}]; set y [expr {$yc+3.3*$j}]
    capunit $x $y
    if {$prev ne ""} {
        lassign $prev xp yp
        r m5 [expr {min($x,$xp)-1.17}] [expr {min($y,$yp)-1.175}] [expr {max($x,$xp)+1.17}] [expr {max($y,$yp)+1.175}]
        r m6 [expr {min($x,$xp)-0.82}] [expr {min($y,$yp)-0.82}] [expr {max($x,$xp)+0.82}] [expr {max($y,$yp)+0.82}]
    }
    set prev [list $x $y]
}
# tie: TopVia1 from the TopMetal1 ring down to the metal5 ring, via4, metal4 to the vss track
r m5 -5.71 [expr {$yc-1.15}] -4.4 [expr {$yc+0.41}]
r m6 -5.93 [expr {$yc-0.82}] -4.1 [expr {$yc+0.82}]
cut via5 -5.3 $yc 0.31
cut via4 -5.3 [expr {$yc-0.9}]
r m4 -5.45 -2.65 -5.15 [expr {$yc-0.75}]
cut via3 -5.3 -2.5

# --- ports, labelled on bare metal ---
proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}
foreach n {tap_hi tap_lo vss vdd inj} {
    lassign $ends($n) x1 x2 yt
    pin $n metal3 [expr {$n in {tap_hi tap_lo} ? $x1 : $x2-0.6}] $yt
}
pin in metal6 0 5.8

select top cell
file mkdir build/layout
gds write build/layout/inj_switch.gds
quit -noprompt
