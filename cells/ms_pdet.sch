v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms_pdet: test-pin amplitude detector (design review R1), on vdd12. Both drain lines are sensed at the output end; vpk is the valley of} -600 -1400 0 0 0.3 0.3 {}
T {the two sense nodes plus two source-follower shifts, vbase the same chain with its gate at the sense bias. Reading = K (vpk - vbase),} -600 -1375 0 0 0.3 0.3 {}
T {K negative (vpk lies below vbase): K = -6.0 from the 0.8 Vpp point at tt (benches/pdet_block.sp).} -600 -1350 0 0 0.3 0.3 {}
T {Divider: Cs 11.5 um square cmim (200 fF, bottom plate on the line) into the sense node; shunt: Cp 2.8 um square (12 fF), the bootstrap} -600 -1325 0 0 0.3 0.3 {}
T {divider (21 fF), the follower gate (its hold node is quiet, so it is not bootstrapped: about 35 fF) and wire (5 fF):} -600 -1300 0 0 0.3 0.3 {}
T {k = 0.71 to 0.73 (sim, ff to ss, 1.6 Vpp); the line sees Cs (1 - k) = 55 fF a side, absorbed by its last half section.} -600 -1275 0 0 0.3 0.3 {}
T {Sense bias, changed from the plan: the followers' gates leak 2 to 20 pA (PSP gate current, 10 um2, tt, on and off), and a plain} -600 -1250 0 0 0.3 0.3 {}
T {pseudo-resistor of about 1e11 ohm turns that into volts (sim, .op: the sense node at 0.55 V instead of 0.21 V at tt, 0.73 V at ss 0 C).} -600 -1225 0 0 0.3 0.3 {}
T {So MRP/MRN: one 2 um / 0.5 um pMOS each in weak inversion, gate and well held at the midpoint of sense node and vb by cmim dividers} -600 -1200 0 0 0.3 0.3 {}
T {(CDA = CDB + well, CGW), their DC through Harrison pairs (MH..). Translation-invariant, so the I-V is odd, I = 2 Ix sinh(v / 2 Ut), and} -600 -1175 0 0 0.3 0.3 {}
T {no rectification moves the sense mean. Ix = 26 nA / 200 = 0.13 nA at tt, set by the replica MRG (200 units) and the 6-high sink MS1..MS6.} -600 -1150 0 0 0.3 0.3 {}
T {Small signal Ut / Ix = 200 Mohm; at 1.6 Vpp (0.29 V): I = 0.26 nA sinh(5.6) = 37 nA, 7.8 Mohm: a 14 ns run droops 37n 14n / 275f = 1.9 mV (0.65 %).} -600 -1125 0 0 0.3 0.3 {}
T {Restoring conductance at 0.4 Vpp: Ix / Ut cosh(0.073 / 0.051) = 11 nS (90 Mohm): 2.5 pA of leakage moves the mean 0.2 mV (hand).} -600 -1100 0 0 0.3 0.3 {}
T {Time constant of the mean: 0.6 us at 1.6 Vpp (sim, tt, 6 us from the plain operating point), about 25 us at 0.4 Vpp (hand), longer cold:} -600 -1075 0 0 0.3 0.3 {}
T {the tester waits; benches/pdet_block.sp starts from the settled state (within 1.5 mV of the 6 us run's mean at 1.6 Vpp).} -600 -1050 0 0 0.3 0.3 {}
T {Stage 1: MFP, MFN on h1 (valley), MFR on h1r (replica, gate on vb), 20 um / 0.5 um (10 um2), 3.3 uA bleed: weak inversion, gm/Id 24,} -600 -1025 0 0 0.3 0.3 {}
T {gm 81 uS, gds 0.36 uS, well on source: gain 0.995. Dead zone at 0.4 Vpp: the off follower's gate is 2 k A = 0.146 V higher and carries} -600 -1000 0 0 0.3 0.3 {}
T {e^(-0.146 x 24) = 3 % of the bleed: h1 1.2 mV low (1.6 % of k A, hand); 0.03 % at 0.8 Vpp. h1 ripples 2.8 mV p-p at the crossings (sim).} -600 -975 0 0 0.3 0.3 {}
T {Stage 2: MOP, MOB 200 um / 0.13 um at 393 uA: gm 7.2 mS, gds 0.31 mS, gain 0.95, the same in both paths. Into the 100 pF meter: slew} -600 -950 0 0 0.3 0.3 {}
T {393 uA / 100 pF = 3.9 mV/ns, then tau = 100 pF (1/gm + R_tg) = 100p (140 + 100) = 24 ns: within 1 mV in 66 to 141 ns (pdet_block, ff to ss).} -600 -925 0 0 0.3 0.3 {}
T {Headroom: vbase = vb + Vsg1 + Vsg2 = 0.21 + 0.36 + 0.43 = 1.00 V at tt, so MB2B keeps 0.14 V at 1.14 V (ss, 100 C).} -600 -900 0 0 0.3 0.3 {}
T {Current from vdd12: 2 x 393 + 2 x 3.3 + 21 + 1.2 (vb divider) = 815 uA (hand); pdet_block with ms_omux: 846 uA tt, 801 ss, 907 ff (<= 1 mA).} -600 -875 0 0 0.3 0.3 {}
T {Largest |Vgs|, |Vgd|, |Vds| in ms_pdet: 1.02 V (MB1 at ff, 1.26 V); the sense nodes swing -0.09 to 0.51 V at 1.6 Vpp (sim).} -600 -850 0 0 0.3 0.3 {}
T {Junction areas: the kit's defaults (as, ad, ps, pd from ng). Wire loads: cparasitic estimates on the sense nodes (5 fF),} -600 -825 0 0 0.3 0.3 {}
T {the bootstrapped wells (3 fF, nwell and wire) and the hold nodes (10 fF).} -600 -800 0 0 0.3 0.3 {}
T {Weak (first cut): slow_cold (ss, 0 C, 1.14 V) is not met: vbase = vb + Vsg1 + Vsg2 = 1.106 V leaves MB2B 34 mV (triode, 173 uA), and the} -600 -775 0 0 0.3 0.3 {}
T {Harrison pairs (1e12 ohm and more when cold) let sub-pA leakage pull gp and wp off (the .op needs a transient start). 2 um / 0.13 um pairs} -600 -750 0 0 0.3 0.3 {}
T {hold gp within 10 mV of g0 there (tried, not taken: their capacitance pulls the bootstrap ratio to 0.48 and needs the dividers retrimmed).} -600 -725 0 0 0.3 0.3 {}
C {iopin.sym} -600 -660 0 0 {name=p1 lab=dp}
C {iopin.sym} -600 -630 0 0 {name=p2 lab=dn}
C {iopin.sym} -600 -600 0 0 {name=p3 lab=vpk}
C {iopin.sym} -600 -570 0 0 {name=p4 lab=vbase}
C {iopin.sym} -600 -540 0 0 {name=p5 lab=vbn}
C {iopin.sym} -600 -510 0 0 {name=p6 lab=vdd12}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -340 0 0 {name=MN0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -370 0 1 {name=l1 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 -340 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -310 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -340 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MN0: copy of the bias block's 2 um / 1 um diode at vbn: 20 uA (21 uA at tt, Vds 0.73 V)} 190 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -340 0 0 {name=MP0 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l5 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 -340 0 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 -310 0 1 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 -340 0 1 {name=l8 sig_type=std_logic lab=vdd12}
T {MP0: vdd12 mirror diode, 4 fingers of 4 um / 0.5 um, 20 uA} 1090 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -340 0 0 {name=MB2P l=0.5u w=320u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -370 0 1 {name=l9 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 -340 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1920 -310 0 1 {name=l11 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1920 -340 0 1 {name=l12 sig_type=std_logic lab=vdd12}
T {MB2P: vpk bleed, 80 of MP0's fingers: 400 uA (393 at tt);} 1990 -370 0 0 0.25 0.25 {}
T {L 0.5 um so that 0.14 V of Vsd is enough} 1990 -348 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MB2B l=0.5u w=320u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 1 {name=l13 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 80 -120 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 120 -90 0 1 {name=l15 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 120 -120 0 1 {name=l16 sig_type=std_logic lab=vdd12}
T {MB2B: vbase bleed, identical to MB2P} 190 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=MB1 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l17 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 -120 0 0 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 -90 0 1 {name=l19 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1020 -120 0 1 {name=l20 sig_type=std_logic lab=vdd12}
T {MB1: stage-1 bleed, 2.4 um / 0.5 um = 0.15 of MP0:} 1090 -150 0 0 0.25 0.25 {}
T {3.3 uA keeps MFP and MFN in weak inversion (dead zone)} 1090 -128 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -120 0 0 {name=MB1R l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -150 0 1 {name=l21 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 -120 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1920 -90 0 1 {name=l23 sig_type=std_logic lab=h1r}
C {lab_pin.sym} 1920 -120 0 1 {name=l24 sig_type=std_logic lab=vdd12}
T {MB1R: replica's stage-1 bleed, identical to MB1} 1990 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=RVT w=0.5e-6 l=277e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l25 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 100 130 0 0 {name=l26 sig_type=std_logic lab=vb}
T {RVT: rhigh 0.5 um x 277 um, about 0.83 Mohm} 190 70 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 100 0 0 {name=RVB w=0.5e-6 l=61e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l27 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1000 130 0 0 {name=l28 sig_type=std_logic lab=vss}
T {RVB: rhigh 0.5 um x 61 um, 0.18 Mohm: vb = 0.177 vdd12 (0.21 V),} 1090 70 0 0 0.25 0.25 {}
T {ratiometric, which keeps the output headroom at 1.14 V; 1.2 uA} 1090 92 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 100 0 0 {name=CVB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l29 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1900 130 0 0 {name=l30 sig_type=std_logic lab=vss}
T {CVB: 0.6 pF on vb: the bias elements' signal currents return here} 1990 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MRG l=0.5u w=400u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l31 sig_type=std_logic lab=vb}
C {lab_pin.sym} 80 320 0 0 {name=l32 sig_type=std_logic lab=g0}
C {lab_pin.sym} 120 350 0 1 {name=l33 sig_type=std_logic lab=g0}
C {lab_pin.sym} 120 320 0 1 {name=l34 sig_type=std_logic lab=vb}
T {MRG: replica of the bias element, 200 fingers of 2 um / 0.5 um,} 190 290 0 0 0.25 0.25 {}
T {source and well on vb: g0 = vb - Vsg(26 nA / 200)} 190 312 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l35 sig_type=std_logic lab=g0}
C {lab_pin.sym} 980 320 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 350 0 1 {name=l37 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1020 320 0 1 {name=l38 sig_type=std_logic lab=vss}
T {MS1..MS6: 0.15 um / 10 um x 6 in series at vbn: 26 nA at tt} 1090 290 0 0 0.25 0.25 {}
T {(1/800 of the diode by W/L; 14 to 38 nA over the corners)} 1090 312 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 320 0 0 {name=MS2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 290 0 1 {name=l39 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1880 320 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1920 350 0 1 {name=l41 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1920 320 0 1 {name=l42 sig_type=std_logic lab=vss}
T {MS2: sink stack, see MS1} 1990 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MS3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l43 sig_type=std_logic lab=s2}
C {lab_pin.sym} 80 540 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 570 0 1 {name=l45 sig_type=std_logic lab=s3}
C {lab_pin.sym} 120 540 0 1 {name=l46 sig_type=std_logic lab=vss}
T {MS3: sink stack, see MS1} 190 510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 540 0 0 {name=MS4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 510 0 1 {name=l47 sig_type=std_logic lab=s3}
C {lab_pin.sym} 980 540 0 0 {name=l48 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 570 0 1 {name=l49 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1020 540 0 1 {name=l50 sig_type=std_logic lab=vss}
T {MS4: sink stack, see MS1} 1090 510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 540 0 0 {name=MS5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 510 0 1 {name=l51 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1880 540 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1920 570 0 1 {name=l53 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1920 540 0 1 {name=l54 sig_type=std_logic lab=vss}
T {MS5: sink stack, see MS1} 1990 510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 760 0 0 {name=MS6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l55 sig_type=std_logic lab=s5}
C {lab_pin.sym} 80 760 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 790 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 760 0 1 {name=l58 sig_type=std_logic lab=vss}
T {MS6: sink stack, see MS1} 190 730 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 760 0 0 {name=CG0 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 730 0 0 {name=l59 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1000 790 0 0 {name=l60 sig_type=std_logic lab=vss}
T {CG0: 150 fF on g0} 1090 730 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 760 0 0 {name=CSP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 730 0 0 {name=l61 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1900 790 0 0 {name=l62 sig_type=std_logic lab=dp}
T {CSP: series sense cap, 11.5 um square, 200 fF; top plate on sp,} 1990 730 0 0 0.25 0.25 {}
T {bottom plate (and its substrate parasitic) on the line} 1990 752 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 980 0 0 {name=CPP model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 950 0 0 {name=l63 sig_type=std_logic lab=sp}
C {lab_pin.sym} 100 1010 0 0 {name=l64 sig_type=std_logic lab=vss}
T {CPP: shunt cap, 12 fF: k = 0.72 with the rest of the shunt (above)} 190 950 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 980 0 0 {name=WSP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 950 0 0 {name=l65 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1000 1010 0 0 {name=l66 sig_type=std_logic lab=vss}
T {WSP: estimated wire load on sp, 5 fF} 1090 950 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 980 0 0 {name=CSN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 950 0 0 {name=l67 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1900 1010 0 0 {name=l68 sig_type=std_logic lab=dn}
T {CSN: as CSP, for dn} 1990 950 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 1200 0 0 {name=CPN model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1170 0 0 {name=l69 sig_type=std_logic lab=sn}
C {lab_pin.sym} 100 1230 0 0 {name=l70 sig_type=std_logic lab=vss}
T {CPN: as CPP} 190 1170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=WSN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l71 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1000 1230 0 0 {name=l72 sig_type=std_logic lab=vss}
T {WSN: estimated wire load on sn, 5 fF} 1090 1170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1200 0 0 {name=MRP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=l73 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1880 1200 0 0 {name=l74 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1920 1230 0 1 {name=l75 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1920 1200 0 1 {name=l76 sig_type=std_logic lab=wp}
T {MRP: sense bias element, 2 um / 0.5 um in weak inversion, gate gp and} 1990 1170 0 0 0.25 0.25 {}
T {well wp at the sp/vb midpoint: odd I-V, Ix = 0.13 nA at tt} 1990 1192 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 1420 0 0 {name=CDAP model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1390 0 0 {name=l77 sig_type=std_logic lab=wp}
C {lab_pin.sym} 100 1450 0 0 {name=l78 sig_type=std_logic lab=sp}
T {CDAP: 41 fF, sp to wp (bottom plate on sp)} 190 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1420 0 0 {name=CDBP model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1390 0 0 {name=l79 sig_type=std_logic lab=wp}
C {lab_pin.sym} 1000 1450 0 0 {name=l80 sig_type=std_logic lab=vss}
T {CDBP: 38 fF: with WWP equal to CDAP, so wp moves} 1090 1390 0 0 0.25 0.25 {}
T {0.4997 of sp (sim)} 1090 1412 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1420 0 0 {name=CGWP model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1390 0 0 {name=l81 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1900 1450 0 0 {name=l82 sig_type=std_logic lab=wp}
T {CGWP: 41 fF, wp to gp: gp moves 0.4990 of sp (sim)} 1990 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 1640 0 0 {name=WWP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 1610 0 0 {name=l83 sig_type=std_logic lab=wp}
C {lab_pin.sym} 100 1670 0 0 {name=l84 sig_type=std_logic lab=vss}
T {WWP: estimated nwell and wire load on wp, 3 fF} 190 1610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1640 0 0 {name=MHWP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1610 0 1 {name=l85 sig_type=std_logic lab=wp}
C {lab_pin.sym} 980 1640 0 0 {name=l86 sig_type=std_logic lab=hwp}
C {lab_pin.sym} 1020 1670 0 1 {name=l87 sig_type=std_logic lab=hwp}
C {lab_pin.sym} 1020 1640 0 1 {name=l88 sig_type=std_logic lab=hwp}
T {MHWP1, MHWP2: Harrison pair (gates and wells on hwp): odd,} 1090 1610 0 0 0.25 0.25 {}
T {about 1e11 ohm at tt; wp's DC = vb; the node leaks only fA} 1090 1632 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1640 0 0 {name=MHWP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1610 0 1 {name=l89 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1880 1640 0 0 {name=l90 sig_type=std_logic lab=hwp}
C {lab_pin.sym} 1920 1670 0 1 {name=l91 sig_type=std_logic lab=hwp}
C {lab_pin.sym} 1920 1640 0 1 {name=l92 sig_type=std_logic lab=hwp}
T {MHWP2: see MHWP1} 1990 1610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1860 0 0 {name=MHGP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1830 0 1 {name=l93 sig_type=std_logic lab=gp}
C {lab_pin.sym} 80 1860 0 0 {name=l94 sig_type=std_logic lab=hgp}
C {lab_pin.sym} 120 1890 0 1 {name=l95 sig_type=std_logic lab=hgp}
C {lab_pin.sym} 120 1860 0 1 {name=l96 sig_type=std_logic lab=hgp}
T {MHGP1, MHGP2: Harrison pair: gp's DC = g0; MRP's gate} 190 1830 0 0 0.25 0.25 {}
T {(1 um2, weak inversion) leaks fA} 190 1852 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1860 0 0 {name=MHGP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l97 sig_type=std_logic lab=g0}
C {lab_pin.sym} 980 1860 0 0 {name=l98 sig_type=std_logic lab=hgp}
C {lab_pin.sym} 1020 1890 0 1 {name=l99 sig_type=std_logic lab=hgp}
C {lab_pin.sym} 1020 1860 0 1 {name=l100 sig_type=std_logic lab=hgp}
T {MHGP2: see MHGP1} 1090 1830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1860 0 0 {name=MRN l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1830 0 1 {name=l101 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1880 1860 0 0 {name=l102 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1920 1890 0 1 {name=l103 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1920 1860 0 1 {name=l104 sig_type=std_logic lab=wn}
T {MRN: as MRP, for sn} 1990 1830 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 2080 0 0 {name=CDAN model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 2050 0 0 {name=l105 sig_type=std_logic lab=wn}
C {lab_pin.sym} 100 2110 0 0 {name=l106 sig_type=std_logic lab=sn}
T {CDAN: as CDAP} 190 2050 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2080 0 0 {name=CDBN model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2050 0 0 {name=l107 sig_type=std_logic lab=wn}
C {lab_pin.sym} 1000 2110 0 0 {name=l108 sig_type=std_logic lab=vss}
T {CDBN: as CDBP} 1090 2050 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 2080 0 0 {name=CGWN model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 2050 0 0 {name=l109 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1900 2110 0 0 {name=l110 sig_type=std_logic lab=wn}
T {CGWN: as CGWP} 1990 2050 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 2300 0 0 {name=WWN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 2270 0 0 {name=l111 sig_type=std_logic lab=wn}
C {lab_pin.sym} 100 2330 0 0 {name=l112 sig_type=std_logic lab=vss}
T {WWN: estimated nwell and wire load on wn, 3 fF} 190 2270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2300 0 0 {name=MHWN1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 1 {name=l113 sig_type=std_logic lab=wn}
C {lab_pin.sym} 980 2300 0 0 {name=l114 sig_type=std_logic lab=hwn}
C {lab_pin.sym} 1020 2330 0 1 {name=l115 sig_type=std_logic lab=hwn}
C {lab_pin.sym} 1020 2300 0 1 {name=l116 sig_type=std_logic lab=hwn}
T {MHWN1, MHWN2: as MHWP1, MHWP2} 1090 2270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2300 0 0 {name=MHWN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 2270 0 1 {name=l117 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1880 2300 0 0 {name=l118 sig_type=std_logic lab=hwn}
C {lab_pin.sym} 1920 2330 0 1 {name=l119 sig_type=std_logic lab=hwn}
C {lab_pin.sym} 1920 2300 0 1 {name=l120 sig_type=std_logic lab=hwn}
T {MHWN2: see MHWN1} 1990 2270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2520 0 0 {name=MHGN1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2490 0 1 {name=l121 sig_type=std_logic lab=gn}
C {lab_pin.sym} 80 2520 0 0 {name=l122 sig_type=std_logic lab=hgn}
C {lab_pin.sym} 120 2550 0 1 {name=l123 sig_type=std_logic lab=hgn}
C {lab_pin.sym} 120 2520 0 1 {name=l124 sig_type=std_logic lab=hgn}
T {MHGN1, MHGN2: as MHGP1, MHGP2} 190 2490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2520 0 0 {name=MHGN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2490 0 1 {name=l125 sig_type=std_logic lab=g0}
C {lab_pin.sym} 980 2520 0 0 {name=l126 sig_type=std_logic lab=hgn}
C {lab_pin.sym} 1020 2550 0 1 {name=l127 sig_type=std_logic lab=hgn}
C {lab_pin.sym} 1020 2520 0 1 {name=l128 sig_type=std_logic lab=hgn}
T {MHGN2: see MHGN1} 1090 2490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2520 0 0 {name=MFP l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 2490 0 1 {name=l129 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1880 2520 0 0 {name=l130 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1920 2550 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 2520 0 1 {name=l132 sig_type=std_logic lab=h1}
T {MFP: stage-1 follower, 20 um / 0.5 um (10 um2 for matching),} 1990 2490 0 0 0.25 0.25 {}
T {well on source: no body effect, gain 0.995} 1990 2512 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2740 0 0 {name=MFN l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2710 0 1 {name=l133 sig_type=std_logic lab=h1}
C {lab_pin.sym} 80 2740 0 0 {name=l134 sig_type=std_logic lab=sn}
C {lab_pin.sym} 120 2770 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2740 0 1 {name=l136 sig_type=std_logic lab=h1}
T {MFN: as MFP, on the same hold node: the lower sense node} 190 2710 0 0 0.25 0.25 {}
T {takes the whole bleed (valley of the differential signal)} 190 2732 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2740 0 0 {name=MFR l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2710 0 1 {name=l137 sig_type=std_logic lab=h1r}
C {lab_pin.sym} 980 2740 0 0 {name=l138 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1020 2770 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2740 0 1 {name=l140 sig_type=std_logic lab=h1r}
T {MFR: replica follower, identical, gate on the sense bias vb,} 1090 2710 0 0 0.25 0.25 {}
T {alone on its bleed: the detector's state with signal (R1)} 1090 2732 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 2740 0 0 {name=WH1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 2710 0 0 {name=l141 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1900 2770 0 0 {name=l142 sig_type=std_logic lab=vss}
T {WH1: estimated wire load on the hold node h1, 10 fF} 1990 2710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 2960 0 0 {name=WH1R model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 2930 0 0 {name=l143 sig_type=std_logic lab=h1r}
C {lab_pin.sym} 100 2990 0 0 {name=l144 sig_type=std_logic lab=vss}
T {WH1R: estimated wire load on h1r, 10 fF} 190 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2960 0 0 {name=MOP l=0.13u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2930 0 1 {name=l145 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 980 2960 0 0 {name=l146 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1020 2990 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2960 0 1 {name=l148 sig_type=std_logic lab=vpk}
T {MOP: output follower, 40 fingers of 5 um / 0.13 um, well on source:} 1090 2930 0 0 0.25 0.25 {}
T {7.2 mS at 393 uA (gm/Id 18), drives the 100 pF meter} 1090 2952 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2960 0 0 {name=MOB l=0.13u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 2930 0 1 {name=l149 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1880 2960 0 0 {name=l150 sig_type=std_logic lab=h1r}
C {lab_pin.sym} 1920 2990 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 2960 0 1 {name=l152 sig_type=std_logic lab=vbase}
T {MOB: identical output follower for the replica} 1990 2930 0 0 0.25 0.25 {}
