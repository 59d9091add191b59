v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms_trim: 6-bit offset trim DAC} -600 -200 0 0 0.3 0.3 {}
T {Sinks up to 31 steps of 5 uA from one end of the gate-line termination, en for a positive code (trim[5] low), ep for a negative one.} -600 -175 0 0 0.3 0.3 {}
T {The switches sit under the copies and take the code pins on their gates, so code 0 and vdd12 off draw nothing.}
T {Each copy's source is a NAND of its pins: the series switches pull it down, pMOS pull-ups hold it at vdd12 when off.} -600 -150 0 0 0.3 0.3 {}
C {iopin.sym} -600 115 0 0 {name=p1 lab=iref}
C {iopin.sym} -600 145 0 0 {name=p2 lab=trim5}
C {iopin.sym} -600 175 0 0 {name=p3 lab=trim4}
C {iopin.sym} -600 205 0 0 {name=p4 lab=trim3}
C {iopin.sym} -600 235 0 0 {name=p5 lab=trim2}
C {iopin.sym} -600 265 0 0 {name=p6 lab=trim1}
C {iopin.sym} -600 295 0 0 {name=p7 lab=trim0}
C {iopin.sym} -600 325 0 0 {name=p8 lab=ep}
C {iopin.sym} -600 355 0 0 {name=p9 lab=en}
C {iopin.sym} -600 385 0 0 {name=p10 lab=vdd12}
C {iopin.sym} -600 415 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 465 0 0 {name=Dr l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 435 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 465 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 495 0 1 {name=l3 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 120 465 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Dr: reference diode, 3 um / 3 um at the 5 uA from ms_bias (0.93 V at tt): wide and long for matching} 190 435 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 465 0 0 {name=Dsg l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 435 0 1 {name=l5 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 980 465 0 0 {name=l6 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1020 495 0 1 {name=l7 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 1020 465 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Dsg: always-on copy of a sign switch, so the diode's source sits where a copy's does (11 mV)} 1090 435 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 465 0 0 {name=Dsm l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 435 0 1 {name=l9 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 1880 465 0 0 {name=l10 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1920 495 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 465 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Dsm: always-on copy of a magnitude switch; with vdd12 off the reference stops and iref rises toward} 1990 435 0 0 0.25 0.25 {}
T {vdd, while every copy's switches stay off} 1990 457 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 685 0 0 {name=CP0 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 655 0 1 {name=l13 sig_type=std_logic lab=op}
C {lab_pin.sym} 80 685 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 715 0 1 {name=l15 sig_type=std_logic lab=ap0}
C {lab_pin.sym} 120 685 0 1 {name=l16 sig_type=std_logic lab=vss}
T {CP0: unit copy, 5 uA from ep; its drain stays near 0.8 V at full scale, in saturation} 190 655 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 685 0 0 {name=CP1 l=3u w=3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 655 0 1 {name=l17 sig_type=std_logic lab=op}
C {lab_pin.sym} 980 685 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1020 715 0 1 {name=l19 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 1020 685 0 1 {name=l20 sig_type=std_logic lab=vss}
T {CP1: 2 x CP0} 1090 655 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 685 0 0 {name=CP2 l=3u w=3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 655 0 1 {name=l21 sig_type=std_logic lab=op}
C {lab_pin.sym} 1880 685 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1920 715 0 1 {name=l23 sig_type=std_logic lab=ap2}
C {lab_pin.sym} 1920 685 0 1 {name=l24 sig_type=std_logic lab=vss}
T {CP2: 4 x CP0} 1990 655 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 905 0 0 {name=CP3 l=3u w=3u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 875 0 1 {name=l25 sig_type=std_logic lab=op}
C {lab_pin.sym} 80 905 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 935 0 1 {name=l27 sig_type=std_logic lab=ap3}
C {lab_pin.sym} 120 905 0 1 {name=l28 sig_type=std_logic lab=vss}
T {CP3: 8 x CP0} 190 875 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 905 0 0 {name=CP4 l=3u w=3u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 875 0 1 {name=l29 sig_type=std_logic lab=op}
C {lab_pin.sym} 980 905 0 0 {name=l30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1020 935 0 1 {name=l31 sig_type=std_logic lab=ap4}
C {lab_pin.sym} 1020 905 0 1 {name=l32 sig_type=std_logic lab=vss}
T {CP4: 16 x CP0} 1090 875 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 905 0 0 {name=GP0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 875 0 1 {name=l33 sig_type=std_logic lab=ap0}
C {lab_pin.sym} 1880 905 0 0 {name=l34 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1920 935 0 1 {name=l35 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1920 905 0 1 {name=l36 sig_type=std_logic lab=vss}
T {GP0: sign switch, 1 x 4 um, 6 mV at 5 uA a unit} 1990 875 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1125 0 0 {name=GP1 l=0.45u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1095 0 1 {name=l37 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 80 1125 0 0 {name=l38 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 120 1155 0 1 {name=l39 sig_type=std_logic lab=a1}
C {lab_pin.sym} 120 1125 0 1 {name=l40 sig_type=std_logic lab=vss}
T {GP1: sign switch, 2 x 4 um, 6 mV at 5 uA a unit} 190 1095 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1125 0 0 {name=GP2 l=0.45u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1095 0 1 {name=l41 sig_type=std_logic lab=ap2}
C {lab_pin.sym} 980 1125 0 0 {name=l42 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1020 1155 0 1 {name=l43 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1020 1125 0 1 {name=l44 sig_type=std_logic lab=vss}
T {GP2: sign switch, 4 x 4 um, 6 mV at 5 uA a unit} 1090 1095 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1125 0 0 {name=GP3 l=0.45u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1095 0 1 {name=l45 sig_type=std_logic lab=ap3}
C {lab_pin.sym} 1880 1125 0 0 {name=l46 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1920 1155 0 1 {name=l47 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1920 1125 0 1 {name=l48 sig_type=std_logic lab=vss}
T {GP3: sign switch, 8 x 4 um, 6 mV at 5 uA a unit} 1990 1095 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1345 0 0 {name=GP4 l=0.45u w=4u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1315 0 1 {name=l49 sig_type=std_logic lab=ap4}
C {lab_pin.sym} 80 1345 0 0 {name=l50 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 120 1375 0 1 {name=l51 sig_type=std_logic lab=a4}
C {lab_pin.sym} 120 1345 0 1 {name=l52 sig_type=std_logic lab=vss}
T {GP4: sign switch, 16 x 4 um, 6 mV at 5 uA a unit} 190 1315 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1345 0 0 {name=CN0 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1315 0 1 {name=l53 sig_type=std_logic lab=on}
C {lab_pin.sym} 980 1345 0 0 {name=l54 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1020 1375 0 1 {name=l55 sig_type=std_logic lab=an0}
C {lab_pin.sym} 1020 1345 0 1 {name=l56 sig_type=std_logic lab=vss}
T {CN0: unit copy, 5 uA from en; its drain stays near 0.8 V at full scale, in saturation} 1090 1315 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1345 0 0 {name=CN1 l=3u w=3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1315 0 1 {name=l57 sig_type=std_logic lab=on}
C {lab_pin.sym} 1880 1345 0 0 {name=l58 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1920 1375 0 1 {name=l59 sig_type=std_logic lab=an1}
C {lab_pin.sym} 1920 1345 0 1 {name=l60 sig_type=std_logic lab=vss}
T {CN1: 2 x CN0} 1990 1315 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1565 0 0 {name=CN2 l=3u w=3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1535 0 1 {name=l61 sig_type=std_logic lab=on}
C {lab_pin.sym} 80 1565 0 0 {name=l62 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 1595 0 1 {name=l63 sig_type=std_logic lab=an2}
C {lab_pin.sym} 120 1565 0 1 {name=l64 sig_type=std_logic lab=vss}
T {CN2: 4 x CN0} 190 1535 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1565 0 0 {name=CN3 l=3u w=3u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1535 0 1 {name=l65 sig_type=std_logic lab=on}
C {lab_pin.sym} 980 1565 0 0 {name=l66 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1020 1595 0 1 {name=l67 sig_type=std_logic lab=an3}
C {lab_pin.sym} 1020 1565 0 1 {name=l68 sig_type=std_logic lab=vss}
T {CN3: 8 x CN0} 1090 1535 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1565 0 0 {name=CN4 l=3u w=3u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1535 0 1 {name=l69 sig_type=std_logic lab=on}
C {lab_pin.sym} 1880 1565 0 0 {name=l70 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1920 1595 0 1 {name=l71 sig_type=std_logic lab=an4}
C {lab_pin.sym} 1920 1565 0 1 {name=l72 sig_type=std_logic lab=vss}
T {CN4: 16 x CN0} 1990 1535 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1785 0 0 {name=GN0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1755 0 1 {name=l73 sig_type=std_logic lab=an0}
C {lab_pin.sym} 80 1785 0 0 {name=l74 sig_type=std_logic lab=sb}
C {lab_pin.sym} 120 1815 0 1 {name=l75 sig_type=std_logic lab=a0}
C {lab_pin.sym} 120 1785 0 1 {name=l76 sig_type=std_logic lab=vss}
T {GN0: sign switch, 1 x 4 um, 6 mV at 5 uA a unit} 190 1755 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1785 0 0 {name=GN1 l=0.45u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1755 0 1 {name=l77 sig_type=std_logic lab=an1}
C {lab_pin.sym} 980 1785 0 0 {name=l78 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 1815 0 1 {name=l79 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1020 1785 0 1 {name=l80 sig_type=std_logic lab=vss}
T {GN1: sign switch, 2 x 4 um, 6 mV at 5 uA a unit} 1090 1755 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1785 0 0 {name=GN2 l=0.45u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1755 0 1 {name=l81 sig_type=std_logic lab=an2}
C {lab_pin.sym} 1880 1785 0 0 {name=l82 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1920 1815 0 1 {name=l83 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1920 1785 0 1 {name=l84 sig_type=std_logic lab=vss}
T {GN2: sign switch, 4 x 4 um, 6 mV at 5 uA a unit} 1990 1755 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2005 0 0 {name=GN3 l=0.45u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1975 0 1 {name=l85 sig_type=std_logic lab=an3}
C {lab_pin.sym} 80 2005 0 0 {name=l86 sig_type=std_logic lab=sb}
C {lab_pin.sym} 120 2035 0 1 {name=l87 sig_type=std_logic lab=a3}
C {lab_pin.sym} 120 2005 0 1 {name=l88 sig_type=std_logic lab=vss}
T {GN3: sign switch, 8 x 4 um, 6 mV at 5 uA a unit} 190 1975 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2005 0 0 {name=GN4 l=0.45u w=4u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1975 0 1 {name=l89 sig_type=std_logic lab=an4}
C {lab_pin.sym} 980 2005 0 0 {name=l90 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 2035 0 1 {name=l91 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1020 2005 0 1 {name=l92 sig_type=std_logic lab=vss}
T {GN4: sign switch, 16 x 4 um, 6 mV at 5 uA a unit} 1090 1975 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2005 0 0 {name=S0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1975 0 1 {name=l93 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1880 2005 0 0 {name=l94 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1920 2035 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 2005 0 1 {name=l96 sig_type=std_logic lab=vss}
T {S0: magnitude switch on trim[0], 1 x 4 um, as the sign switch} 1990 1975 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2225 0 0 {name=S1 l=0.45u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2195 0 1 {name=l97 sig_type=std_logic lab=a1}
C {lab_pin.sym} 80 2225 0 0 {name=l98 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 120 2255 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2225 0 1 {name=l100 sig_type=std_logic lab=vss}
T {S1: magnitude switch on trim[1], 2 x 4 um, as the sign switch} 190 2195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2225 0 0 {name=S2 l=0.45u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2195 0 1 {name=l101 sig_type=std_logic lab=a2}
C {lab_pin.sym} 980 2225 0 0 {name=l102 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1020 2255 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2225 0 1 {name=l104 sig_type=std_logic lab=vss}
T {S2: magnitude switch on trim[2], 4 x 4 um, as the sign switch} 1090 2195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2225 0 0 {name=S3 l=0.45u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2195 0 1 {name=l105 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1880 2225 0 0 {name=l106 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1920 2255 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 2225 0 1 {name=l108 sig_type=std_logic lab=vss}
T {S3: magnitude switch on trim[3], 8 x 4 um, as the sign switch} 1990 2195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2445 0 0 {name=S4 l=0.45u w=4u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2415 0 1 {name=l109 sig_type=std_logic lab=a4}
C {lab_pin.sym} 80 2445 0 0 {name=l110 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 120 2475 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2445 0 1 {name=l112 sig_type=std_logic lab=vss}
T {S4: magnitude switch on trim[4], 16 x 4 um, as the sign switch} 190 2415 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2445 0 0 {name=Ua0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2415 0 1 {name=l113 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 2445 0 0 {name=l114 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1020 2475 0 1 {name=l115 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1020 2445 0 1 {name=l116 sig_type=std_logic lab=vdd12}
T {Ua0: pull-up, 1 um / 0.45 um: while trim[0] is low it holds a0 at vdd12, so no node under a copy floats} 1090 2415 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 2445 0 0 {name=Up0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 2415 0 1 {name=l117 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 2445 0 0 {name=l118 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1920 2475 0 1 {name=l119 sig_type=std_logic lab=ap0}
C {lab_pin.sym} 1920 2445 0 1 {name=l120 sig_type=std_logic lab=vdd12}
T {Up0: pull-up of CP0's source while trim[0] is low: the source above the gate holds the copy hard off} 1990 2415 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2665 0 0 {name=Yp0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2635 0 1 {name=l121 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 80 2665 0 0 {name=l122 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 120 2695 0 1 {name=l123 sig_type=std_logic lab=ap0}
C {lab_pin.sym} 120 2665 0 1 {name=l124 sig_type=std_logic lab=vdd12}
T {Yp0: pull-up of CP0's source while trim[5] is low (a positive code, GP0 off)} 190 2635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2665 0 0 {name=Un0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2635 0 1 {name=l125 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 2665 0 0 {name=l126 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1020 2695 0 1 {name=l127 sig_type=std_logic lab=an0}
C {lab_pin.sym} 1020 2665 0 1 {name=l128 sig_type=std_logic lab=vdd12}
T {Un0: as Up0, for CN0} 1090 2635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 2665 0 0 {name=Yn0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 2635 0 1 {name=l129 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 2665 0 0 {name=l130 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1920 2695 0 1 {name=l131 sig_type=std_logic lab=an0}
C {lab_pin.sym} 1920 2665 0 1 {name=l132 sig_type=std_logic lab=vdd12}
T {Yn0: pull-up of CN0's source while trim[5] is high (a negative code, GN0 off)} 1990 2635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2885 0 0 {name=Ua1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2855 0 1 {name=l133 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 80 2885 0 0 {name=l134 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 120 2915 0 1 {name=l135 sig_type=std_logic lab=a1}
C {lab_pin.sym} 120 2885 0 1 {name=l136 sig_type=std_logic lab=vdd12}
T {Ua1: as Ua0, on trim[1]} 190 2855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2885 0 0 {name=Up1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2855 0 1 {name=l137 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 2885 0 0 {name=l138 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1020 2915 0 1 {name=l139 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 1020 2885 0 1 {name=l140 sig_type=std_logic lab=vdd12}
T {Up1: as Up0, on trim[1]} 1090 2855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 2885 0 0 {name=Yp1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 2855 0 1 {name=l141 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 2885 0 0 {name=l142 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1920 2915 0 1 {name=l143 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 1920 2885 0 1 {name=l144 sig_type=std_logic lab=vdd12}
T {Yp1: as Yp0} 1990 2855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3105 0 0 {name=Un1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3075 0 1 {name=l145 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 80 3105 0 0 {name=l146 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 120 3135 0 1 {name=l147 sig_type=std_logic lab=an1}
C {lab_pin.sym} 120 3105 0 1 {name=l148 sig_type=std_logic lab=vdd12}
T {Un1: as Un0, on trim[1]} 190 3075 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3105 0 0 {name=Yn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3075 0 1 {name=l149 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 3105 0 0 {name=l150 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 3135 0 1 {name=l151 sig_type=std_logic lab=an1}
C {lab_pin.sym} 1020 3105 0 1 {name=l152 sig_type=std_logic lab=vdd12}
T {Yn1: as Yn0} 1090 3075 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 3105 0 0 {name=Ua2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 3075 0 1 {name=l153 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 3105 0 0 {name=l154 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1920 3135 0 1 {name=l155 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1920 3105 0 1 {name=l156 sig_type=std_logic lab=vdd12}
T {Ua2: as Ua0, on trim[2]} 1990 3075 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3325 0 0 {name=Up2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3295 0 1 {name=l157 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 80 3325 0 0 {name=l158 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 120 3355 0 1 {name=l159 sig_type=std_logic lab=ap2}
C {lab_pin.sym} 120 3325 0 1 {name=l160 sig_type=std_logic lab=vdd12}
T {Up2: as Up0, on trim[2]} 190 3295 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3325 0 0 {name=Yp2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3295 0 1 {name=l161 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 3325 0 0 {name=l162 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1020 3355 0 1 {name=l163 sig_type=std_logic lab=ap2}
C {lab_pin.sym} 1020 3325 0 1 {name=l164 sig_type=std_logic lab=vdd12}
T {Yp2: as Yp0} 1090 3295 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 3325 0 0 {name=Un2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 3295 0 1 {name=l165 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 3325 0 0 {name=l166 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1920 3355 0 1 {name=l167 sig_type=std_logic lab=an2}
C {lab_pin.sym} 1920 3325 0 1 {name=l168 sig_type=std_logic lab=vdd12}
T {Un2: as Un0, on trim[2]} 1990 3295 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3545 0 0 {name=Yn2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3515 0 1 {name=l169 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 80 3545 0 0 {name=l170 sig_type=std_logic lab=sb}
C {lab_pin.sym} 120 3575 0 1 {name=l171 sig_type=std_logic lab=an2}
C {lab_pin.sym} 120 3545 0 1 {name=l172 sig_type=std_logic lab=vdd12}
T {Yn2: as Yn0} 190 3515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3545 0 0 {name=Ua3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3515 0 1 {name=l173 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 3545 0 0 {name=l174 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1020 3575 0 1 {name=l175 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1020 3545 0 1 {name=l176 sig_type=std_logic lab=vdd12}
T {Ua3: as Ua0, on trim[3]} 1090 3515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 3545 0 0 {name=Up3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 3515 0 1 {name=l177 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 3545 0 0 {name=l178 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1920 3575 0 1 {name=l179 sig_type=std_logic lab=ap3}
C {lab_pin.sym} 1920 3545 0 1 {name=l180 sig_type=std_logic lab=vdd12}
T {Up3: as Up0, on trim[3]} 1990 3515 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3765 0 0 {name=Yp3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3735 0 1 {name=l181 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 80 3765 0 0 {name=l182 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 120 3795 0 1 {name=l183 sig_type=std_logic lab=ap3}
C {lab_pin.sym} 120 3765 0 1 {name=l184 sig_type=std_logic lab=vdd12}
T {Yp3: as Yp0} 190 3735 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3765 0 0 {name=Un3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3735 0 1 {name=l185 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 3765 0 0 {name=l186 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1020 3795 0 1 {name=l187 sig_type=std_logic lab=an3}
C {lab_pin.sym} 1020 3765 0 1 {name=l188 sig_type=std_logic lab=vdd12}
T {Un3: as Un0, on trim[3]} 1090 3735 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 3765 0 0 {name=Yn3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 3735 0 1 {name=l189 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 3765 0 0 {name=l190 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1920 3795 0 1 {name=l191 sig_type=std_logic lab=an3}
C {lab_pin.sym} 1920 3765 0 1 {name=l192 sig_type=std_logic lab=vdd12}
T {Yn3: as Yn0} 1990 3735 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3985 0 0 {name=Ua4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3955 0 1 {name=l193 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 80 3985 0 0 {name=l194 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 120 4015 0 1 {name=l195 sig_type=std_logic lab=a4}
C {lab_pin.sym} 120 3985 0 1 {name=l196 sig_type=std_logic lab=vdd12}
T {Ua4: as Ua0, on trim[4]} 190 3955 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3985 0 0 {name=Up4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3955 0 1 {name=l197 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 3985 0 0 {name=l198 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1020 4015 0 1 {name=l199 sig_type=std_logic lab=ap4}
C {lab_pin.sym} 1020 3985 0 1 {name=l200 sig_type=std_logic lab=vdd12}
T {Up4: as Up0, on trim[4]} 1090 3955 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 3985 0 0 {name=Yp4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 3955 0 1 {name=l201 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 3985 0 0 {name=l202 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1920 4015 0 1 {name=l203 sig_type=std_logic lab=ap4}
C {lab_pin.sym} 1920 3985 0 1 {name=l204 sig_type=std_logic lab=vdd12}
T {Yp4: as Yp0} 1990 3955 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 4205 0 0 {name=Un4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4175 0 1 {name=l205 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 80 4205 0 0 {name=l206 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 120 4235 0 1 {name=l207 sig_type=std_logic lab=an4}
C {lab_pin.sym} 120 4205 0 1 {name=l208 sig_type=std_logic lab=vdd12}
T {Un4: as Un0, on trim[4]} 190 4175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 4205 0 0 {name=Yn4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4175 0 1 {name=l209 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 4205 0 0 {name=l210 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 4235 0 1 {name=l211 sig_type=std_logic lab=an4}
C {lab_pin.sym} 1020 4205 0 1 {name=l212 sig_type=std_logic lab=vdd12}
T {Yn4: as Yn0} 1090 4175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 4205 0 0 {name=Pi l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 4175 0 1 {name=l213 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 4205 0 0 {name=l214 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1920 4235 0 1 {name=l215 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1920 4205 0 1 {name=l216 sig_type=std_logic lab=vdd12}
T {Pi: sign inverter, hv, so no lv well sits on vdd12} 1990 4175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 4425 0 0 {name=Ni l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4395 0 1 {name=l217 sig_type=std_logic lab=sb}
C {lab_pin.sym} 80 4425 0 0 {name=l218 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 120 4455 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 4425 0 1 {name=l220 sig_type=std_logic lab=vss}
T {Ni: sign inverter pull-down; with vdd12 off sb is low, so en's array is off too} 190 4395 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 4425 0 0 {name=Rop w=1e-6 l=19.07e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 4395 0 0 {name=l221 sig_type=std_logic lab=op}
C {lab_pin.sym} 1000 4455 0 0 {name=l222 sig_type=std_logic lab=ep}
T {Rop: 5 kohm rppd to ep, 0.78 V at full scale (156 uA): keeps the array's capacitance off the line} 1090 4395 0 0 0.25 0.25 {}
T {end (2 kohm cost 0.06 dB of gain at tt, 5 kohm 0.04 dB), and leaves each copy 0.7 V at slow} 1090 4417 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 4425 0 0 {name=Ron w=1e-6 l=19.07e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 4395 0 0 {name=l223 sig_type=std_logic lab=on}
C {lab_pin.sym} 1900 4455 0 0 {name=l224 sig_type=std_logic lab=en}
T {Ron: as Rop, to en} 1990 4395 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 4645 0 0 {name=Wop model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 4615 0 0 {name=l225 sig_type=std_logic lab=op}
C {lab_pin.sym} 100 4675 0 0 {name=l226 sig_type=std_logic lab=vss}
T {Wop: array to Rop wire, 10 fF} 190 4615 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4645 0 0 {name=Won model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 4615 0 0 {name=l227 sig_type=std_logic lab=on}
C {lab_pin.sym} 1000 4675 0 0 {name=l228 sig_type=std_logic lab=vss}
T {Won: as Wop} 1090 4615 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 4645 0 0 {name=Wr model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 4615 0 0 {name=l229 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1900 4675 0 0 {name=l230 sig_type=std_logic lab=vss}
T {Wr: reference gate line, 20 fF} 1990 4615 0 0 0.25 0.25 {}
