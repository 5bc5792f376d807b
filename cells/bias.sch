v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=ib_csa_p}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=ib_csa_c}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=ib_shaper}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=ib_disc}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=ib_thr}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=ib_trim}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=ib_csa_n}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=ib_csa_r}
C {devices/iopin.sym} -400 -360 0 0 {name=p13 lab=ilad}
T {bias: every current of the channel from the bench's iref (1 uA into the NMOS diode MN0).
Sinks (current flows out of the leaf into these NMOS drains): ib_csa_p 250 nA, ib_csa_c 100 nA, ib_shaper 100 nA,
ib_disc 100 nA, ib_thr 50 nA, ib_trim 50 nA. Sources (current flows from these PMOS drains into the leaf):
ib_csa_n 250 nA, ib_csa_r 50 nA, ilad 100 nA. All mirror devices are made of one unit, W/L = 1/8 um at 50 nA (moderate inversion), taken m times:
unequal widths mirror badly at these densities (a 2/8 device gave 38 nA against a 20/8 diode's 100 nA per 2 um).
vref = vdd / 4 from four equal rhigh units (the ratio does not move with the rhigh corner), low-passed by a
PMOS gate capacitor. The bias's own supply current: 0.4 uA for the PMOS diode branch, vdd / 6 MOhm for the divider.} -400 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=8u w=1u ng=1 m=23 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {23 units of 1/8: iref diode, 1 uA (43.5 nA a unit). 23, not 20: the outputs sit at 0.4 to 0.9 V against the
diode's 0.21 V, and a unit gains ~8 % per 0.2 V of Vds here (measured, tt), so each output unit carries ~50 nA;
Vgs ~0.3 V tt, ~0.4 V ss_cold, so the sinks stay saturated down to ~0.15 V} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNP l=8u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=ib_csa_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {5 units: 250 nA sink for the preamplifier's fold-source diode (pin at 0.33 to 0.77 V)} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNC l=8u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=ib_csa_c}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {2 units: 100 nA sink for the preamplifier's cascode bias (pin down to 0.23 V at ss_hot)} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNS l=8u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 lab=ib_shaper}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {2 units: 100 nA sink for the shaper's tail diode} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MND l=8u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l17 lab=ib_disc}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=iref}
C {devices/lab_pin.sym} 20 830 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 lab=vss}
T {2 units: 100 nA sink for the discriminator's bias diode} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNT l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 lab=ib_thr}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
T {1 unit: 50 nA sink for the threshold DAC's unit diode} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNM l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l25 lab=ib_trim}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l28 lab=vss}
T {1 unit: 50 nA sink for the trim DAC's unit diode} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNF l=8u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l29 lab=pg}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l32 lab=vss}
T {8 units: 400 nA into the PMOS diode MP0: the sources' reference} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP0 l=8u w=1u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 620 30 0 1 {name=l35 lab=pg}
C {devices/lab_pin.sym} 620 0 0 1 {name=l36 lab=vdd}
T {9 units of 1/8: PMOS diode, 400 nA (the sources' units gain ~12 to 25 % from their larger Vsd, measured, tt,
so 9 units give ~50 nA a source unit); Vsg ~0.45 V tt, ~0.55 V ss_cold, so the sources stay
saturated up to ~vdd - 0.15 V (csa ib_n pin at 0.76 V with vdd 1.08 V)} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPN l=8u w=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=pg}
C {devices/lab_pin.sym} 620 230 0 1 {name=l39 lab=ib_csa_n}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 lab=vdd}
T {5 units: 250 nA source into the preamplifier's NMOS load diode} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPR l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l42 lab=pg}
C {devices/lab_pin.sym} 620 430 0 1 {name=l43 lab=ib_csa_r}
C {devices/lab_pin.sym} 620 400 0 1 {name=l44 lab=vdd}
T {1 unit: 50 nA source into the preamplifier's reset-replica mirror} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPL l=8u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l46 lab=pg}
C {devices/lab_pin.sym} 620 630 0 1 {name=l47 lab=ilad}
C {devices/lab_pin.sym} 620 600 0 1 {name=l48 lab=vdd}
T {2 units: I_lad = 100 nA into the ladder's top (at most ~0.3 V at ss_cold)} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RV3 w=0.5e-6 l=500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l50 lab=dv2}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=RV2 w=0.5e-6 l=500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l51 lab=dv2}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l52 lab=dv1}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=RV1 w=0.5e-6 l=500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l53 lab=dv1}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l54 lab=vref}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=RV0 w=0.5e-6 l=500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l55 lab=vref}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l56 lab=vss}
T {RV3..RV0 0.5/500 um rhigh, ~1.5 MOhm each: four equal units, vref = vdd / 4 (0.27 V at 1.08 V,
0.33 V at 1.32 V) whatever the rhigh corner; 6 MOhm in all keeps the divider at 0.2 uA} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MCV l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l58 lab=vref}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l60 lab=vdd}
T {10/10 PMOS gate capacitor (Vsg ~0.9 V, inverted: ~1 pF): with the divider's 1.1 MOhm it puts a pole
near 150 kHz, below the shaper's band, so the divider's thermal noise does not reach sh_out} 1640 -20 0 0 0.2 0.2 {}
