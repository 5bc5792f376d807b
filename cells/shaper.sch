v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {shaper: CR-RC. Series R1-C1 from pa_out into the inverting input sn of a one-stage OTA (PMOS pair MPA/MPB, NMOS mirror MNA/MNB)
with rhigh RF parallel CF2 as feedback; + input at vref (vdd/4), so the baseline is vref and sh_out steps DOWN for electrons.
The differentiator is C1 against the preamplifier's closed-loop output (R1 only isolates it); RF x CF2 (rhigh x cmim) is the integrator;
the preamplifier's rise and the OTA's closed-loop pole add two more: peaking 105 ns at tt, 116 ns ss_cold, 124 ns ss_hot, 96 ns ff_hot (noise bench).
Bias pin: ib_s 0.10 uA OUT of the leaf (own PMOS diode MSD from vdd; the bias block sinks it) -> tail MT = 14 x 0.1 = 1.4 uA.
Supply current at tt: 1.50 uA including the pin current.} -900 -800 0 0 0.25 0.25 {}
C {devices/iopin.sym} -900 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -470 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -440 0 0 {name=p3 lab=pa_out}
C {devices/opin.sym} -900 -410 0 0 {name=p4 lab=sh_out}
C {devices/ipin.sym} -900 -380 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -900 -350 0 0 {name=p6 lab=ib_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MSD l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=ib_s}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=ib_s}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {1/4: tail unit, 0.1 uA} 50 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MT l=4u w=1u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 lab=ib_s}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l7 lab=ts}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 lab=vdd}
T {14 x 1/4: tail 1.4 uA (0.7 uA a side, gm ~16 uS)} 450 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPA l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l9 lab=ts}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 lab=vref}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l11 lab=da}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l12 lab=ts}
T {20/1: + input at vref; weak inversion; 20 um2 for offset (plan: >= 20 um2); body at ts so Vsg fits 1.08 V with vref 0.27 V} 250 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPB l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l13 lab=ts}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l14 lab=sn}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l15 lab=sh_out}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l16 lab=ts}
T {20/1: - input (summing node sn), matched to MPA} 650 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNA l=12u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l17 lab=da}
C {devices/lab_pin.sym} 180 100 0 0 {name=l18 lab=da}
C {devices/lab_pin.sym} 220 130 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l20 lab=vss}
T {1/12: mirror diode, long for low gm (its noise) } 250 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNB l=12u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l21 lab=sh_out}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 lab=da}
C {devices/lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}
T {1/12: mirror output; Vds(sat) < 0.15 V, sh_out swings to ~0.2 V at ss_cold} 650 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -300 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l25 lab=pa_out}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l26 lab=c1n}
T {40u (~130 kohm): series R of the CR; small, so the preamplifier drives C1 directly (gain, noise)} 1030 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=C1 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -180 0 1 {name=l27 lab=c1n}
C {devices/lab_pin.sym} 1000 -120 0 1 {name=l28 lab=sn}
T {11u x 11u (183 fF): 9 x CF2 sets the gain (34.5 mV/ke- at sh_out, tt) and keeps the OTA's noise small against the signal} 1030 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 -300 0 0 {name=RF w=0.5e-6 l=390e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l29 lab=sn}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l30 lab=sh_out}
T {390u (~1.2 Mohm): RF x CF2 ~ 25 ns integrator, sets the DC baseline at vref} 1430 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -150 0 0 {name=CF2 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -180 0 1 {name=l31 lab=sn}
C {devices/lab_pin.sym} 1400 -120 0 1 {name=l32 lab=sh_out}
T {3.6u x 3.6u (20 fF): feedback capacitor} 1430 -160 0 0 0.2 0.2 {}
