v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms_pdet: test-pin amplitude detector on vdd12} -600 -1400 0 0 0.3 0.3 {}
T {Reading = K (vpk - vbase), K = -4 / (k g1 g2 (1 - e)) = -4 / (0.76 x 1.00 x 0.95 x 0.994) = -5.6 at every corner} -600 -1375 0 0 0.3 0.3 {}
T {(meas/testpin_k.txt). e = 0.006 is the valley's time average below its bit-centre level (testpin at tt, 0.37 and 1.45 Vpp).} -600 -1350 0 0 0.3 0.3 {}
T {Current from vdd12: 80 + 2 x 400 + 2 x 3 + 2 (vb) = 890 uA (hand)} -600 -1325 0 0 0.3 0.3 {}
C {iopin.sym} -600 -685 0 0 {name=p1 lab=dp}
C {iopin.sym} -600 -655 0 0 {name=p2 lab=dn}
C {iopin.sym} -600 -625 0 0 {name=p3 lab=vpk}
C {iopin.sym} -600 -595 0 0 {name=p4 lab=vbase}
C {iopin.sym} -600 -565 0 0 {name=p5 lab=vbn}
C {iopin.sym} -600 -535 0 0 {name=p6 lab=vdd12}
C {iopin.sym} -600 -505 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -355 0 0 {name=MN0 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -385 0 1 {name=l1 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 -355 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -325 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -355 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MN0: four copies of the bias block's 2 um / 1 um diode at vbn:} 190 -385 0 0 0.25 0.25 {}
T {80 uA, so that pb recovers in about 10 ns from the kick} 190 -363 0 0 0.25 0.25 {}
T {that a vpk or vbase step gives it through the bleeds' Cgd} 190 -341 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -355 0 0 {name=MP0 l=0.5u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -385 0 1 {name=l5 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 -355 0 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 -325 0 1 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 -355 0 1 {name=l8 sig_type=std_logic lab=vdd12}
T {MP0: vdd12 mirror diode, 48 fingers of 4 um / 0.5 um, 80 uA} 1090 -385 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -355 0 0 {name=MB2P l=0.5u w=960u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -385 0 1 {name=l9 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 -355 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1920 -325 0 1 {name=l11 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1920 -355 0 1 {name=l12 sig_type=std_logic lab=vdd12}
T {MB2P: vpk bleed, 240 fingers (5 x MP0): 400 uA;} 1990 -385 0 0 0.25 0.25 {}
T {Vsd(sat) about 0.08 V, for slow_cold (see MVA)} 1990 -363 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -135 0 0 {name=MB2B l=0.5u w=960u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -165 0 1 {name=l13 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 80 -135 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 120 -105 0 1 {name=l15 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 120 -135 0 1 {name=l16 sig_type=std_logic lab=vdd12}
T {MB2B: vbase bleed, identical to MB2P} 190 -165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -135 0 0 {name=MB1 l=2u w=28.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -165 0 1 {name=l17 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 -135 0 0 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 -105 0 1 {name=l19 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1020 -135 0 1 {name=l20 sig_type=std_logic lab=vdd12}
T {MB1: stage-1 bleed, 28.8 um / 2 um: 3 uA keeps MFP and MFN in} 1090 -165 0 0 0.25 0.25 {}
T {weak inversion (sharp valley); long, so that MB1 and MB1R} 1090 -143 0 0 0.25 0.25 {}
T {match (1 % of current is 0.4 mV of Vsg1)} 1090 -121 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -135 0 0 {name=MB1R l=2u w=28.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -165 0 1 {name=l21 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 -135 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1920 -105 0 1 {name=l23 sig_type=std_logic lab=h1r}
C {lab_pin.sym} 1920 -135 0 1 {name=l24 sig_type=std_logic lab=vdd12}
T {MB1R: replica's stage-1 bleed, identical to MB1} 1990 -165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 85 0 0 {name=MVA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 55 0 1 {name=l25 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 80 85 0 0 {name=l26 sig_type=std_logic lab=m1}
C {lab_pin.sym} 120 115 0 1 {name=l27 sig_type=std_logic lab=m1}
C {lab_pin.sym} 120 85 0 1 {name=l28 sig_type=std_logic lab=vdd12}
T {MVA, MVB: two pMOS diodes, so vb = (vdd12 - 2 Vsg) / 2 falls as Vsg rises: vbase = vb + Vsg1 + Vsg2} 190 55 0 0 0.25 0.25 {}
T {leaves MB2B about 0.1 V at 1.14 V and slow_cold (vb 0.11 V), and the followers' low Vsg at fast_hot} 190 77 0 0 0.25 0.25 {}
T {gets the higher vb (0.23 V; 0.17 V at tt) to stay saturated at the bottom of a 2 Vpp swing} 190 99 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 85 0 0 {name=MVB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 55 0 1 {name=l29 sig_type=std_logic lab=m1}
C {lab_pin.sym} 980 85 0 0 {name=l30 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1020 115 0 1 {name=l31 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1020 85 0 1 {name=l32 sig_type=std_logic lab=m1}
T {MVB: see MVA; well on its source, as the followers} 1090 55 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1900 85 0 0 {name=RV1 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 55 0 0 {name=l33 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1900 115 0 0 {name=l34 sig_type=std_logic lab=vb}
T {RV1: rhigh 0.5 um x 34 um, 0.1 Mohm: with RV2,} 1990 55 0 0 0.25 0.25 {}
T {vb = (vdd12 - 2 Vsg) / 2, 1.7 uA at tt} 1990 77 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 305 0 0 {name=RV2 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 275 0 0 {name=l35 sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 335 0 0 {name=l36 sig_type=std_logic lab=vss}
T {RV2: as RV1} 190 275 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 305 0 0 {name=CVB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 275 0 0 {name=l37 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1000 335 0 0 {name=l38 sig_type=std_logic lab=vss}
T {CVB: 0.6 pF: the sense nodes' signal currents} 1090 275 0 0 0.25 0.25 {}
T {and the replica's gate return here} 1090 297 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 305 0 0 {name=CSP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 275 0 0 {name=l39 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1900 335 0 0 {name=l40 sig_type=std_logic lab=dp}
T {CSP: series sense cap on dp at the output end, 11.5 um square, 200 fF; bottom plate (and its} 1990 275 0 0 0.25 0.25 {}
T {parasitic) on the line, which sees Cs (1 - k) = 48 fF a side} 1990 297 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 525 0 0 {name=CPP model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 495 0 0 {name=l41 sig_type=std_logic lab=sp}
C {lab_pin.sym} 100 555 0 0 {name=l42 sig_type=std_logic lab=vss}
T {CPP: shunt cap, 12 fF: sets k = 0.76 with the follower gate, the wire and the bias resistor's head} 190 495 0 0 0.25 0.25 {}
T {(testpin at tt). A third of the shunt does not follow cap_cmim's +/-10 %, so k moves 2 % between cap corners} 190 517 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 525 0 0 {name=WSP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 495 0 0 {name=l43 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1000 555 0 0 {name=l44 sig_type=std_logic lab=vss}
T {WSP: estimated wire load on sp, 5 fF} 1090 495 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 525 0 0 {name=CSN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 495 0 0 {name=l45 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1900 555 0 0 {name=l46 sig_type=std_logic lab=dn}
T {CSN: as CSP, for dn} 1990 495 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 745 0 0 {name=CPN model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 715 0 0 {name=l47 sig_type=std_logic lab=sn}
C {lab_pin.sym} 100 775 0 0 {name=l48 sig_type=std_logic lab=vss}
T {CPN: as CPP} 190 715 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 745 0 0 {name=WSN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 715 0 0 {name=l49 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1000 775 0 0 {name=l50 sig_type=std_logic lab=vss}
T {WSN: estimated wire load on sn, 5 fF} 1090 715 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1900 745 0 0 {name=RSP1 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 715 0 0 {name=l51 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1900 775 0 0 {name=l52 sig_type=std_logic lab=rp1}
T {RSP1..RSP6: sense bias, rhigh 0.5 um wide, 1840 um in six pieces (40 to 640 um), 5.4 Mohm at tt, a DC} 1990 715 0 0 0.25 0.25 {}
T {path at every corner (R12). Tau 5.4 Mohm x 0.26 pF = 1.4 us (0.9 to 1.9 us): a 14 ns PRBS7 run droops 1 %.} 1990 737 0 0 0.25 0.25 {}
T {The followers' gate charge steps the sense mean by 5 to 34 mV when a signal starts, and it settles with tau,} 1990 759 0 0 0.25 0.25 {}
T {so the tester waits 10 us. Gate leakage (2 to 20 pA) moves the mean by 0.1 mV at most, and PRBS7} 1990 781 0 0 0.25 0.25 {}
T {reads T / (2 tau) = 0.07 % below a square wave. The short head keeps the meander's capacitance off sp} 1990 803 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 965 0 0 {name=RSP2 w=0.5e-6 l=80e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 935 0 0 {name=l53 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 100 995 0 0 {name=l54 sig_type=std_logic lab=rp2}
T {RSP2: sense bias piece, 80 um} 190 935 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 965 0 0 {name=RSP3 w=0.5e-6 l=160e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 935 0 0 {name=l55 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1000 995 0 0 {name=l56 sig_type=std_logic lab=rp3}
T {RSP3: sense bias piece, 160 um} 1090 935 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1900 965 0 0 {name=RSP4 w=0.5e-6 l=320e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 935 0 0 {name=l57 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1900 995 0 0 {name=l58 sig_type=std_logic lab=rp4}
T {RSP4: sense bias piece, 320 um} 1990 935 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 1185 0 0 {name=RSP5 w=0.5e-6 l=640e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1155 0 0 {name=l59 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 100 1215 0 0 {name=l60 sig_type=std_logic lab=rp5}
T {RSP5: sense bias piece, 640 um} 190 1155 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 1185 0 0 {name=RSP6 w=0.5e-6 l=600e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1155 0 0 {name=l61 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 1000 1215 0 0 {name=l62 sig_type=std_logic lab=vb}
T {RSP6: sense bias piece, 600 um} 1090 1155 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1900 1185 0 0 {name=RSN1 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1155 0 0 {name=l63 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1900 1215 0 0 {name=l64 sig_type=std_logic lab=rn1}
T {RSN1..RSN6: as RSP1..RSP6, for sn} 1990 1155 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 1405 0 0 {name=RSN2 w=0.5e-6 l=80e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1375 0 0 {name=l65 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 100 1435 0 0 {name=l66 sig_type=std_logic lab=rn2}
T {RSN2: sense bias piece, 80 um} 190 1375 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 1405 0 0 {name=RSN3 w=0.5e-6 l=160e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1375 0 0 {name=l67 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 1000 1435 0 0 {name=l68 sig_type=std_logic lab=rn3}
T {RSN3: sense bias piece, 160 um} 1090 1375 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1900 1405 0 0 {name=RSN4 w=0.5e-6 l=320e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1375 0 0 {name=l69 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1900 1435 0 0 {name=l70 sig_type=std_logic lab=rn4}
T {RSN4: sense bias piece, 320 um} 1990 1375 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 1625 0 0 {name=RSN5 w=0.5e-6 l=640e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1595 0 0 {name=l71 sig_type=std_logic lab=rn4}
C {lab_pin.sym} 100 1655 0 0 {name=l72 sig_type=std_logic lab=rn5}
T {RSN5: sense bias piece, 640 um} 190 1595 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 1625 0 0 {name=RSN6 w=0.5e-6 l=600e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1595 0 0 {name=l73 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 1000 1655 0 0 {name=l74 sig_type=std_logic lab=vb}
T {RSN6: sense bias piece, 600 um} 1090 1595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1625 0 0 {name=MFP l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1595 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1625 0 0 {name=l76 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1920 1655 0 1 {name=l77 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1920 1625 0 1 {name=l78 sig_type=std_logic lab=h1}
T {MFP: stage-1 follower, 20 um / 0.5 um (10 um2 for matching), well on source: no body effect.} 1990 1595 0 0 0.25 0.25 {}
T {At 3 uA in weak inversion, gain 0.99 (g1 = 1.00 with the dead zone)} 1990 1617 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1845 0 0 {name=MFN l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1815 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1845 0 0 {name=l80 sig_type=std_logic lab=sn}
C {lab_pin.sym} 120 1875 0 1 {name=l81 sig_type=std_logic lab=h1}
C {lab_pin.sym} 120 1845 0 1 {name=l82 sig_type=std_logic lab=h1}
T {MFN: as MFP, on the same hold node: the lower sense node takes the whole bleed (valley).} 190 1815 0 0 0.25 0.25 {}
T {Dead zone: the off gate, 2 k a higher (a = Vpp / 4), carries exp(-2 k a / n Ut) of the bleed and lowers} 190 1837 0 0 0.25 0.25 {}
T {h1 by 0.7 mV (1 %) at 0.4 Vpp and 27 C, 1.8 mV (2.6 %) at 100 C, so readings rise at the low end when hot} 190 1859 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1845 0 0 {name=MFR l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1815 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1845 0 0 {name=l84 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1020 1875 0 1 {name=l85 sig_type=std_logic lab=h1r}
C {lab_pin.sym} 1020 1845 0 1 {name=l86 sig_type=std_logic lab=h1r}
T {MFR: replica follower, identical, gate on vb, alone} 1090 1815 0 0 0.25 0.25 {}
T {on its bleed: the detector's state with signal (R1)} 1090 1837 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1845 0 0 {name=WH1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 1815 0 0 {name=l87 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1900 1875 0 0 {name=l88 sig_type=std_logic lab=vss}
T {WH1: estimated wire load on h1, 10 fF; h1 slews up at 3 uA into MOP's Cgd (about 15 mV/ns),} 1990 1815 0 0 0.25 0.25 {}
T {so it holds the valley through the crossings} 1990 1837 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 2065 0 0 {name=WH1R model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 2035 0 0 {name=l89 sig_type=std_logic lab=h1r}
C {lab_pin.sym} 100 2095 0 0 {name=l90 sig_type=std_logic lab=vss}
T {WH1R: estimated wire load on h1r, 10 fF} 190 2035 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2065 0 0 {name=MOP l=0.13u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2035 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2065 0 0 {name=l92 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1020 2095 0 1 {name=l93 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1020 2065 0 1 {name=l94 sig_type=std_logic lab=vpk}
T {MOP: output follower, 80 fingers of 5 um / 0.13 um at 400 uA, well on source: gain 0.95 (g2);} 1090 2035 0 0 0.25 0.25 {}
T {drives the 100 pF meter through ms_omux} 1090 2057 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2065 0 0 {name=MOB l=0.13u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 2035 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 2065 0 0 {name=l96 sig_type=std_logic lab=h1r}
C {lab_pin.sym} 1920 2095 0 1 {name=l97 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1920 2065 0 1 {name=l98 sig_type=std_logic lab=vbase}
T {MOB: identical output follower for the replica} 1990 2035 0 0 0.25 0.25 {}
