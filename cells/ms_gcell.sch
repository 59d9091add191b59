v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms_gcell: stacked-FET gain cell, four per driver} -600 -560 0 0 0.3 0.3 {}
T {dp is the drain of the stack driven by gn, so the cell is non-inverting.} -600 -535 0 0 0.3 0.3 {}
T {Every MOS is written as m single 5 um fingers, as the extraction simulates it, because the multi-finger form divides} -600 -510 0 0 0.3 0.3 {}
T {the kit's fringe term (cfrw) by ng: 36 fingers read 224 fF of Cgg against 294 fF (ac at 5 GHz, tt).} -600 -485 0 0 0.3 0.3 {}
T {Junction areas are the kit's single-finger defaults. No wire loads, because the drawn cell is extracted.} -600 -460 0 0 0.3 0.3 {}
C {iopin.sym} -600 240 0 0 {name=p1 lab=gp}
C {iopin.sym} -600 270 0 0 {name=p2 lab=gn}
C {iopin.sym} -600 300 0 0 {name=p3 lab=dp}
C {iopin.sym} -600 330 0 0 {name=p4 lab=dn}
C {iopin.sym} -600 360 0 0 {name=p5 lab=vg2}
C {iopin.sym} -600 390 0 0 {name=p6 lab=vg3}
C {iopin.sym} -600 420 0 0 {name=p7 lab=vt}
C {iopin.sym} -600 450 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=Mt l=0.2u w=5u ng=1 m=42 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 530 0 1 {name=l1 sig_type=std_logic lab=st}
C {lab_pin.sym} 80 560 0 0 {name=l2 sig_type=std_logic lab=vt}
C {lab_pin.sym} 120 590 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 560 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Mt: tail, 42 fingers of 5 um / 0.2 um, 1:92 of the bias diode (ac bench: 12.9 mA at tt, 15.0 mA at fast_hot with Rk);} 190 530 0 0 0.25 0.25 {}
T {L 0.2 um for output resistance at Vds 0.9 V. 44 fingers bought 0.25 dB and cost 24 mV of static edge at slow_cold} 190 552 0 0 0.25 0.25 {}
T {(ac and static, schematic)} 190 574 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 560 0 0 {name=M1p l=0.13u w=5u ng=1 m=22 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l5 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 980 560 0 0 {name=l6 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 590 0 1 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 560 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M1p: input, 22 fingers of 5 um at about 6 mA: gm 36 mS at slow. Kept light for a high fc, because Q = 10} 1090 530 0 0 0.25 0.25 {}
T {inductors lose (f / fc) / Q nepers a section. Each 10 um more cost 0.55 GHz at slow and bought 0.3 dB} 1090 552 0 0 0.25 0.25 {}
T {at fast_hot (ac, schematic), so the bandwidth that the follower mux returned at slow buys 10 um} 1090 574 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 560 0 0 {name=M2p l=0.13u w=5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 530 0 1 {name=l9 sig_type=std_logic lab=x2p}
C {lab_pin.sym} 1880 560 0 0 {name=l10 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 1920 590 0 1 {name=l11 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1920 560 0 1 {name=l12 sig_type=std_logic lab=vss}
T {M2p: 20 fingers of 5 um: less capacitance on x1 and x2, still saturated at 0.45 V on at slow.} 1990 530 0 0 0.25 0.25 {}
T {G2 is held by the ladder, so M1 takes its share of the off-side excursion from the ladder's spacing} 1990 552 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 780 0 0 {name=M3p l=0.13u w=5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 750 0 1 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 80 780 0 0 {name=l14 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 120 810 0 1 {name=l15 sig_type=std_logic lab=x2p}
C {lab_pin.sym} 120 780 0 1 {name=l16 sig_type=std_logic lab=vss}
T {M3p: 20 fingers of 5 um, drives dn: its drain capacitance and Cf3 set the drain tap (no padding needed)} 190 750 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 780 0 0 {name=Ri2p w=0.5e-6 l=85e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 750 0 0 {name=l17 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1000 810 0 0 {name=l18 sig_type=std_logic lab=g2p}
T {Ri2p: 0.25 Mohm rhigh (w 0.5 um, 85 um) from the ladder: tau 0.21 us with C_i2, against a 4 ns 64-bit run} 1090 750 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1900 780 0 0 {name=Ri3p w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 750 0 0 {name=l19 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 1900 810 0 0 {name=l20 sig_type=std_logic lab=g3p}
T {Ri3p: Rb3, 0.5 Mohm rhigh (170 um) from the vg3 reference (0.968 vdd): with Ra3, G3 = 0.4 vg3 + 0.6 vd in dc} 1990 750 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=Ci2p model=cap_cmim w=22.6e-6 l=22.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 0 {name=l21 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 100 1030 0 0 {name=l22 sig_type=std_logic lab=vss}
T {Ci2p: 0.77 pF cmim (22.6 um square), about 4 Cgs: G2 nearly still, little Miller charge on M1} 190 970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=Ci3p model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l23 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 1000 1030 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Ci3p: 47 fF cmim (5.5 um square): with Cf3 and the drawn G3 wiring the ac share of G3 is about 0.75 of the} 1090 970 0 0 0.25 0.25 {}
T {drain, so M3 rides the first edge (extracted static edge at slow_cold on the ladder of design notes item 43: 1.304 V at 6.5 um, 1.279 V at 5.5 um, 1.296 V at 5 um)} 1090 992 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1000 0 0 {name=Mbp l=0.13u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 970 0 1 {name=l25 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1880 1000 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1920 1030 0 1 {name=l27 sig_type=std_logic lab=s}
C {lab_pin.sym} 1920 1000 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Mbp: keep-alive bleed, M1's drain to the tail node, 2 fingers of 5 um at the gate line's common mode:} 1990 970 0 0 0.25 0.25 {}
T {about 0.5 mA at balance keeps M2 and M3 of the off stack conducting, so the stack keeps its division} 1990 992 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1220 0 0 {name=M1n l=0.13u w=5u ng=1 m=22 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1190 0 1 {name=l29 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 80 1220 0 0 {name=l30 sig_type=std_logic lab=gn}
C {lab_pin.sym} 120 1250 0 1 {name=l31 sig_type=std_logic lab=s}
C {lab_pin.sym} 120 1220 0 1 {name=l32 sig_type=std_logic lab=vss}
T {M1n: as M1p} 190 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1220 0 0 {name=M2n l=0.13u w=5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1190 0 1 {name=l33 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 980 1220 0 0 {name=l34 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 1020 1250 0 1 {name=l35 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1020 1220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {M2n: as M2p} 1090 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1220 0 0 {name=M3n l=0.13u w=5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 1900 1440 0 0 {name=Ci2n model=cap_cmim w=22.6e-6 l=22.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1410 0 0 {name=l45 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 1900 1470 0 0 {name=l46 sig_type=std_logic lab=vss}
T {Ci2n: as Ci2p} 1990 1410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 1660 0 0 {name=Ci3n model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1630 0 0 {name=l47 sig_type=std_logic lab=g3n}
C {lab_pin.sym} 100 1690 0 0 {name=l48 sig_type=std_logic lab=vss}
T {Ci3n: as Ci3p} 190 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1660 0 0 {name=Mbn l=0.13u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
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
C {lab_pin.sym} 1000 1910 0 0 {name=l58 sig_type=std_logic lab=s}
T {Ccm: 0.6 pF cmim from the bleed gates to the tail node s, with Rc setting their dc at the line's common mode (tau 30 ns).} 1090 1850 0 0 0.25 0.25 {}
T {The gates ride s, so a bleed keeps its Vgs when a charged input block doubles the excursion and s rises} 1090 1872 0 0 0.25 0.25 {}
T {(charged_return at fast_hot, extracted, 1.285 V with Rt, and 1.310 V with Ccm to vss before Rt)} 1090 1894 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 2760 0 0 {name=Ra3p w=0.5e-6 l=113e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2730 0 0 {name=lx1 sig_type=std_logic lab=dn}
C {lab_pin.sym} 100 2790 0 0 {name=lx2 sig_type=std_logic lab=g3p}
T {Ra3p: 0.33 Mohm rhigh (113 um) from the drain: G3 tracks 0.6 of the drain in dc, R_th 0.2 Mohm,} 190 2730 0 0 0.25 0.25 {}
T {so M3 keeps its share while the off drain (up to vdd + 0.95 V) decays over L / 25 ohm = 0.8 us.} 190 2752 0 0 0.25 0.25 {}
T {A ladder tap alone let G3 relax in 80 ns and left M3 at 1.43 V (fast).} 190 2774 0 0 0.25 0.25 {}
T {Tau about 57 ns with C_i3, Cf3 and Cgs3 (40 ns at rhigh bcs and 100 C), against a 4 ns 64-bit run} 190 2796 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2760 0 0 {name=Cf3p model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2730 0 0 {name=lx5 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 1000 2790 0 0 {name=lx6 sig_type=std_logic lab=dn}
T {Cf3p: 0.18 pF cmim (11 um square), drain to G3, bottom plate on the drain line: sets the ac share} 1090 2730 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1900 2760 0 0 {name=Ra3n w=0.5e-6 l=113e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 2730 0 0 {name=lx9 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1900 2790 0 0 {name=lx10 sig_type=std_logic lab=g3n}
T {Ra3n: as Ra3p} 1990 2730 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 2980 0 0 {name=Cf3n model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 2950 0 0 {name=lx13 sig_type=std_logic lab=g3n}
C {lab_pin.sym} 100 3010 0 0 {name=lx14 sig_type=std_logic lab=dp}
T {Cf3n: as Cf3p} 190 2950 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1000 2980 0 0 {name=Rt w=3e-6 l=9e-6 model=rsil body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1000 2950 0 0 {name=lx17 sig_type=std_logic lab=s}
C {lab_pin.sym} 1000 3010 0 0 {name=lx18 sig_type=std_logic lab=st}
T {Rt: tail resistor, 4 rsil bars of 3 um x 9 um in parallel, 6.0 ohm at 27 C (7 ohm/sq, +3100 ppm/K), from the tail node s to Mt's drain st.} 1090 2950 0 0 0.25 0.25 {}
T {Mt's Vds is s less the tail current times Rt. At code 0 a charged input block lifts one gate 0.36 V over vg1, and s follows it less} 1090 2972 0 0 0.25 0.25 {}
T {code 0's smaller Vgs. Rt takes 57 mV off Mt there (charged_return at code 0, fast_hot, extracted, Mt 1.277 V where s reaches 1.335 V).} 1090 2994 0 0 0.25 0.25 {}
T {s, and so M1 to M3, are unchanged. At code 3 Mt keeps 0.87 V at slow and 3.465 V (Vgs 0.70 V) and gives up 2.4% of its current to its} 1090 3016 0 0 0.25 0.25 {}
T {output conductance (ac at slow, 11.79 against 12.08 mA, 0.12 dB of gain). One bar sits at each of the tail row's four straps and} 1090 3038 0 0 0.25 0.25 {}
T {carries 3.8 mA at fast_hot, 1.3 mA/um against rsil's 2 mA/um.} 1090 3060 0 0 0.25 0.25 {}
