v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms_imux: input mux. Mission (te = 0): the bench pair through lv transmission gates. Test (te = 1): the} -600 -200 0 0 0.3 0.3 {}
T {on-chip PRBS7, turned by an rppd divider into 300 mVpp a side at the line with a mean of vg1.} -600 -175 0 0 0.3 0.3 {}
T {The line sits at vg1 (about 1.06 V), so no gate of an lv switch is driven from the 1.2 V rail (R5):} -600 -150 0 0 0.3 0.3 {}
T {the mission gates swing between vlo = 0.045 vdd (0.15 V) and vhi = 0.60 vdd (1.98 V): on, |Vgs| is} -600 -125 0 0 0.3 0.3 {}
T {0.92 V (nMOS) and 0.91 V (pMOS); off, 0.91 and 0.92 V. With the line's +-0.15 V and its ringing (the} -600 -100 0 0 0.3 0.3 {}
T {first cut, with rails at 0 and 0.64 vdd, read 1.300 V on the pMOS gate-drain in stress64 at 3.3 V)} -600 -75 0 0 0.3 0.3 {}
T {the whole mux read 1.21 V at most at tt, 3.465 V (stress64, signoff run of 2026-12-20). Their pMOS wells sit} -600 -50 0 0 0.3 0.3 {}
T {on vg1, not on vdd12 (R5, R8). The level shifters and the test gates, which see vdd-level swings,} -600 -25 0 0 0.3 0.3 {}
T {are sg13_hv devices (thick oxide, rated 3.3 V); the test gates' off state then needs no care. The} -600 0 0 0 0.3 0.3 {}
T {level shifters are resistor-loaded (te is static), so the cell has no latch and one operating point.} -600 25 0 0 0.3 0.3 {}
T {Mission path: Ron of the lv gate about 9 ohm at 1.06 V |Vgs| (60 um nMOS parallel 100 um pMOS):} -600 50 0 0 0.3 0.3 {}
T {1.09 dB at 1 GHz against the 1.5 dB budget (benches/review.sh r5 at tt: 11.07 dB, shorted 12.16 dB).} -600 75 0 0 0.3 0.3 {}
T {Test divider: R1 139 ohm from the stdcell buffer, R2 611 ohm from vdd: open-circuit mean} -600 100 0 0 0.3 0.3 {}
T {(0.6 x 611 + 3.3 x 139)/750 = 1.10 V, swing 1.2 x 611/750 = 0.98 Vpp, Thevenin 113 ohm into the} -600 125 0 0 0.3 0.3 {}
T {line's 50 ohm (far-end termination): about 0.3 Vpp a side. 3.6 mA a side from vdd.} -600 150 0 0 0.3 0.3 {}
T {Input pins are held at vg1 through 10 kohm (second review, case 2), so an input cap is charged} -600 175 0 0 0.3 0.3 {}
T {while the mux looks away and returning to mission mode does not pull the line down.} -600 200 0 0 0.3 0.3 {}
C {iopin.sym} -600 265 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 295 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 325 0 0 {name=p3 lab=prbsp}
C {iopin.sym} -600 355 0 0 {name=p4 lab=prbsn}
C {iopin.sym} -600 385 0 0 {name=p5 lab=te}
C {iopin.sym} -600 415 0 0 {name=p6 lab=gp}
C {iopin.sym} -600 445 0 0 {name=p7 lab=gn}
C {iopin.sym} -600 475 0 0 {name=p8 lab=vg1}
C {iopin.sym} -600 505 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 535 0 0 {name=p10 lab=vdd12}
C {iopin.sym} -600 565 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 100 675 0 0 {name=Rbp w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 645 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 705 0 0 {name=l2 sig_type=std_logic lab=vg1}
T {Rbp: 10 kohm rppd, pin to vg1: 0.5% of the 50 ohm pin load} 190 645 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 675 0 0 {name=Rbn w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 645 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1000 705 0 0 {name=l4 sig_type=std_logic lab=vg1}
T {Rbn: as Rbp} 1090 645 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 675 0 0 {name=Rh1 w=1e-6 l=51.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 645 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 705 0 0 {name=l6 sig_type=std_logic lab=vhi}
T {Rh1: 13.4 kohm rppd, vdd to vhi (0.40 of the string)} 1990 645 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 895 0 0 {name=Rh2 w=1e-6 l=71.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 865 0 0 {name=l7 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 100 925 0 0 {name=l8 sig_type=std_logic lab=vlo}
T {Rh2: 18.5 kohm rppd, vhi to vlo (0.555): vhi = 0.60 vdd} 190 865 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 895 0 0 {name=Rh3 w=1e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 865 0 0 {name=l9 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1000 925 0 0 {name=l10 sig_type=std_logic lab=vss}
T {Rh3: 1.5 kohm rppd, vlo to vss (0.045): vlo = 0.045 vdd, the low rail of the mission gates' drive} 1090 865 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 895 0 0 {name=Ch model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 865 0 0 {name=l11 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1900 925 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Ch: 0.6 pF cmim on vhi (static rail for the gate drivers)} 1990 865 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 1115 0 0 {name=Cl model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1085 0 0 {name=l13 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 100 1145 0 0 {name=l14 sig_type=std_logic lab=vss}
T {Cl: 0.6 pF cmim on vlo} 190 1085 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1115 0 0 {name=Mi1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1085 0 1 {name=l15 sig_type=std_logic lab=teb}
C {lab_pin.sym} 980 1115 0 0 {name=l16 sig_type=std_logic lab=te}
C {lab_pin.sym} 1020 1145 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1115 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Mi1: te inverter on vdd12, minimum-ish nMOS 1 um} 1090 1085 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1115 0 0 {name=Mi2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1085 0 1 {name=l19 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 1115 0 0 {name=l20 sig_type=std_logic lab=te}
C {lab_pin.sym} 1920 1145 0 1 {name=l21 sig_type=std_logic lab=teb}
C {lab_pin.sym} 1920 1115 0 1 {name=l22 sig_type=std_logic lab=vdd12}
T {Mi2: te inverter pMOS 2 um} 1990 1085 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 1335 0 0 {name=Ru1 w=0.5e-6 l=67.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1305 0 0 {name=l23 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 100 1365 0 0 {name=l24 sig_type=std_logic lab=enh}
T {Level shifters: te is static, so each is a resistor pull-up and an hv pull-down, not a latch: the operating point is then unique (a cross-coupled latch here was left in the wrong state when a transient started from ngspice's fallback operating point, and the mission gates stayed off). Ru1: 200 kohm rhigh (w 0.5 um, l 67.5 um), vhi to enh: 9 uA while pulled down; enh rises in about 40 ns} 190 1305 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1335 0 0 {name=La2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1305 0 1 {name=l25 sig_type=std_logic lab=enh}
C {lab_pin.sym} 980 1335 0 0 {name=l26 sig_type=std_logic lab=teb}
C {lab_pin.sym} 1020 1365 0 1 {name=l27 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1020 1335 0 1 {name=l28 sig_type=std_logic lab=vss}
T {La2: hv pull-down of enh to vlo, 4 um / 0.45 um, on teb: enh = vlo when te = 0 (mission pMOS on)} 1090 1305 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1900 1335 0 0 {name=Ru2 w=0.5e-6 l=67.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1305 0 0 {name=l29 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1900 1365 0 0 {name=l30 sig_type=std_logic lab=enhb}
T {Ru2: 200 kohm rhigh, vhi to enhb} 1990 1305 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1555 0 0 {name=La1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1525 0 1 {name=l31 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 80 1555 0 0 {name=l32 sig_type=std_logic lab=te}
C {lab_pin.sym} 120 1585 0 1 {name=l33 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 120 1555 0 1 {name=l34 sig_type=std_logic lab=vss}
T {La1: hv pull-down of enhb to vlo, on te: enhb = vhi when te = 0 (mission nMOS on)} 190 1525 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 1555 0 0 {name=Ru3 w=0.5e-6 l=67.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1525 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1585 0 0 {name=l36 sig_type=std_logic lab=en3}
T {Ru3: 200 kohm rhigh, vdd to en3: 16 uA while pulled down} 1090 1525 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1555 0 0 {name=Lb2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1525 0 1 {name=l37 sig_type=std_logic lab=en3}
C {lab_pin.sym} 1880 1555 0 0 {name=l38 sig_type=std_logic lab=teb}
C {lab_pin.sym} 1920 1585 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1555 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Lb2: hv pull-down of en3 to vss, on teb: en3 = 0 when te = 0 (test nMOS off)} 1990 1525 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 1775 0 0 {name=Ru4 w=0.5e-6 l=67.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1745 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1805 0 0 {name=l42 sig_type=std_logic lab=en3b}
T {Ru4: 200 kohm rhigh, vdd to en3b} 190 1745 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1775 0 0 {name=Lb1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1745 0 1 {name=l43 sig_type=std_logic lab=en3b}
C {lab_pin.sym} 980 1775 0 0 {name=l44 sig_type=std_logic lab=te}
C {lab_pin.sym} 1020 1805 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1775 0 1 {name=l46 sig_type=std_logic lab=vss}
T {Lb1: hv pull-down of en3b to vss, on te: en3b = vdd when te = 0 (test pMOS off)} 1090 1745 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1775 0 0 {name=Tmnp l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1745 0 1 {name=l47 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1880 1775 0 0 {name=l48 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 1920 1805 0 1 {name=l49 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1920 1775 0 1 {name=l50 sig_type=std_logic lab=vss}
T {Tmnp: mission nMOS, 60 um / 0.13 um, gate vhi when te = 0} 1990 1745 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1995 0 0 {name=Tmpp l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1965 0 1 {name=l51 sig_type=std_logic lab=gp}
C {lab_pin.sym} 80 1995 0 0 {name=l52 sig_type=std_logic lab=enh}
C {lab_pin.sym} 120 2025 0 1 {name=l53 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 1995 0 1 {name=l54 sig_type=std_logic lab=vg1}
T {Tmpp: mission pMOS, 100 um (hole mobility), gate vlo when te = 0, well on vg1} 190 1965 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1995 0 0 {name=Tmnn l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1965 0 1 {name=l55 sig_type=std_logic lab=inn}
C {lab_pin.sym} 980 1995 0 0 {name=l56 sig_type=std_logic lab=enhb}
C {lab_pin.sym} 1020 2025 0 1 {name=l57 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1020 1995 0 1 {name=l58 sig_type=std_logic lab=vss}
T {Tmnn: as Tmnp} 1090 1965 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1995 0 0 {name=Tmpn l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1965 0 1 {name=l59 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1880 1995 0 0 {name=l60 sig_type=std_logic lab=enh}
C {lab_pin.sym} 1920 2025 0 1 {name=l61 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1920 1995 0 1 {name=l62 sig_type=std_logic lab=vg1}
T {Tmpn: as Tmpp} 1990 1965 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2215 0 0 {name=Ttnp l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2185 0 1 {name=l63 sig_type=std_logic lab=dpp}
C {lab_pin.sym} 80 2215 0 0 {name=l64 sig_type=std_logic lab=en3}
C {lab_pin.sym} 120 2245 0 1 {name=l65 sig_type=std_logic lab=gp}
C {lab_pin.sym} 120 2215 0 1 {name=l66 sig_type=std_logic lab=vss}
T {Ttnp: test nMOS, hv 40 um / 0.45 um, gate vdd when te = 1 (Ron about 30 ohm)} 190 2185 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2215 0 0 {name=Ttpp l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2185 0 1 {name=l67 sig_type=std_logic lab=gp}
C {lab_pin.sym} 980 2215 0 0 {name=l68 sig_type=std_logic lab=en3b}
C {lab_pin.sym} 1020 2245 0 1 {name=l69 sig_type=std_logic lab=dpp}
C {lab_pin.sym} 1020 2215 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {Ttpp: test pMOS, hv 40 um, gate vss when te = 1, well on vdd} 1090 2185 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2215 0 0 {name=Ttnn l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2185 0 1 {name=l71 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 1880 2215 0 0 {name=l72 sig_type=std_logic lab=en3}
C {lab_pin.sym} 1920 2245 0 1 {name=l73 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1920 2215 0 1 {name=l74 sig_type=std_logic lab=vss}
T {Ttnn: as Ttnp} 1990 2185 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2435 0 0 {name=Ttpn l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2405 0 1 {name=l75 sig_type=std_logic lab=gn}
C {lab_pin.sym} 80 2435 0 0 {name=l76 sig_type=std_logic lab=en3b}
C {lab_pin.sym} 120 2465 0 1 {name=l77 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 120 2435 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {Ttpn: as Ttpp} 190 2405 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 2435 0 0 {name=Rd1p w=10e-6 l=5.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2405 0 0 {name=l79 sig_type=std_logic lab=prbsp}
C {lab_pin.sym} 1000 2465 0 0 {name=l80 sig_type=std_logic lab=dpp}
T {Rd1p: 139 ohm rppd, w 10 um, from the buffer} 1090 2405 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 2435 0 0 {name=Rd2p w=4e-6 l=9.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 2405 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 2465 0 0 {name=l82 sig_type=std_logic lab=dpp}
T {Rd2p: 611 ohm rppd, w 4 um (3.6 mA), from vdd: sets the mean at vg1} 1990 2405 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 2655 0 0 {name=Rd1n w=10e-6 l=5.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2625 0 0 {name=l83 sig_type=std_logic lab=prbsn}
C {lab_pin.sym} 100 2685 0 0 {name=l84 sig_type=std_logic lab=dpn}
T {Rd1n: as Rd1p} 190 2625 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 2655 0 0 {name=Rd2n w=4e-6 l=9.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2625 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 2685 0 0 {name=l86 sig_type=std_logic lab=dpn}
T {Rd2n: as Rd2p} 1090 2625 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 2655 0 0 {name=Wgp model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 2625 0 0 {name=l87 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1900 2685 0 0 {name=l88 sig_type=std_logic lab=vss}
T {Wire loads: the line-side nodes 20 fF (absorbed by the first half section), divider nodes 10 fF} 1990 2625 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 2875 0 0 {name=Wgn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 2845 0 0 {name=l89 sig_type=std_logic lab=gn}
C {lab_pin.sym} 100 2905 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2875 0 0 {name=Wdp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 2845 0 0 {name=l91 sig_type=std_logic lab=dpp}
C {lab_pin.sym} 1000 2905 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 2875 0 0 {name=Wdn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 2845 0 0 {name=l93 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 1900 2905 0 0 {name=l94 sig_type=std_logic lab=vss}
