v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms_bias: tail mirror with the 2-bit swing code, gate ladder, detector, mux and trim bias} -600 -200 0 0 0.3 0.3 {}
T {Not self-biased: ibias and the ladder set every bias, so no start-up circuit is needed.} -600 -175 0 0 0.3 0.3 {}
T {All three gates come from vdd, so they exist together or not at all (design review R8).} -600 -150 0 0 0.3 0.3 {}
C {iopin.sym} -600 115 0 0 {name=p1 lab=ibias}
C {iopin.sym} -600 145 0 0 {name=p2 lab=vt}
C {iopin.sym} -600 175 0 0 {name=p3 lab=vg1}
C {iopin.sym} -600 205 0 0 {name=p4 lab=vg2}
C {iopin.sym} -600 235 0 0 {name=p5 lab=vg3}
C {iopin.sym} -600 265 0 0 {name=p6 lab=vbn}
C {iopin.sym} -600 295 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 325 0 0 {name=p8 lab=vdd12}
C {iopin.sym} -600 355 0 0 {name=p9 lab=vss}
C {iopin.sym} -600 385 0 0 {name=p10 lab=imb}
C {iopin.sym} -600 415 0 0 {name=p11 lab=swing1}
C {iopin.sym} -600 445 0 0 {name=p12 lab=swing0}
C {iopin.sym} -600 475 0 0 {name=p13 lab=itrim}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 465 0 0 {name=Md l=0.2u w=2.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 435 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 465 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 495 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 465 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Md: reference diode, 2.28 um / 0.2 um at 120 uA (ibias and Rk); every copy of the bias current starts here,} 190 435 0 0 0.25 0.25 {}
T {the tails' through the swing code, imb's and the detector's at a fixed ratio} 190 457 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 465 0 0 {name=Rf w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 435 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1000 495 0 0 {name=l6 sig_type=std_logic lab=vr}
T {Rf: 4 kohm rppd, with Cvr a 120 MHz filter from the pin to vr, the code-independent reference} 1090 435 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 465 0 0 {name=Cvt model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 435 0 0 {name=l7 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1900 495 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Cvt: 1.35 pF cmim (30 um square) on the tail gates: with Rt a 30 MHz filter from Mt} 1990 435 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 685 0 0 {name=Rl3 w=1e-6 l=3.812e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 655 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 715 0 0 {name=l10 sig_type=std_logic lab=vg3}
T {Rl3: 1.06 kohm rppd, vdd to vg3 (0.032 of 33 kohm, 0.1 mA): vg3 = 0.968 vdd, 3.19 V at 3.3 V, the reference of the} 190 655 0 0 0.25 0.25 {}
T {gain cell's G3 divider: high, so G3 rides a drain lifted after a static input and M3 keeps its share when M1} 190 677 0 0 0.25 0.25 {}
T {turns on under it (static_return at slow_cold: 1.336 V with the ladder at 0.48, 0.785 and 0.92 vdd, 1.278 V here)} 190 699 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 685 0 0 {name=Rl2 w=1e-6 l=18.374e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 655 0 0 {name=l11 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 1000 715 0 0 {name=l12 sig_type=std_logic lab=vg2}
T {Rl2: 4.82 kohm rppd, vg3 to vg2 (0.146): vg2 = 0.822 vdd, 2.71 V at 3.3 V: with vg3, M2 and M3 of the off stack} 1090 655 0 0 0.25 0.25 {}
T {share the lifted drain so that each keeps 0.07 V (M2) and 0.2 V (M3) for the rise of its Vgs when M1 turns on} 1090 677 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 685 0 0 {name=Rl1 w=1e-6 l=39.578e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 655 0 0 {name=l13 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1900 715 0 0 {name=l14 sig_type=std_logic lab=vg1}
T {Rl1: 10.30 kohm rppd, vg2 to vg1 (0.312), no wider because after a static input that the 100 nF blocks} 1990 655 0 0 0.25 0.25 {}
T {have taken up, a zero turns M1 fully off, its drain climbs towards G2 less M2's threshold, and M1's Vds at} 1990 677 0 0 0.25 0.25 {}
T {the next one follows vg2 - vg1 (charged_return at fast_hot, Ccm on vss: 1.326 V at 0.317, 1.310 V at 0.312)} 1990 699 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 905 0 0 {name=Rl0 w=1e-6 l=64.871e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 875 0 0 {name=l15 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 100 935 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Rl0: 16.84 kohm rppd, vg1 to vss (0.510): vg1 = 0.51 vdd, 1.68 V at 3.3 V, high so that the tail} 190 875 0 0 0.25 0.25 {}
T {node sits near 0.95 V and takes a share of the excursion after a static input (0.48 vdd left 3.55 V} 190 897 0 0 0.25 0.25 {}
T {for the three devices of the lifted off stack at slow_cold, 0.06 V more)} 190 919 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 905 0 0 {name=Cg3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 875 0 0 {name=l17 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 1000 935 0 0 {name=l18 sig_type=std_logic lab=vss}
T {Cg3: 1.35 pF cmim on the vg3 tap: the gates draw no DC (0.2 to 0.5 Mohm networks),} 1090 875 0 0 0.25 0.25 {}
T {so 3.5 to 15 kohm taps with this capacitor are stiff for the stack} 1090 897 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 905 0 0 {name=Cg2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 875 0 0 {name=l19 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1900 935 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Cg2: as Cg3, on the vg2 tap} 1990 875 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 1125 0 0 {name=Cg1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1095 0 0 {name=l21 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 100 1155 0 0 {name=l22 sig_type=std_logic lab=vss}
T {Cg1: as Cg3, on the vg1 tap} 190 1095 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1125 0 0 {name=Mb1 l=0.2u w=0.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1095 0 1 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} 980 1125 0 0 {name=l24 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1020 1155 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1125 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Mb1: 0.38 um / 0.2 um on vr: 1/5 of Md, 20 uA from the pMOS mirror, no code moves it} 1090 1095 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1125 0 0 {name=Mp1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1095 0 1 {name=l27 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 1125 0 0 {name=l28 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1920 1155 0 1 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1920 1125 0 1 {name=l30 sig_type=std_logic lab=vdd12}
T {Mp1: pMOS diode on vdd12, 4 um / 1 um: long for matching (Vsd 1.2 V at most)} 1990 1095 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1345 0 0 {name=Mp2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1315 0 1 {name=l31 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 80 1345 0 0 {name=l32 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 1375 0 1 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 1345 0 1 {name=l34 sig_type=std_logic lab=vdd12}
T {Mp2: its copy, 20 uA into vbn} 190 1315 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1345 0 0 {name=Mn2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1315 0 1 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 1345 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 1375 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1345 0 1 {name=l38 sig_type=std_logic lab=vss}
T {Mn2: the detector's reference diode, 2 um / 1 um at 20 uA} 1090 1315 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1345 0 0 {name=Wvt model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1900 1315 0 0 {name=l39 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1900 1375 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Wvt: vt wire to four cells, 60 fF} 1990 1315 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 1565 0 0 {name=Wg1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 1535 0 0 {name=l41 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 100 1595 0 0 {name=l42 sig_type=std_logic lab=vss}
T {Wg1: ladder tap wire, 20 fF} 190 1535 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1565 0 0 {name=Wg2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 1535 0 0 {name=l43 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1000 1595 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Wg2: as Wg1} 1090 1535 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1565 0 0 {name=Wg3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 1535 0 0 {name=l45 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 1900 1595 0 0 {name=l46 sig_type=std_logic lab=vss}
T {Wg3: as Wg1} 1990 1535 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1785 0 0 {name=Mb2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1755 0 1 {name=l101 sig_type=std_logic lab=mc2}
C {lab_pin.sym} 80 1785 0 0 {name=l102 sig_type=std_logic lab=vr}
C {lab_pin.sym} 120 1815 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1785 0 1 {name=l104 sig_type=std_logic lab=vss}
T {Mb2: 2 um / 0.2 um on vr, 89 to 118 uA: the input mux's gate offset current (imb), no code moves it} 190 1755 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1785 0 0 {name=Mc2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1755 0 1 {name=l105 sig_type=std_logic lab=imb}
C {lab_pin.sym} 980 1785 0 0 {name=l106 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 1020 1815 0 1 {name=l107 sig_type=std_logic lab=mc2}
C {lab_pin.sym} 1020 1785 0 1 {name=l108 sig_type=std_logic lab=vss}
T {Mc2: hv cascode on vg1, holds Mb2's drain near 0.8 V against the mux's pMOS diode at vdd - 1 V;} 1090 1755 0 0 0.25 0.25 {}
T {with vg1 down at power-up it passes nothing, so the mux gates sit on their channels} 1090 1777 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1900 1785 0 0 {name=Rk w=0.5e-6 l=44.71e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1755 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1815 0 0 {name=l110 sig_type=std_logic lab=ibias}
T {Rk: 0.13 Mohm rhigh, vdd to the diode, 20 uA at tt: with rhigh's -2300 ppm/K the tails run 14.6 mA at fast_hot,} 1990 1755 0 0 0.25 0.25 {}
T {11.9 at slow_cold, 12.9 at tt (ac), where mobility and the static edge want it; tails stay alive without ibias} 1990 1777 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 2005 0 0 {name=Cvr model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1975 0 0 {name=l201 sig_type=std_logic lab=vr}
C {lab_pin.sym} 100 2035 0 0 {name=l202 sig_type=std_logic lab=vss}
T {Cvr: 0.34 pF cmim (15 um square) on vr} 190 1975 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2005 0 0 {name=Nf l=0.2u w=2.04u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1975 0 1 {name=l203 sig_type=std_logic lab=cf}
C {lab_pin.sym} 980 2005 0 0 {name=l204 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1020 2035 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2005 0 1 {name=l206 sig_type=std_logic lab=vss}
T {Nf: fixed share, 2.04 um / 0.2 um on vr: 0.447 of the copies' whole (4.56 um, twice Md), the code-0 current,} 1090 1975 0 0 0.25 0.25 {}
T {never switched, so power-up keeps the fast path (and Rk's keep-alive share) with vdd12 off} 1090 1997 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2005 0 0 {name=Kf l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1975 0 1 {name=l207 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1880 2005 0 0 {name=l208 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1920 2035 0 1 {name=l209 sig_type=std_logic lab=cf}
C {lab_pin.sym} 1920 2005 0 1 {name=l210 sig_type=std_logic lab=vss}
T {Kf: hv cascode on vcas, holds Nf's drain within 50 mV of Md's Vds over the corners, every lv Vds under 1.3 V} 1990 1975 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2225 0 0 {name=Pf l=2u w=14.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2195 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2225 0 0 {name=l212 sig_type=std_logic lab=pf}
C {lab_pin.sym} 120 2255 0 1 {name=l213 sig_type=std_logic lab=pf}
C {lab_pin.sym} 120 2225 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {Pf: hv pMOS diode of the fixed share, 14.7 um / 2 um: long, for the copy's matching} 190 2195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2225 0 0 {name=Pfo l=2u w=7.79u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2195 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2225 0 0 {name=l216 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1020 2255 0 1 {name=l217 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1020 2225 0 1 {name=l218 sig_type=std_logic lab=vdd}
T {Pfo: 7.79 um, about half of Pf into the tail diode, set so that code 3 gives Mt Md's current at tt} 1090 2195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2225 0 0 {name=N0 l=0.2u w=0.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2195 0 1 {name=l219 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1880 2225 0 0 {name=l220 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1920 2255 0 1 {name=l221 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1920 2225 0 1 {name=l222 sig_type=std_logic lab=vss}
T {N0: swing[0]'s share, 0.62 um / 0.2 um (0.136 of the whole)} 1990 2195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2445 0 0 {name=S0 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2415 0 1 {name=l223 sig_type=std_logic lab=s0}
C {lab_pin.sym} 80 2445 0 0 {name=l224 sig_type=std_logic lab=swing0}
C {lab_pin.sym} 120 2475 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2445 0 1 {name=l226 sig_type=std_logic lab=vss}
T {S0: ground-side switch, gate on swing[0]: 10 um, a few mV at 30 uA, so N0 copies Md} 190 2415 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2445 0 0 {name=N1 l=0.2u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2415 0 1 {name=l227 sig_type=std_logic lab=cs}
C {lab_pin.sym} 980 2445 0 0 {name=l228 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1020 2475 0 1 {name=l229 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1020 2445 0 1 {name=l230 sig_type=std_logic lab=vss}
T {N1: swing[1]'s share, 1.35 um / 0.2 um (0.296 of the whole)} 1090 2415 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2445 0 0 {name=S1 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2415 0 1 {name=l231 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1880 2445 0 0 {name=l232 sig_type=std_logic lab=swing1}
C {lab_pin.sym} 1920 2475 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 2445 0 1 {name=l234 sig_type=std_logic lab=vss}
T {S1: as S0, on swing[1], 20 um for twice the current} 1990 2415 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2665 0 0 {name=N2 l=0.2u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2635 0 1 {name=l235 sig_type=std_logic lab=cs}
C {lab_pin.sym} 80 2665 0 0 {name=l236 sig_type=std_logic lab=vr}
C {lab_pin.sym} 120 2695 0 1 {name=l237 sig_type=std_logic lab=s2}
C {lab_pin.sym} 120 2665 0 1 {name=l238 sig_type=std_logic lab=vss}
T {N2: the share of code 3 alone, 0.55 um / 0.2 um (0.121 of the whole), through both switches; codes 0 to 3} 190 2635 0 0 0.25 0.25 {}
T {take 0.447, 0.583, 0.743 and 1 of the reference, for 0.61, 0.72, 0.85 and 1 of the swing at tt (design notes, item 60)} 190 2657 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2665 0 0 {name=S2a l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2635 0 1 {name=l239 sig_type=std_logic lab=s2}
C {lab_pin.sym} 980 2665 0 0 {name=l240 sig_type=std_logic lab=swing0}
C {lab_pin.sym} 1020 2695 0 1 {name=l241 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 1020 2665 0 1 {name=l242 sig_type=std_logic lab=vss}
T {S2a, S2b: 8 um each, in series, so N2 conducts only with both pins high (an AND on the ground side)} 1090 2635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2665 0 0 {name=S2b l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2635 0 1 {name=l243 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 1880 2665 0 0 {name=l244 sig_type=std_logic lab=swing1}
C {lab_pin.sym} 1920 2695 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 2665 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2885 0 0 {name=Ks l=0.45u w=12.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2855 0 1 {name=l247 sig_type=std_logic lab=ps}
C {lab_pin.sym} 80 2885 0 0 {name=l248 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 120 2915 0 1 {name=l249 sig_type=std_logic lab=cs}
C {lab_pin.sym} 120 2885 0 1 {name=l250 sig_type=std_logic lab=vss}
T {Ks: hv cascode of the switched shares on vcas, 12.4 um: Kf's current density at code 3} 190 2855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2885 0 0 {name=Ps l=2u w=18.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2855 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2885 0 0 {name=l252 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1020 2915 0 1 {name=l253 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1020 2885 0 1 {name=l254 sig_type=std_logic lab=vdd}
T {Ps: hv pMOS diode of the switched shares, 18.5 um / 2 um (as Pf per uA)} 1090 2855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3105 0 0 {name=Pso l=2u w=9.87u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3075 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 3105 0 0 {name=l260 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 3135 0 1 {name=l261 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1020 3105 0 1 {name=l262 sig_type=std_logic lab=vdd}
T {Pso: 9.87 um, about half of Ps, into the tail diode through Rs and Cs: 0 to 0.55 of Md's current by the code} 1090 3075 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3105 0 0 {name=Mt l=0.2u w=2.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 3075 0 1 {name=l263 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1880 3105 0 0 {name=l264 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1920 3135 0 1 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 3105 0 1 {name=l266 sig_type=std_logic lab=vss}
T {Mt: tail diode, as Md: at code 3 it carries Md's current, so the tails are those of the driver} 1990 3075 0 0 0.25 0.25 {}
T {without the control; 1:92 to each 210 um tail} 1990 3097 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 3325 0 0 {name=Rt w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 3295 0 0 {name=l267 sig_type=std_logic lab=tb}
C {lab_pin.sym} 100 3355 0 0 {name=l268 sig_type=std_logic lab=vt}
T {Rt: 4 kohm rppd, with Cvt a 30 MHz filter from Mt to the four tails} 190 3295 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3545 0 0 {name=Kb l=0.45u w=1.39u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3515 0 1 {name=l273 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 980 3545 0 0 {name=l274 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1020 3575 0 1 {name=l275 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1020 3545 0 1 {name=l276 sig_type=std_logic lab=vss}
T {Kb: replica of Kf, 1.39 um, at about its density (15 uA from Rsu), diode on Mb: vcas = Vgs(Md) + Vgs(Kf)} 1090 3515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3545 0 0 {name=Mb l=0.2u w=0.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 3515 0 1 {name=l277 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1880 3545 0 0 {name=l278 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1920 3575 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 3545 0 1 {name=l280 sig_type=std_logic lab=vss}
T {Mb: replica of Md at about its density, 0.28 um / 0.2 um: its Vgs is Md's, so the copies' Vds tracks Md's over} 1990 3515 0 0 0.25 0.25 {}
T {the corners (with the cascodes on vg1 they read 0.55 V at tt and 0.70 V at fast_hot against 0.65 and 0.60 V: +8% code-3 tails)} 1990 3537 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 3765 0 0 {name=Rsu w=0.5e-6 l=216e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 3735 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 3795 0 0 {name=l282 sig_type=std_logic lab=vcas}
T {Rsu: 0.11 Mohm rppd from vdd, about 15 uA into the replica (Kb on Mb): no loop, so nothing to start; its spread} 190 3735 0 0 0.25 0.25 {}
T {over process and vdd leaves the copies' drains within 50 mV of Md's (design notes, items 61 and 62)} 190 3757 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 3765 0 0 {name=Rs w=0.5e-6 l=172e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3735 0 0 {name=l283 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1000 3795 0 0 {name=l284 sig_type=std_logic lab=pg}
T {Rs: 0.5 Mohm rhigh: with Cs the switched share's own RC, 10 us, so a code change moves the tails} 1090 3735 0 0 0.25 0.25 {}
T {exponentially, slow against the chokes' L/R of 0.4 us (design review R26); no DC through it. 2 Mohm with} 1090 3757 0 0 0.25 0.25 {}
T {5 pF lost the operating point at tt in a clean build (design notes, item 64)} 1090 3779 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 3765 0 0 {name=Cs model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 3735 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 3795 0 0 {name=l286 sig_type=std_logic lab=pg}
T {Cs: 20 pF cmim (115 um square), pg to vdd, so Pso's Vsg holds as vdd moves} 1990 3735 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3985 0 0 {name=Pt l=2u w=0.626u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3955 0 1 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 3985 0 0 {name=l288 sig_type=std_logic lab=pf}
C {lab_pin.sym} 120 4015 0 1 {name=l289 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 120 3985 0 1 {name=l290 sig_type=std_logic lab=vdd}
T {Pt: the trim DAC's 5 uA, a copy of Pf, 0.626 um / 2 um: at its larger Vsd it gives 5 uA, no code moves it} 190 3955 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3985 0 0 {name=Mx l=0.2u w=0.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3955 0 1 {name=l291 sig_type=std_logic lab=nxs}
C {lab_pin.sym} 980 3985 0 0 {name=l292 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1020 4015 0 1 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 3985 0 1 {name=l294 sig_type=std_logic lab=vss}
T {Mx: bias detector, a sixth of Md on vr: about 20 uA with ibias, 3 to 4 uA on Rk's share alone} 1090 3955 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 3985 0 0 {name=Kx l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 3955 0 1 {name=l295 sig_type=std_logic lab=nob}
C {lab_pin.sym} 1880 3985 0 0 {name=l296 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 1920 4015 0 1 {name=l297 sig_type=std_logic lab=nxs}
C {lab_pin.sym} 1920 3985 0 1 {name=l298 sig_type=std_logic lab=vss}
T {Kx: hv cascode on vg1, keeps Mx's drain under 1 V while nob rises to 2.4 V} 1990 3955 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 4205 0 0 {name=Ru w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 4175 0 0 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 4235 0 0 {name=l300 sig_type=std_logic lab=nob}
T {Ru: 0.3 Mohm rhigh, vdd to nob, at most 11 uA: Mx holds nob near 0.15 V while ibias is above about 40 uA.} 190 4175 0 0 0.25 0.25 {}
T {rhigh as Rk, so the threshold against Rk's share holds over the corners (nob 0.09 to 0.24 V in mission)} 190 4197 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4205 0 0 {name=Sk l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4175 0 1 {name=l301 sig_type=std_logic lab=ks}
C {lab_pin.sym} 980 4205 0 0 {name=l302 sig_type=std_logic lab=nob}
C {lab_pin.sym} 1020 4235 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 4205 0 1 {name=l304 sig_type=std_logic lab=vss}
T {Sk: hv switch on nob, closes the mux's keep-alive path once ibias has gone; open in mission, so} 1090 4175 0 0 0.25 0.25 {}
T {the mux's offset stays a fixed voltage (design review R23)} 1090 4197 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 4205 0 0 {name=Rm w=0.5e-6 l=69.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 4175 0 0 {name=l305 sig_type=std_logic lab=imb}
C {lab_pin.sym} 1900 4235 0 0 {name=l306 sig_type=std_logic lab=ks}
T {Rm: 36 kohm rppd, the keep-alive, about 70 uA from the mux's diode: with ibias gone the mux's offset stays} 1990 4175 0 0 0.25 0.25 {}
T {near 0.95 V, so the buffer takes the 100 nF blocks down with vdd (31 kohm put 1.22 V on the mux as ibias fell)} 1990 4197 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 4425 0 0 {name=Rq w=0.5e-6 l=368e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 4395 0 0 {name=l307 sig_type=std_logic lab=ks}
C {lab_pin.sym} 100 4455 0 0 {name=l308 sig_type=std_logic lab=vss}
T {Rq: 1 Mohm rhigh, ks to ground, about 2 uA (2% of the mux's offset current): with ks held only through Rm and the} 190 4395 0 0 0.25 0.25 {}
T {open switch, the operating point at trim code -29 at slow_cold failed gmin and source stepping (design notes, item 73)} 190 4417 0 0 0.25 0.25 {}
