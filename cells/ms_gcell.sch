v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms_gcell: one differential stacked-FET gain cell of the MoorStack distributed amplifier (four per driver).} -600 -200 0 0 0.3 0.3 {}
T {Each side: M1 (input, gate on the gate line) / M2 / M3 stacked over the shared tail Mt; the output dp is} -600 -175 0 0 0.3 0.3 {}
T {taken from the stack driven by gn (and dn from gp), so the cell is non-inverting from (gp - gn) to (dp - dn).} -600 -150 0 0 0.3 0.3 {}
T {Hand analysis (tt, 3.3 V; ngspice op of this cell at tt gave the figures in brackets):} -600 -125 0 0 0.3 0.3 {}
T { Tail 10 mA (10.56 mA) from a 1:100 copy of the bias diode. Switched: the on side takes about 9.5 mA,} -600 -100 0 0 0.3 0.3 {}
T { the drain line sees 25 ohm a side, four cells give 4 x 9.5 mA x 25 ohm = 0.95 V a side, 1.9 Vpp diff.} -600 -75 0 0 0.3 0.3 {}
T { Small signal: M1 gm 45 mS at 4.8 mA (gm/Id 9.4); Sdd21 = N gm Z0 / 2 = 4 x 45 mS x 25 ohm = 4.5 (13 dB).} -600 -50 0 0 0.3 0.3 {}
T { Stack division (switched state): off side x1 = vg2 - Vgs2(bleed), x2 = g3 - Vgs3(bleed); G3 must swing about} -600 -25 0 0 0.3 0.3 {}
T { 0.4 V with the drain for three equal shares of the 3.2 V span (about 1.07 V each), so C_i3 is small} -600 0 0 0 0.3 0.3 {}
T { (0.1 pF, about 0.4 Cgs) and G3 follows its source and drain through Cgs3 and Cgd3; G2 stays nearly still} -600 25 0 0 0.3 0.3 {}
T { (C_i2 0.38 pF, about 1.5 Cgs). Zs3 = (1 + Cgs/C_i3)/gm = 67 ohm, Zs2 = 33 ohm (design review R2).} -600 50 0 0 0.3 0.3 {}
T { Long runs (R2): tau = R_i (C_i + Cgs). G3: 0.5 Mohm x (0.1 pF + 60 fF off-state Cgs) = 80 ns; at rhigh bcs,} -600 75 0 0 0.3 0.3 {}
T { 100 C (x0.7) 56 ns >= 40 ns. G2: 0.25 Mohm x (0.38 + 0.06 pF) = 110 ns. A 64-bit run lasts 4 ns.} -600 100 0 0 0.3 0.3 {}
T { Keep-alive bleed (R3): Mb from M1's drain to the tail node, gate on the gate line's common mode (vg1),} -600 125 0 0 0.3 0.3 {}
T { 1/10 of M1: about 0.5 mA a side at balance, so the off stack keeps M2 and M3 conducting and its division.} -600 150 0 0 0.3 0.3 {}
T { Junction areas: the kit's defaults (computed from ng in its subcircuit). Estimated wire loads: cparasitic.} -600 175 0 0 0.3 0.3 {}
C {iopin.sym} -600 240 0 0 {name=p1 lab=gp}
C {iopin.sym} -600 270 0 0 {name=p2 lab=gn}
C {iopin.sym} -600 300 0 0 {name=p3 lab=dp}
C {iopin.sym} -600 330 0 0 {name=p4 lab=dn}
C {iopin.sym} -600 360 0 0 {name=p5 lab=vg2}
C {iopin.sym} -600 390 0 0 {name=p6 lab=vg3}
C {iopin.sym} -600 420 0 0 {name=p7 lab=vt}
C {iopin.sym} -600 450 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=Mt l=0.2u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 530 0 1 {name=l1 sig_type=std_logic lab=s}
C {lab_pin.sym} 80 560 0 0 {name=l2 sig_type=std_logic lab=vt}
C {lab_pin.sym} 120 590 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 560 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Mt: tail, 200 um / 0.2 um, 1:100 of the bias diode; L 0.2 um for output resistance at Vds 0.45 V} 190 530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 560 0 0 {name=M1p l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l5 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 980 560 0 0 {name=l6 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 590 0 1 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 560 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M1p: input, 200 um in 40 fingers of 5 um: gm/Id 9.4 at 4.8 mA (R4 asks >= 8.5 at slow), Cgg 0.25 pF} 1090 530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 560 0 0 {name=M2p l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 530 0 1 {name=l9 sig_type=std_logic lab=x2p}
C {lab_pin.sym} 1880 560 0 0 {name=l10 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 1920 590 0 1 {name=l11 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1920 560 0 1 {name=l12 sig_type=std_logic lab=vss}
T {M2p: same size as M1, so Vgs steps and shares track M1} 1990 530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 780 0 0 {name=M3p l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 750 0 1 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 80 780 0 0 {name=l14 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 120 810 0 1 {name=l15 sig_type=std_logic lab=x2p}
C {lab_pin.sym} 120 780 0 1 {name=l16 sig_type=std_logic lab=vss}
T {M3p: same size; drives dn (non-inverting cell); its drain swings 2.8 to 3.8 V at 3.3 V} 190 750 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 780 0 0 {name=Ri2p w=0.5e-6 l=85e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 750 0 0 {name=l17 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1000 810 0 0 {name=l18 sig_type=std_logic lab=g2p}
T {Ri2p: 0.25 Mohm rhigh (w 0.5 um, 85 um): tau with C_i2 + Cgs about 110 ns (R2)} 1090 750 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1900 780 0 0 {name=Ri3p w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 750 0 0 {name=l19 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 1900 810 0 0 {name=l20 sig_type=std_logic lab=g3p}
T {Ri3p: 0.5 Mohm rhigh (w 0.5 um, 170 um): tau about 80 ns, 56 ns at bcs and 100 C (R2)} 1990 750 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=Ci2p model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 0 {name=l21 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 100 1030 0 0 {name=l22 sig_type=std_logic lab=vss}
T {Ci2p: 0.38 pF cmim (16 um square), about 1.5 Cgs: G2 nearly still, Zs2 about 33 ohm} 190 970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=Ci3p model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l23 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 1000 1030 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Ci3p: 0.1 pF cmim (8.2 um square), about 0.4 Cgs: G3 swings about 0.4 V with the drain} 1090 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1000 0 0 {name=Mbp l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 970 0 1 {name=l25 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1880 1000 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1920 1030 0 1 {name=l27 sig_type=std_logic lab=s}
C {lab_pin.sym} 1920 1000 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Mbp: keep-alive bleed, 20 um (1/10 of M1) at the gate line's common mode: about 0.5 mA at balance} 1990 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1220 0 0 {name=M1n l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1190 0 1 {name=l29 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 80 1220 0 0 {name=l30 sig_type=std_logic lab=gn}
C {lab_pin.sym} 120 1250 0 1 {name=l31 sig_type=std_logic lab=s}
C {lab_pin.sym} 120 1220 0 1 {name=l32 sig_type=std_logic lab=vss}
T {M1n: as M1p} 190 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1220 0 0 {name=M2n l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1190 0 1 {name=l33 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 980 1220 0 0 {name=l34 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 1020 1250 0 1 {name=l35 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1020 1220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {M2n: as M2p} 1090 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1220 0 0 {name=M3n l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1190 0 1 {name=l37 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1880 1220 0 0 {name=l38 sig_type=std_logic lab=g3n}
C {lab_pin.sym} 1920 1250 0 1 {name=l39 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 1920 1220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {M3n: as M3p; drives dp} 1990 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 1440 0 0 {name=Ri2n w=0.5e-6 l=85e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1410 0 0 {name=l41 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 100 1470 0 0 {name=l42 sig_type=std_logic lab=g2n}
T {Ri2n: as Ri2p} 190 1410 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 1440 0 0 {name=Ri3n w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1410 0 0 {name=l43 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 1000 1470 0 0 {name=l44 sig_type=std_logic lab=g3n}
T {Ri3n: as Ri3p} 1090 1410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1440 0 0 {name=Ci2n model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1410 0 0 {name=l45 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 1900 1470 0 0 {name=l46 sig_type=std_logic lab=vss}
T {Ci2n: as Ci2p} 1990 1410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 1660 0 0 {name=Ci3n model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1630 0 0 {name=l47 sig_type=std_logic lab=g3n}
C {lab_pin.sym} 100 1690 0 0 {name=l48 sig_type=std_logic lab=vss}
T {Ci3n: as Ci3p} 190 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1660 0 0 {name=Mbn l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 1 {name=l49 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 980 1660 0 0 {name=l50 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 1690 0 1 {name=l51 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 1660 0 1 {name=l52 sig_type=std_logic lab=vss}
T {Mbn: as Mbp} 1090 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1900 1660 0 0 {name=Rcp w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1630 0 0 {name=l53 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1900 1690 0 0 {name=l54 sig_type=std_logic lab=vcm}
T {Rcp: 0.1 Mohm rhigh from gp to the common-mode node: loads the 100 ohm line by 0.1%} 1990 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 1880 0 0 {name=Rcn w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1850 0 0 {name=l55 sig_type=std_logic lab=gn}
C {lab_pin.sym} 100 1910 0 0 {name=l56 sig_type=std_logic lab=vcm}
T {Rcn: as Rcp} 190 1850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1880 0 0 {name=Ccm model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1850 0 0 {name=l57 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 1910 0 0 {name=l58 sig_type=std_logic lab=vss}
T {Ccm: 0.6 pF cmim holds the bleed gates still (tau 30 ns against 62.5 ps bits)} 1090 1850 0 0 0.25 0.25 {}
