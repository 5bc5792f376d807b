v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {csa: charge-sensitive preamplifier, folded cascode (NMOS input M1, PMOS cascode M3, NMOS load M4), Cf two cmim units, continuous reset MF gated from the replica MR/MD; PMOS follower MSF drives the shaper (pa_f), its replica MRSF gives the pole-zero gate vpz} -900 -1000 0 0 0.25 0.25 {}
C {devices/iopin.sym} -900 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -770 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -900 -740 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -900 -710 0 0 {name=p4 lab=g}
C {devices/opin.sym} -900 -680 0 0 {name=p5 lab=pa_out}
C {devices/opin.sym} -900 -650 0 0 {name=p6 lab=pa_f}
C {devices/opin.sym} -900 -620 0 0 {name=p7 lab=vpz}
C {devices/iopin.sym} -900 -590 0 0 {name=p8 lab=ib_p}
C {devices/iopin.sym} -900 -560 0 0 {name=p9 lab=ib_n}
C {devices/iopin.sym} -900 -530 0 0 {name=p10 lab=ib_c}
C {devices/iopin.sym} -900 -500 0 0 {name=p11 lab=ib_r}
C {devices/iopin.sym} -900 -470 0 0 {name=p12 lab=ib_f}
C {sg13g2_pr/rhigh.sym} 0 -600 0 0 {name=RSD w=0.5e-6 l=325e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l2 lab=sd}
T {25 x RS2: the diode sees M2's degeneration} 30 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MPD l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l3 lab=sd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l4 lab=ib_p}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l5 lab=ib_p}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l6 lab=vdd}
T {unit of M2, 0.25 uA} 430 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -600 0 0 {name=RP w=0.5e-6 l=1500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l7 lab=ib_p}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l8 lab=pg}
T {4.4 Mohm with CP: 40 kHz low-pass, keeps the diode noise off M2} 830 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=CP l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l12 lab=vdd}
T {gate capacitor of the filter} 1230 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 -600 0 0 {name=RS2 w=0.5e-6 l=13e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1600 -570 0 1 {name=l14 lab=s2}
T {~36 kohm, 0.27 V at tt: the source noise current ~ 4kT/RS2, M2 itself degenerated away} 1630 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=M2[24:0] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l15 lab=s2}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l16 lab=pg}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l17 lab=fold}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l18 lab=vdd}
T {25 units: 6.0 uA = M1 5.5 + M3 0.5 at tt, as much as the power row leaves; weak inversion, Vsd(sat) ~0.1 V; separate draws} 2030 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l19 lab=fold}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l20 lab=ib_c}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l21 lab=pa_out}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l22 lab=vdd}
T {cascode, 0.5 uA, weak inversion} 30 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M4[4:0] l=24u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l23 lab=pa_out}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l24 lab=ng}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l26 lab=vss}
T {5 units of MND: 0.5 uA load, long for ro (charge gain) and low gm (noise)} 430 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M1C l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l27 lab=fold}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l28 lab=ib_n}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l29 lab=d1}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l30 lab=vss}
T {holds M1 drain near 0.26 V: gate tunnelling below 1 pA} 830 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M1 l=0.35u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l31 lab=d1}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l32 lab=g}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l34 lab=vss}
T {input, 5.8 uA weak inversion at tt (noise); short: less induced gate noise} 1230 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MCB l=25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l36 lab=ib_c}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l37 lab=ib_c}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l38 lab=vdd}
T {strong-inversion diode: fold ~vdd - 0.45 V, M2 and M3 both saturated at every corner} 1630 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=CPC l=5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l40 lab=ib_c}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l42 lab=vdd}
T {decouples the cascode gate} 2030 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l43 lab=ib_n}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l44 lab=ib_n}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l45 lab=nb}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l46 lab=vss}
T {stacked diode: M1C gate} 30 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MND l=24u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l47 lab=nb}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l48 lab=nb}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l50 lab=vss}
T {unit of M4, 0.1 uA} 430 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=CNC l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l52 lab=ib_n}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l54 lab=vss}
T {decouples the M1C gate} 830 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -200 0 0 {name=RN w=0.5e-6 l=1500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l55 lab=nb}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l56 lab=ng}
T {with CN: low-pass keeps MND noise off M4} 1230 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=CN l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l58 lab=ng}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l60 lab=vss}
T {filter capacitor on M4 gate} 1630 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MF l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l61 lab=pa_out}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l62 lab=vg}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l63 lab=in}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l64 lab=pa_out}
T {continuous reset, 10 pA weak inversion; own n-well at its source} 2030 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF[1:0] model=cap_cmim w=1.14e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l65 lab=pa_out}
C {devices/lab_pin.sym} 0 30 0 1 {name=l66 lab=in}
T {Cf: two units of C_inj (2.15 fF each): the cmim corner cancels} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MRN l=4u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l67 lab=ib_r}
C {devices/lab_pin.sym} 380 0 0 0 {name=l68 lab=ib_r}
C {devices/lab_pin.sym} 420 30 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l70 lab=vss}
T {} 430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MRS l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l71 lab=vg}
C {devices/lab_pin.sym} 780 0 0 0 {name=l72 lab=ib_r}
C {devices/lab_pin.sym} 820 30 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l74 lab=vss}
T {4 against 5 x 2/4 (MRN m=5): 20 nA to the replica (slews vg down after the supply)} 830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MD l=100u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l76 lab=vrs}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l77 lab=vrs}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l78 lab=vdd}
T {strong-inversion diode at 20 nA: pa_out ~ vdd - 0.67 V} 1230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MR l=5u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l79 lab=vrs}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l80 lab=vg}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l81 lab=vg}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l82 lab=vrs}
T {replica of MF (same L, n-well at source), 40x its density; L 5 um: the replica settles in ~1 us after the supply} 1630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MFD l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l84 lab=ib_f}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l85 lab=ib_f}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l86 lab=vdd}
T {follower source unit, 50 nA at tt} 2030 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MFS[7:0] l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l88 lab=ib_f}
C {devices/lab_pin.sym} 20 230 0 1 {name=l89 lab=pa_f}
C {devices/lab_pin.sym} 20 200 0 1 {name=l90 lab=vdd}
T {8 units: 0.4 uA follower bias} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MSF[7:0] l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l91 lab=pa_f}
C {devices/lab_pin.sym} 380 200 0 0 {name=l92 lab=pa_out}
C {devices/lab_pin.sym} 420 230 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l94 lab=pa_f}
T {8 units: follower, its 1/gm part of R1 x C1 (tracks with the bias), n-well at its source} 430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MRFS l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l96 lab=ib_f}
C {devices/lab_pin.sym} 820 230 0 1 {name=l97 lab=vpz}
C {devices/lab_pin.sym} 820 200 0 1 {name=l98 lab=vdd}
T {one unit, 50 nA} 830 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MRSF l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l99 lab=vpz}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l100 lab=vg}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l102 lab=vpz}
T {one follower unit at the same density: vpz - vg = pa_f - pa_out} 1230 190 0 0 0.2 0.2 {}
