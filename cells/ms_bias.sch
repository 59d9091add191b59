v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms_bias: tail mirror, gate ladder and detector bias} -600 -200 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 100 465 0 0 {name=Md l=0.2u w=2.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 435 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 465 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 495 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 465 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Md: tail reference diode, 2.28 um / 0.2 um at 120 uA (ibias and Rk): 1:92 to a 210 um tail, because the tails} 190 435 0 0 0.25 0.25 {}
T {sit at 0.9 V and Md at 0.65 V (11.9 to 14.6 mA over the corners, printed by ac)} 190 457 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 465 0 0 {name=Rf w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 435 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1000 495 0 0 {name=l6 sig_type=std_logic lab=vt}
T {Rf: 4 kohm rppd, with Cvt a 30 MHz filter between the pin and the four tails} 1090 435 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 465 0 0 {name=Cvt model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 435 0 0 {name=l7 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1900 495 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Cvt: 1.35 pF cmim (30 um square) on the tail gates} 1990 435 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 685 0 0 {name=Rl3 w=1e-6 l=9.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 655 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 715 0 0 {name=l10 sig_type=std_logic lab=vg3}
T {Rl3: 2.64 kohm rppd, vdd to vg3 (0.08 of 33 kohm, 0.1 mA): vg3 = 0.92 vdd, 3.04 V at 3.3 V, the reference} 190 655 0 0 0.25 0.25 {}
T {of the gain cell's G3 divider; 0.8925, 0.91 and 0.935 vdd left more static edge at slow_cold (M3 or M2)} 190 677 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 685 0 0 {name=Rl2 w=1e-6 l=16.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 655 0 0 {name=l11 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 1000 715 0 0 {name=l12 sig_type=std_logic lab=vg2}
T {Rl2: 4.46 kohm rppd, vg3 to vg2 (0.135): vg2 = 0.785 vdd, 2.59 V at 3.3 V} 1090 655 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 685 0 0 {name=Rl1 w=1e-6 l=38.67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 655 0 0 {name=l13 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1900 715 0 0 {name=l14 sig_type=std_logic lab=vg1}
T {Rl1: 10.07 kohm rppd, vg2 to vg1 (0.305)} 1990 655 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 905 0 0 {name=Rl0 w=1e-6 l=61.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 875 0 0 {name=l15 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 100 935 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Rl0: 15.84 kohm rppd, vg1 to vss (0.48): vg1 = 0.48 vdd, 1.58 V at 3.3 V, high so that the tail} 190 875 0 0 0.25 0.25 {}
T {node sits near 0.9 V and takes a share of the excursion after a static input} 190 897 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 980 1125 0 0 {name=l24 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1020 1155 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1125 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Mb1: 0.38 um / 0.2 um on vt: 1/5 of Md, 20 uA from the pMOS mirror} 1090 1095 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 80 1785 0 0 {name=l102 sig_type=std_logic lab=vt}
C {lab_pin.sym} 120 1815 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1785 0 1 {name=l104 sig_type=std_logic lab=vss}
T {Mb2: 2 um / 0.2 um, 89 to 118 uA: the input mux's gate offset current (imb), ibias in rppd and not vdd} 190 1755 0 0 0.25 0.25 {}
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
