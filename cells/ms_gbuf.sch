v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms_gbuf: gate-line common-mode buffer} -600 -200 0 0 0.3 0.3 {}
T {Holds the gate line termination centre at vg1: sources the DC blocks' charge at power-up and sinks it at power-down.} -600 -175 0 0 0.3 0.3 {}
T {Every device is hv, so no lv device of the buffer sees vdd.} -600 -150 0 0 0.3 0.3 {}
C {iopin.sym} -600 115 0 0 {name=p1 lab=ref}
C {iopin.sym} -600 145 0 0 {name=p2 lab=fb}
C {iopin.sym} -600 175 0 0 {name=p3 lab=out}
C {iopin.sym} -600 205 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 235 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 100 465 0 0 {name=Rr w=0.5e-6 l=216e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 435 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 495 0 0 {name=l2 sig_type=std_logic lab=nr}
T {Rr: 0.11 Mohm rppd, vdd to the reference diode: about 20 uA at 3.3 V, no ibias needed, so the} 190 435 0 0 0.25 0.25 {}
T {buffer holds the line in every supply order; the current follows vdd, so the buffer slews on the ramp} 190 457 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 465 0 0 {name=Mr l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 435 0 1 {name=l3 sig_type=std_logic lab=nr}
C {lab_pin.sym} 980 465 0 0 {name=l4 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1020 495 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 465 0 1 {name=l6 sig_type=std_logic lab=vss}
T {Mr: reference diode, 2 um / 1 um, long for matching to its copies} 1090 435 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 465 0 0 {name=Mt l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 435 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1880 465 0 0 {name=l8 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1920 495 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 465 0 1 {name=l10 sig_type=std_logic lab=vss}
T {Mt: tail, 2.5 x Mr, 46 uA at tt} 1990 435 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 685 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 655 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 80 685 0 0 {name=l12 sig_type=std_logic lab=ref}
C {lab_pin.sym} 120 715 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 685 0 1 {name=l14 sig_type=std_logic lab=vss}
T {M1: input pair (+, vg1), hv nMOS 20 um / 1 um: keeps Mt saturated down to vg1 near 1.1 V (vdd 2.2 V),} 190 655 0 0 0.25 0.25 {}
T {before the line lag can stress M1; 1 um long against offset (the line mean is held to 20 mV)} 190 677 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 685 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 655 0 1 {name=l15 sig_type=std_logic lab=o1}
C {lab_pin.sym} 980 685 0 0 {name=l16 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1020 715 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 685 0 1 {name=l18 sig_type=std_logic lab=vss}
T {M2: input pair (-, the centre through fb), as M1} 1090 655 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 685 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 655 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 685 0 0 {name=l20 sig_type=std_logic lab=x}
C {lab_pin.sym} 1920 715 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 1920 685 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {M3: pMOS mirror diode, 10 um / 1 um} 1990 655 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 905 0 0 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 875 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 905 0 0 {name=l24 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 935 0 1 {name=l25 sig_type=std_logic lab=o1}
C {lab_pin.sym} 120 905 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {M4: mirror output into o1, which sits one follower Vgs above the centre (2.56 V at tt, 0.74 V under vdd)} 190 875 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 905 0 0 {name=Co model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 875 0 0 {name=l27 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1000 935 0 0 {name=l28 sig_type=std_logic lab=vss}
T {Co: 2 pF cmim, the dominant pole at o1: unity loop gain at 3 to 20 MHz, far under the output pole} 1090 875 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 905 0 0 {name=Ml l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 875 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 905 0 0 {name=l30 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1920 935 0 1 {name=l31 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1920 905 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Ml: level-shift follower, 1/16 of Mn at its current density and source level, so their body effect matches} 1990 875 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1125 0 0 {name=Md l=0.45u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1095 0 1 {name=l33 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 1125 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 120 1155 0 1 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 120 1125 0 1 {name=l36 sig_type=std_logic lab=s1}
T {Md: pMOS diode, 1/16 of Mp, well on its source as Mp: o1 - nb = Vgs(Mn) + Vsg(Mp) at 16 x 25 uA} 190 1095 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1125 0 0 {name=Ms l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1095 0 1 {name=l37 sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 1125 0 0 {name=l38 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1020 1155 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1125 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Ms: level-shift sink, 1.25 x Mr, 25 uA: the output idles at 0.4 mA (class AB)} 1090 1095 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 1125 0 0 {name=Rs1 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1095 0 0 {name=l41 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1900 1155 0 0 {name=l42 sig_type=std_logic lab=out}
T {Rs1: 0.1 Mohm rppd, s1 to the output, where s1 sits at the operating point (no current): it holds s1} 1990 1095 0 0 0.25 0.25 {}
T {while Ml and Md are off; left floating, it failed the driver's operating point in KLU} 1990 1117 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1345 0 0 {name=Mn l=0.45u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1315 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1345 0 0 {name=l44 sig_type=std_logic lab=o1}
C {lab_pin.sym} 120 1375 0 1 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 120 1345 0 1 {name=l46 sig_type=std_logic lab=vss}
T {Mn: source follower, 160 um / 0.45 um: sources the blocks' charge at power-up (200 nF at 16 V/ms} 190 1315 0 0 0.25 0.25 {}
T {is 3.2 mA) with o1 near vdd; both followers at 0.4 mA, about 90 ohm into 10 pF, put the output pole near 0.2 GHz} 190 1337 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1345 0 0 {name=Mp l=0.45u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1315 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 1345 0 0 {name=l48 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 1375 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1345 0 1 {name=l50 sig_type=std_logic lab=out}
T {Mp: sink follower, 200 um / 0.45 um, well on the output: takes the blocks' charge back at power-down,} 1090 1315 0 0 0.25 0.25 {}
T {with nb pulled to vss, about 2.4 mA at 1.2 V Vsg} 1090 1337 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1345 0 0 {name=Wo model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1900 1315 0 0 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 1900 1375 0 0 {name=l52 sig_type=std_logic lab=vss}
T {Wo: output wire to the termination centre, 40 fF} 1990 1315 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 1565 0 0 {name=Wo1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 1535 0 0 {name=l53 sig_type=std_logic lab=o1}
C {lab_pin.sym} 100 1595 0 0 {name=l54 sig_type=std_logic lab=vss}
T {Wo1: o1 wire, 10 fF} 190 1535 0 0 0.25 0.25 {}
