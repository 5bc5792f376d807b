# trim_dac: 37 PMOS 0.5/40 units in one column, bits spread about its centre, dummies and well ties, switches below.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/trim_dac.tcl
load trim_dac -force
box values 0 0 0 0

proc r {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}
proc cut {type x y {h 0.15}} { r $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# --- unit column: row r at y = 7.5 + 2 r, centre x = 0 ---
# rows: T well tie, D dummy, A active; 0 T, 1-2 D, 3-11 A, 12 T, 13-31 A, 32 T, 33-41 A, 42-43 D, 44 T
# active row 22 + k (+-1 beyond the inner ties) holds the unit of offset k; mirror pairs k, -k share a bit
set grp {4 3 4 D 4 2 4 3 H 4 3 4 1 4 2 4 3 D}
proc rowy {r} { expr {7.5 + 2.0*$r} }
proc krow {k} { expr {22 + $k + ($k > 9 ? 1 : 0) - ($k < -9 ? 1 : 0)} }
# right-hand metal2 buses, one per net, 0.6 um pitch
set nets {d4 d3 d2 d1 d0 dh hm ib_trim}
foreach n $nets { set bx($n) [expr {21.0 + 0.6*[lsearch $nets $n]}] }

# unit R LEFT RIGHT: PMOS 0.5/40 (pdiff y +-0.25, contacts at x +-20.22); LEFT = vdd goes to the vdd strip on
# metal1, LEFT = hm to a via just inside it; RIGHT on metal1 to its bus; gate via1 at x = 0 onto the gate bus.
# A dummy (RIGHT = dummy) has its gate contact at the left end, tied with its source; its drain leg joins the tie row.
proc unit {rw left right} {
    global bx top bot
    set y [rowy $rw]
    r pdiff -20.37 [expr {$y-0.25}] 20.37 [expr {$y+0.25}]
    r poly -20.0 [expr {$y-0.43}] 20.0 [expr {$y+0.55}]
    foreach s {-1 1} {
        r pdc [expr {$s*20.22-0.08}] [expr {$y-0.08}] [expr {$s*20.22+0.08}] [expr {$y+0.08}]
        r m1 [expr {$s*20.22-0.1}] [expr {$y-0.75}] [expr {$s*20.22+0.1}] [expr {$y+0.13}]
    }
    if {$right eq "dummy"} {
        r poly -20.0 [expr {$y+0.4}] -19.7 [expr {$y+0.7}]
        r pc -19.93 [expr {$y+0.47}] -19.77 [expr {$y+0.63}]
        r m1 -20.32 [expr {$y-0.75}] -19.75 [expr {$y+0.7}]
        r m1 -21.5 [expr {$y-0.75}] -20.12 [expr {$y-0.45}]
        set yt [rowy [expr {$rw < 22 ? 0 : 44}]]
        r m1 20.12 [expr {min($y,$yt)-0.75}] 20.32 [expr {max($y,$yt)+0.13}]
        return
    }
    r poly -0.15 [expr {$y+0.4}] 0.15 [expr {$y+0.7}]
    r pc -0.08 [expr {$y+0.47}] 0.08 [expr {$y+0.63}]
    r m1 -0.1 [expr {$y+0.42}] 0.1 [expr {$y+1.0}]
    cut via1 0 [expr {$y+0.85}]
    if {$left eq "vdd"} {
        r m1 -21.5 [expr {$y-0.75}] -20.12 [expr {$y-0.45}]
    } else {
        r m1 -20.77 [expr {$y-0.75}] -20.12 [expr {$y-0.45}]
        cut via1 -20.62 [expr {$y-0.6}]
        lappend bot(hmL) [expr {$y-0.6}]
    }
    r m1 20.12 [expr {$y-0.75}] [expr {$bx($right)+0.15}] [expr {$y-0.45}]
    cut via1 $bx($right) [expr {$y-0.6}]
    lappend bot($right) [expr {$y-0.6}]
    lappend bot(gate) [expr {$y+0.85}]
}

# tie R: an n+ well-tie row in the pitch of the units (pdiff of its neighbours within 20 um, LU.a)
proc tie {rw} {
    set y [rowy $rw]
    r nsd -20.37 [expr {$y-0.25}] 20.37 [expr {$y+0.25}]
    for {set x -20.0} {$x <= 20.0} {set x [expr {$x+2.0}]} {
        r nsc [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
    }
    r m1 -21.5 [expr {$y-0.13}] 20.45 [expr {$y+0.13}]
}

foreach rw {0 12 32 44} { tie $rw }
foreach rw {1 2 42 43} { unit $rw vdd dummy }
unit [krow 0] vdd d0
for {set k 1} {$k <= 18} {incr k} {
    set g [lindex $grp [expr {$k-1}]]
    foreach s {-1 1} {
        set rw [krow [expr {$s*$k}]]
        switch $g {
            D { unit $rw vdd ib_trim }
            H { if {$s < 0} { unit $rw vdd hm } else { unit $rw hm dh } }
            default { unit $rw vdd d$g }
        }
    }
}
# vdd strip (metal1) down the left of the column; one n-well over column and ties
r m1 -21.5 6.0 -21.0 [rowy 44]
r nwell -21.9 [expr {[rowy 0]-0.6}] 20.8 [expr {[rowy 44]+0.6}]

# gate bus (metal2, x = 0) and the straps above the column: gate to ib_trim, hm left to hm right
set ytop [expr {[rowy 44]+1.5}]
set ygs [tcl::mathfunc::min {*}$bot(gate)]
r m2 -0.15 [expr {$ygs-0.15}] 0.15 [expr {$ytop+0.15}]
cut via2 0 $ytop
r m2 [expr {$bx(ib_trim)-0.15}] [expr {[tcl::mathfunc::min {*}$bot(ib_trim)]-0.15}] [expr {$bx(ib_trim)+0.15}] [expr {$ytop+0.15}]
cut via2 $bx(ib_trim) $ytop
r m3 -0.15 [expr {$ytop-0.1}] [expr {$bx(ib_trim)+0.15}] [expr {$ytop+0.1}]
set yhm [expr {$ytop+0.5}]
r m2 -20.77 [expr {[lindex $bot(hmL) 0]-0.15}] -20.47 [expr {$yhm+0.15}]
cut via2 -20.62 $yhm
r m2 [expr {$bx(hm)-0.15}] [expr {[tcl::mathfunc::min {*}$bot(hm)]-0.15}] [expr {$bx(hm)+0.15}] [expr {$yhm+0.15}]
cut via2 $bx(hm) $yhm
r m3 -20.77 [expr {$yhm-0.1}] [expr {$bx(hm)+0.15}] [expr {$yhm+0.1}]

# --- switches and inverters: one slice per bit in a row at y = 0, below a routing channel ---
# mos TYPE W L X LEFT GATE RIGHT: a transistor at x on the row; source and drain on metal1 legs down to via1 at
# y = -0.6, gate contact above on a leg up to via1
proc mos {type w l x left gate right} {
    global pins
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
proc tap {type x net} {
    global pins
    r [expr {$type eq "n" ? "nsd" : "psd"}] [expr {$x-0.3}] -0.4 [expr {$x+0.3}] 0.2
    r [expr {$type eq "n" ? "nsc" : "psc"}] [expr {$x-0.08}] -0.18 [expr {$x+0.08}] -0.02
    r m1 [expr {$x-0.13}] -0.75 [expr {$x+0.13}] 0.03
    cut via1 $x -0.6
    lappend pins($net) [list $x -0.6 down]
}
# slice: inverter (trim -> tb), MSN steers the bit's units to vss when trim = 0, MSP to itrim_p when trim = 1
set slices {{trim4 tb4 d4} {trim3 tb3 d3} {trim2 tb2 d2} {trim1 tb1 d1} {trim0 tb0 d0} {half hb dh}}
set x0 -21.0
set s 0
foreach sl $slices {
    lassign $sl t tb d
    set xs [expr {$x0 + 9.0*$s}]
    tap p [expr {$xs-1.0}] vss
    mos n 0.15 0.13 $xs $tb $t vss
    mos p 0.3 0.13 [expr {$xs+2.0}] $tb $t vdd
    mos p 1.0 0.3 [expr {$xs+3.6}] $d $t vss
    mos p 1.0 0.3 [expr {$xs+5.6}] $d $tb itrim_p
    tap n [expr {$xs+6.8}] vdd
    r nwell [expr {$xs+1.1}] -0.9 [expr {$xs+7.4}] 0.9
    lappend pins($tb) [list [expr {$xs+1.0}] 0 jump]
    lappend pins($d) [list [expr {$xs+4.6}] 0 chan]
    incr s
}
lappend pins(vdd) {34.0 0 chan}

# tracks: metal3, below the row for sources and drains, above it for gates; a slice's local nets share a track
set trk {}
foreach sl $slices {
    lassign $sl t tb d
    lappend trk $tb -1.0 $d -1.5 $t 1.8 $tb 2.3
}
lappend trk vss -2.5 vdd -3.0
# itrim_p, the disc's load node, on metal5 (least capacitance): each MSP drain by a via staircase
set xi {}
foreach p $pins(itrim_p) {
    set x [lindex $p 0]
    r m2 [expr {$x-0.15}] -2.15 [expr {$x+0.15}] -0.6
    cut via2 $x -2.0
    r m3 $x -2.15 [expr {$x+0.6}] -1.85
    cut via3 [expr {$x+0.45}] -2.0
    r m4 [expr {$x+0.45}] -2.15 [expr {$x+1.05}] -1.85
    cut via4 [expr {$x+0.9}] -2.0
    lappend xi [expr {$x+0.9}]
}
set ends(itrim_p) [list [tcl::mathfunc::min {*}$xi] [tcl::mathfunc::max {*}$xi]]
r m5 [expr {[lindex $ends(itrim_p) 0]-0.15}] -2.1 [expr {[lindex $ends(itrim_p) 1]+0.15}] -1.9
# channel above the row: each bit's source node to its bus, vdd from the column's strip
set ych {d4 3.0 d3 3.5 d2 4.0 d1 4.5 d0 5.0 dh 5.5 vdd 6.0}
foreach {n yt} $trk {
    set xs {}
    foreach p $pins($n) {
        lassign $p x y dir
        if {$dir eq "jump"} {
            set y [expr {$yt > 0 ? -1.0 : 1.0}]
        } elseif {$dir eq "chan"} {
            if {$yt > 0} continue
            set y [dict get $ych $n]
        } elseif {($dir eq "up") != ($yt > 0)} continue
        if {$yt > $y} { r m2 [expr {$x-0.15}] $y [expr {$x+0.15}] $yt } else { r m2 [expr {$x-0.15}] $yt [expr {$x+0.15}] $y }
        cut via2 $x $yt
        lappend xs $x
    }
    set ends($n,$yt) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $yt]
    r m3 [expr {[lindex $ends($n,$yt) 0]-0.15}] [expr {$yt-0.1}] [expr {[lindex $ends($n,$yt) 1]+0.15}] [expr {$yt+0.1}]
}
foreach {n yt} $ych {
    set xj [lindex [lsearch -inline -index 2 -all $pins($n) chan] 0 0]
    if {$n eq "vdd"} {
        set xb -21.25
        cut via1 $xb [expr {$yt+0.45}]
        r m2 [expr {$xb-0.15}] [expr {$yt-0.15}] [expr {$xb+0.15}] [expr {$yt+0.6}]
    } else {
        set xb $bx($n)
        r m2 [expr {$xb-0.15}] [expr {$yt-0.15}] [expr {$xb+0.15}] [expr {[tcl::mathfunc::max {*}$bot($n)]+0.15}]
    }
    cut via2 $xb $yt
    cut via2 $xj $yt
    r m3 [expr {min($xb,$xj)-0.15}] [expr {$yt-0.1}] [expr {max($xb,$xj)+0.15}] [expr {$yt+0.1}]
}

# --- ports, labelled on metal ---
proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}
# each label on bare metal3, between the last two vias of its track
foreach sl $slices { lassign $sl t; lassign $ends($t,1.8) x1 x2 yt; pin $t metal3 [expr {$x1+1.0}] $yt }
foreach {n yt} {vss -2.5 vdd -3.0} { lassign $ends($n,$yt) x1 x2; pin $n metal3 [expr {$x2-0.6}] $yt }
pin itrim_p metal5 [expr {[lindex $ends(itrim_p) 1]-0.6}] -2.0
pin ib_trim metal3 10.0 $ytop

select top cell
file mkdir build/layout
gds write build/layout/trim_dac.gds
quit -noprompt
