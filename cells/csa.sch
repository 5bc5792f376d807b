v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {csa: charge-sensitive preamplifier. NMOS input M1 (cascoded by M1C) folded into PMOS cascode M3; load M4.
Feedback Cf = CF1 + CF2 (2 cmim units, 4.3 fF, ~34 mV/ke- at pa_out); continuous reset MF (long PMOS, carries the 10 pA).
MF gate vg from the replica MR/MD: pa_out = vdd - Vsg(MD) - [Vsg(MR) - Vsg(MF)], tracks temperature.
Electrons leave in: in steps down, pa_out steps up.
Bias pins (the bias block supplies them):
 ib_p 0.25 uA OUT of the leaf (own PMOS diode MPD from vdd; bias sinks it) -> M2 = 18 x 0.25 uA (4.35 uA at tt: M1 3.83, M3 0.52)
 ib_n 0.25 uA INTO the leaf (own NMOS diodes MNC+MND to vss; bias sources it) -> M4 = 2 x 0.25 = 0.5 uA
 ib_c 0.10 uA OUT of the leaf (own PMOS diode MCB from vdd) -> cascode gate of M3
 ib_r 0.05 uA INTO the leaf (own NMOS diode MRN) -> 1/10 = 5 nA in the replica MD/MR
Supply current at tt: 5.00 uA including the four pin currents (noise bench, i_csa_ua).} -900 -1000 0 0 0.25 0.25 {}
C {devices/iopin.sym} -900 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -540 0 0 {name=p3 lab=in}
C {devices/opin.sym} -900 -510 0 0 {name=p4 lab=pa_out}
C {devices/iopin.sym} -900 -480 0 0 {name=p5 lab=ib_p}
C {devices/iopin.sym} -900 -450 0 0 {name=p6 lab=ib_n}
C {devices/iopin.sym} -900 -420 0 0 {name=p7 lab=ib_c}
C {devices/iopin.sym} -900 -390 0 0 {name=p8 lab=ib_r}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=RSD w=0.5e-6 l=108e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 lab=sd}
T {108u: 18 x RS2, so the diode sees the same degeneration as M2 (mirror ratio kept)} 30 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPD l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l3 lab=sd}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l4 lab=ib_p}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l5 lab=ib_p}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l6 lab=vdd}
T {1/8: unit of M2, 0.25 uA, Vov ~0.2 V} 50 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=RP w=0.5e-6 l=1500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l7 lab=ib_p}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l8 lab=pg}
T {1500u (4.4 Mohm) with CP: 40 kHz low-pass, keeps the diode's noise (x18) off M2} 30 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=CP l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 50 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 20 80 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 50 0 1 {name=l12 lab=vdd}
T {10/10: ~0.8 pF gate capacitor of the filter} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -400 0 0 {name=RS2 w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l14 lab=s2}
T {6u (~19 kohm, 85 mV at 4.5 uA): degeneration, cuts M2's noise current} 430 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M2 l=8u w=1u ng=1 m=18 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l15 lab=s2}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l16 lab=pg}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l17 lab=fold}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l18 lab=vdd}
T {18 x 1/8: 4.35 uA = input branch 3.83 + cascode branch 0.52; long L for low gm (noise)} 450 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l19 lab=fold}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l20 lab=ib_c}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l21 lab=pa_out}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l22 lab=vdd}
T {4/0.5: cascode, 0.5 uA, weak inversion, Vsd(sat) ~0.1 V} 450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M4 l=12u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 1 {name=l23 lab=pa_out}
C {devices/lab_pin.sym} 380 150 0 0 {name=l24 lab=ng}
C {devices/lab_pin.sym} 420 180 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 420 150 0 1 {name=l26 lab=vss}
T {2 x 1/12: 0.5 uA load, long for low gm (noise) and high ro (gain)} 450 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=M1C l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l27 lab=fold}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l28 lab=ib_n}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l29 lab=d1}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l30 lab=vss}
T {4/0.3: holds M1's drain near 0.3 V: M1's gate-drain tunnelling (20 pA at ff_hot with 0.9 V) falls below 1 pA} 850 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l31 lab=d1}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l32 lab=g1}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l34 lab=vss}
T {16/0.5: input, 3.8 uA in weak inversion, gm 105 uS at tt (noise knob); Cgg ~15 fF against 200 fF} 850 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MCB l=14u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l36 lab=ib_c}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l37 lab=ib_c}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l38 lab=vdd}
T {0.15/14: strong-inversion diode, 0.1 uA, Vsg ~0.6 V: fold at vdd - 0.35 V (RS2 + M2 saturated)} 1250 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=CPC l=5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l40 lab=ib_c}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l42 lab=vdd}
T {5/5: decouples the cascode gate} 1250 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MNC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l43 lab=ib_n}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l44 lab=ib_n}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l45 lab=nb}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l46 lab=vss}
T {1/1: stacked diode, ib_n = M1C gate = Vgs(MND) + Vgs(MNC)} 1250 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 50 0 0 {name=MND l=12u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l47 lab=nb}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l48 lab=nb}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l50 lab=vss}
T {1/12: unit of M4} 1250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=CNC l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l52 lab=ib_n}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l54 lab=vss}
T {10/10: decouples the M1C gate} 1650 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 50 0 0 {name=RN w=0.5e-6 l=1500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 20 0 1 {name=l55 lab=nb}
C {devices/lab_pin.sym} 1600 80 0 1 {name=l56 lab=ng}
T {1500u with CN: low-pass keeps MND's noise off M4} 1630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=CN l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l58 lab=ng}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l60 lab=vss}
T {10/10: filter capacitor on M4's gate} 1650 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MF l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 1 {name=l61 lab=pa_out}
C {devices/lab_pin.sym} 780 150 0 0 {name=l62 lab=vg}
C {devices/lab_pin.sym} 820 180 0 1 {name=l63 lab=in}
C {devices/lab_pin.sym} 820 150 0 1 {name=l64 lab=pa_out}
T {0.15/20: continuous reset, 10 pA in weak inversion (~3 Gohm); discharges a pulse in a few us; own n-well at its source (pa_out): no body effect, as MR} 850 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 350 0 0 {name=CF1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 320 0 1 {name=l65 lab=pa_out}
C {devices/lab_pin.sym} 800 380 0 1 {name=l66 lab=in}
C {sg13g2_pr/cap_cmim.sym} 950 350 0 0 {name=CF2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 320 0 1 {name=l67 lab=pa_out}
C {devices/lab_pin.sym} 950 380 0 1 {name=l68 lab=in}
T {Cf: two units of Cinj (2.13 fF each), drawn as two instances} 1000 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 350 0 0 {name=CO model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 320 0 1 {name=l69 lab=pa_out}
C {devices/lab_pin.sym} 400 380 0 1 {name=l70 lab=vss}
T {4u x 4u (25 fF): output load, loop PM >= 69 deg with no shaper attached} 430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -250 0 0 {name=MRN l=4u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -280 0 1 {name=l71 lab=ib_r}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l72 lab=ib_r}
C {devices/lab_pin.sym} 2020 -220 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l74 lab=vss}
T {5 x 2/4 against MRS 1/4: 10:1, 50 nA in, 5 nA to the replica} 2050 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MRS l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l75 lab=vg}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l76 lab=ib_r}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l78 lab=vss}
T {1/4: sinks 5 nA from the replica; vg >= 0.10 V (ss_cold) and 0.16 V (ss_hot) keeps it saturated} 2050 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 50 0 0 {name=MD l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 20 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1980 50 0 0 {name=l80 lab=vrs}
C {devices/lab_pin.sym} 2020 80 0 1 {name=l81 lab=vrs}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l82 lab=vdd}
T {0.15/100: strong-inversion diode at 5 nA; sets pa_out ~ vdd - 0.68 V: 0.52 tt, 0.43 ss_cold, 0.38 ss_hot, 0.58 ff_hot} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MR l=20u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l83 lab=vrs}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l84 lab=vg}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l85 lab=vg}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l86 lab=vrs}
T {6/20: replica of MF (same L, n-well at its source like MF), 5 nA at 40x MF's current density: Vsg(MR) - Vsg(MF) ~ 0.13 V, both weak inversion, so vg follows MF's Vsg over temperature} 2050 190 0 0 0.2 0.2 {}
C {devices/ammeter.sym} 600 -100 0 0 {name=VLB savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l87 lab=g1}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l88 lab=in}
T {VLB: 0 V loop-break probe between the feedback node (in) and M1's gate, for the loop bench (Middlebrook)} 630 -110 0 0 0.2 0.2 {}
