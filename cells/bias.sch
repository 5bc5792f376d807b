v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: two references. iref (1 uA from the bench, into MN0) for the ladder, cascode, reset replica and parts of the disc and trim DAC; a constant-gm cell (MB1, MB2 with RB, 1:4) for the preamplifier, follower and shaper, so that their gm follow 1/rhigh and their time constants track the shaper's rhigh x cmim. The disc's tail and the DAC units mix the two, so that the threshold at a frozen trim code holds over temperature. Rows of equal 2/16 um units (1/8 um for the start-up devices); vref = vdd/4 from four equal rhigh units} -900 -1000 0 0 0.25 0.25 {}
C {devices/iopin.sym} -900 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -740 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -900 -710 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -900 -680 0 0 {name=p5 lab=ib_csa_p}
C {devices/iopin.sym} -900 -650 0 0 {name=p6 lab=ib_csa_c}
C {devices/iopin.sym} -900 -620 0 0 {name=p7 lab=ib_shaper}
C {devices/iopin.sym} -900 -590 0 0 {name=p8 lab=ib_disc}
C {devices/iopin.sym} -900 -560 0 0 {name=p9 lab=ib_thr}
C {devices/iopin.sym} -900 -530 0 0 {name=p10 lab=ib_trim}
C {devices/iopin.sym} -900 -500 0 0 {name=p11 lab=ib_csa_n}
C {devices/iopin.sym} -900 -470 0 0 {name=p12 lab=ib_csa_r}
C {devices/iopin.sym} -900 -440 0 0 {name=p13 lab=ilad}
C {devices/iopin.sym} -900 -410 0 0 {name=p14 lab=ib_fol}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MN0 l=16u w=2u ng=1 m=23 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
T {23 units: 1 uA, ~50 nA an output unit at the outputs larger Vds} 30 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MNC[1:0] l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l5 lab=ib_csa_c}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l8 lab=vss}
T {100 nA sink: preamplifier cascode bias} 430 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MND[0:0] l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l9 lab=ib_disc}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l12 lab=vss}
T {one of the disc's two units from iref: a tail from the cell alone starves the disc's second stage at ss_cold (its gates sit at tail x load / 2)} 830 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MNT[0:0] l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l13 lab=ib_thr}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l16 lab=vss}
T {43 nA sink: threshold DAC unit diode} 1230 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=MNM[3:0] l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l17 lab=ib_trim}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l18 lab=iref}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l20 lab=vss}
T {4 units from iref, less MPM's cell unit: ~175 nA net into ib_trim at tt, shared by the trim DAC's 4 diode units and MPT's 11 (the count sets the trim LSB); ~12 nA a diode unit, so that the DAC's gates (~2 pF) settle within about 20 us of the supply ramp} 1630 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -600 0 0 {name=MNF[2:0] l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l21 lab=pg}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l24 lab=vss}
T {130 nA into MP0: the sources reference, three units to save power} 2030 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP0 l=16u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l26 lab=pg}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l27 lab=pg}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l28 lab=vdd}
T {3 units: ~43 nA a source unit} 30 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPR[0:0] l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l30 lab=pg}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l31 lab=ib_csa_r}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l32 lab=vdd}
T {50 nA source: reset-replica mirror} 430 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPL[1:0] l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l35 lab=ilad}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l36 lab=vdd}
T {I_lad = 100 nA into the ladder} 830 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MB1[1:0] l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l37 lab=nb1}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l38 lab=nb1}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l40 lab=vss}
T {constant-gm cell: 2 units, ~86 nA at tt} 1230 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=MB2[7:0] l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l41 lab=pb1}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l42 lab=nb1}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l43 lab=sb}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l44 lab=vss}
T {4 x MB1: Vgs difference across RB} 1630 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 -400 0 0 {name=RB w=0.5e-6 l=194e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -430 0 1 {name=l45 lab=sb}
C {devices/lab_pin.sym} 2000 -370 0 1 {name=l46 lab=vss}
T {~0.52 Mohm: ~86 nA at tt with 2/16 um units; the current goes as 1/rhigh} 2030 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MBP1[1:0] l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l48 lab=pb1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l49 lab=pb1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l50 lab=vdd}
T {mirror diode} 30 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MBP2[1:0] l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l52 lab=pb1}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l53 lab=nb1}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l54 lab=vdd}
T {into MB1} 430 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MSP l=32u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l56 lab=pg}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l57 lab=su}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l58 lab=vdd}
T {start-up pull-up on su: a quarter of a pg unit (L 4x), ~12 nA from iref, so that a running cell's MSN outruns it 7x or more} 830 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MSN[3:0] l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l59 lab=su}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l60 lab=nb1}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l62 lab=vss}
T {pulls su low once the cell runs: 4 units, 2x the cell current, 90 to 320 nA} 1230 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MSU l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l63 lab=pb1}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l64 lab=su}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l66 lab=vss}
T {start-up: with su high, draws current from the mirror diode; long: its leakage once running ~1 %} 1630 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MNP[4:0] l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l67 lab=ib_csa_p}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l68 lab=nb1}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l70 lab=vss}
T {~0.25 uA sink: preamplifier fold-source diode} 2030 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS[1:0] l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l71 lab=ib_shaper}
C {devices/lab_pin.sym} -20 0 0 0 {name=l72 lab=nb1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l74 lab=vss}
T {~0.1 uA sink: shaper tail diode} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNO[0:0] l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l75 lab=ib_fol}
C {devices/lab_pin.sym} 380 0 0 0 {name=l76 lab=nb1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l78 lab=vss}
T {~50 nA sink: follower source diode} 430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPN[1:0] l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l80 lab=pb1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l81 lab=ib_csa_n}
C {devices/lab_pin.sym} 820 0 0 1 {name=l82 lab=vdd}
T {~0.1 uA source: preamplifier NMOS load diode} 830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RV[3:0] w=0.5e-6 l=2000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l83 lab=vdd,dv2,dv1,vref}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l84 lab=dv2,dv1,vref,vss}
T {four equal units, ~5.4 Mohm each (55 nA): vref = vdd/4 at any rhigh corner} 1230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MCVT l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l86 lab=vref}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l88 lab=vdd}
T {vref to vdd: 1/4 of a capacitive divider, so vref = vdd/4 through the supply ramp} 1630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MCVB l=9u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l90 lab=vref}
C {devices/lab_pin.sym} 20 230 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l92 lab=vss}
T {vref to vss, accumulation: 3/4 of the divider; with RV ~3 us, divider noise off the shaper} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=MPT[10:0] l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l_mpts lab=vdd}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l_mptg lab=ib_trim}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l_mptd lab=ib_trim}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l_mptb lab=vdd}
T {11 x 0.5/40, the trim DAC's unit: diode units beside the DAC's own 4; 15 in all put the threshold at trim 16 near 1000 e- at tt} 1630 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNDG[0:0] l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l93 lab=ib_disc}
C {devices/lab_pin.sym} 380 200 0 0 {name=l94 lab=nb1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l96 lab=vss}
T {the disc's other unit from the cell: the pair's gm then rises with temperature, against its threshold's rise} 430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPM[0:0] l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l98 lab=pb1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l99 lab=ib_trim}
C {devices/lab_pin.sym} 820 200 0 1 {name=l100 lab=vdd}
T {one cell unit sourced into ib_trim, taken off MNM's four: the trim current falls as the cell's rises with temperature} 830 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MSK l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l102 lab=su}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l104 lab=vdd}
T {start-up kick, ~0.7 pF from vdd: the supply ramp lifts su and the cell starts within the ramp (a slow, leaky start at ff and 70 C latched the preamplifier)} 1230 190 0 0 0.2 0.2 {}
