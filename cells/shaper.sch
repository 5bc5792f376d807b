v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {shaper: CR-RC. C1 (96 cmim units) parallel the pole-zero device MPZ (40 units of the reset MF, gate vpz, n-well at pa_f) then R1 into the summing node sn of a one-stage OTA (PMOS pair, + input at vref) with RF parallel CF2 (25 units) from shfb; inverting, baseline vref. R1 x C1 with the follower and RF x CF2 ~28 ns; gain C1/CF2} -900 -1000 0 0 0.25 0.25 {}
C {devices/iopin.sym} -900 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -740 0 0 {name=p3 lab=pa_f}
C {devices/opin.sym} -900 -710 0 0 {name=p4 lab=sh_out}
C {devices/iopin.sym} -900 -680 0 0 {name=p5 lab=shfb}
C {devices/ipin.sym} -900 -650 0 0 {name=p6 lab=vref}
C {devices/ipin.sym} -900 -620 0 0 {name=p7 lab=vpz}
C {devices/iopin.sym} -900 -590 0 0 {name=p8 lab=ib_s}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=C1[95:0] model=cap_cmim w=1.14e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l1 lab=pa_f}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l2 lab=x}
T {96 units of C_inj (206 fF): C1/CF2 = 4.2 sets the gain} 30 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MPZ[39:0] l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l3 lab=pa_f}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l4 lab=vpz}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l6 lab=pa_f}
T {pole-zero: 40 units of MF (C1/Cf = 48, trimmed on the walk bench), same Vsg, n-well at source} 430 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -600 0 0 {name=R1 w=0.5e-6 l=26e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l7 lab=x}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l8 lab=sn}
T {~70 kohm + the follower 1/gm, with C1: ~28 ns} 830 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -600 0 0 {name=RF w=0.5e-6 l=198e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l9 lab=sn}
C {devices/lab_pin.sym} 1200 -570 0 1 {name=l10 lab=shfb}
T {~0.54 Mohm with CF2: 27 ns; DC baseline at vref} 1230 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -600 0 0 {name=CF2[22:0] model=cap_cmim w=1.14e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -630 0 1 {name=l11 lab=sn}
C {devices/lab_pin.sym} 1600 -570 0 1 {name=l12 lab=shfb}
T {23 units (49 fF): feedback capacitor; C1/CF2 with the x-node loss sets the gain} 1630 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=MSD l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l14 lab=ib_s}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l15 lab=ib_s}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l16 lab=vdd}
T {tail unit, 0.1 uA at tt (tracking bias)} 2030 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MT[16:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l18 lab=ib_s}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l19 lab=ts}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l20 lab=vdd}
T {17 units: tail 1.7 uA, separate draws; the 17th holds the gain at ss within its row} 30 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPA l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l21 lab=ts}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l22 lab=vref}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l23 lab=da}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l24 lab=ts}
T {+ input at vref; weak inversion, small Cgs for the loop speed} 430 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPB l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l25 lab=ts}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l26 lab=sn}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l27 lab=sh_out}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l28 lab=ts}
T {- input (summing node), matched to MPA} 830 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MNA l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l29 lab=da}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l30 lab=da}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l32 lab=vss}
T {mirror diode; short: its pole above the loop crossover} 1230 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l33 lab=sh_out}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l34 lab=da}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l36 lab=vss}
T {mirror output} 1630 -410 0 0 0.2 0.2 {}
