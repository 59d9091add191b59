v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms_imux: input mux, bench pair or on-chip PRBS7} -600 -200 0 0 0.3 0.3 {}
T {No lv device is driven from the 1.2 V rail or has a diffusion or well on vdd12 (design review R5, R8).} -600 -175 0 0 0.3 0.3 {}
T {The control has no latch and no node on vdd12, so te = 0 or an unpowered vdd12 gives mission mode with the test path open.} -600 -150 0 0 0.3 0.3 {}
T {vdd12 is not used inside the cell; the pin stays for the top level's instance.} -600 -125 0 0 0.3 0.3 {}
T {Each mission gate is held through its own resistor at a fixed offset from its own channel, set by ib (100 uA) in rppd.} -600 -100 0 0 0.3 0.3 {}
C {iopin.sym} -600 615 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 645 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 675 0 0 {name=p3 lab=prbsp}
C {iopin.sym} -600 705 0 0 {name=p4 lab=prbsn}
C {iopin.sym} -600 735 0 0 {name=p5 lab=te}
C {iopin.sym} -600 765 0 0 {name=p6 lab=gp}
C {iopin.sym} -600 795 0 0 {name=p7 lab=gn}
C {iopin.sym} -600 825 0 0 {name=p8 lab=vg1}
C {iopin.sym} -600 855 0 0 {name=p9 lab=ib}
C {iopin.sym} -600 885 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 915 0 0 {name=p11 lab=vdd12}
C {iopin.sym} -600 945 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} 100 1055 0 0 {name=Rbp w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1025 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 1085 0 0 {name=l2 sig_type=std_logic lab=vg1}
T {Rbp: 10 kohm rppd, pin to vg1 (0.5% of the 50 ohm pin load): keeps the input's DC block charged in test} 190 1025 0 0 0.25 0.25 {}
T {mode, so returning to mission mode does not pull the line down (second review, case 2)} 190 1047 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 1055 0 0 {name=Rbn w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1025 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1000 1085 0 0 {name=l4 sig_type=std_logic lab=vg1}
T {Rbn: as Rbp} 1090 1025 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 1055 0 0 {name=Rs1 w=1e-6 l=48.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1025 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1085 0 0 {name=l6 sig_type=std_logic lab=vmh}
T {Rs1: 12.54 kohm rppd, vdd to vmh (0.38 of the string): vmh = 0.62 vdd, the mission pMOS gates in test mode,} 1990 1025 0 0 0.25 0.25 {}
T {0.11 vdd above vg1, so the line's swing and ringing stay far from 1.25 V} 1990 1047 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 1275 0 0 {name=Rs2 w=1e-6 l=35.48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1245 0 0 {name=l7 sig_type=std_logic lab=vmh}
C {lab_pin.sym} 100 1305 0 0 {name=l8 sig_type=std_logic lab=vml}
T {Rs2: 9.24 kohm rppd (0.28): vml = 0.34 vdd, the mission nMOS gates in test mode, 0.17 vdd below vg1} 190 1245 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 1275 0 0 {name=Rs3 w=1e-6 l=43.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1245 0 0 {name=l9 sig_type=std_logic lab=vml}
C {lab_pin.sym} 1000 1305 0 0 {name=l10 sig_type=std_logic lab=vss}
T {Rs3: 11.22 kohm rppd (0.34); the string carries no other DC (0.1 mA)} 1090 1245 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1275 0 0 {name=Cmh model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1245 0 0 {name=l11 sig_type=std_logic lab=vmh}
C {lab_pin.sym} 1900 1305 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Cmh: 0.3 pF cmim on vmh} 1990 1245 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 1495 0 0 {name=Cml model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1465 0 0 {name=l13 sig_type=std_logic lab=vml}
C {lab_pin.sym} 100 1525 0 0 {name=l14 sig_type=std_logic lab=vss}
T {Cml: 0.3 pF cmim on vml} 190 1465 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 1495 0 0 {name=Ru4 w=0.5e-6 l=67.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1465 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1525 0 0 {name=l16 sig_type=std_logic lab=en3b}
T {Ru4: 200 kohm rhigh, vdd to en3b: 16 uA in test mode; en3b rises in a few ns (two small gates)} 1090 1465 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1495 0 0 {name=Lb1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1465 0 1 {name=l17 sig_type=std_logic lab=en3b}
C {lab_pin.sym} 1880 1495 0 0 {name=l18 sig_type=std_logic lab=te}
C {lab_pin.sym} 1920 1525 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1495 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Lb1: hv pull-down on te, 4 um: sinks the 16 uA with te at 1.14 V at every corner} 1990 1465 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1715 0 0 {name=I1n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1685 0 1 {name=l21 sig_type=std_logic lab=en3}
C {lab_pin.sym} 80 1715 0 0 {name=l22 sig_type=std_logic lab=en3b}
C {lab_pin.sym} 120 1745 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1715 0 1 {name=l24 sig_type=std_logic lab=vss}
T {I1n: en3 = not en3b, static hv inverter on vdd} 190 1685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1715 0 0 {name=I1p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1685 0 1 {name=l25 sig_type=std_logic lab=en3}
C {lab_pin.sym} 980 1715 0 0 {name=l26 sig_type=std_logic lab=en3b}
C {lab_pin.sym} 1020 1745 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1715 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {I1p: its pull-up, 4 um; loads: Tt and off-switch gates, one inverter (0.2 pF)} 1090 1685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1715 0 0 {name=I2n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1685 0 1 {name=l29 sig_type=std_logic lab=en4b}
C {lab_pin.sym} 1880 1715 0 0 {name=l30 sig_type=std_logic lab=en3}
C {lab_pin.sym} 1920 1745 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1715 0 1 {name=l32 sig_type=std_logic lab=vss}
T {I2n: en4b = not en3, drives Sp} 1990 1685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1935 0 0 {name=I2p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1905 0 1 {name=l33 sig_type=std_logic lab=en4b}
C {lab_pin.sym} 80 1935 0 0 {name=l34 sig_type=std_logic lab=en3}
C {lab_pin.sym} 120 1965 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1935 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {I2p: 8 um into the 0.4 pF gate of Sp, so Sp opens within a few ns of te falling} 190 1905 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1935 0 0 {name=Pd l=1u w=16u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1905 0 1 {name=l37 sig_type=std_logic lab=ib}
C {lab_pin.sym} 980 1935 0 0 {name=l38 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 1965 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1935 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {Pd: hv pMOS diode for ib (100 uA from ms_bias), five units of 16 um / 1 um, so each one-unit copy} 1090 1905 0 0 0.25 0.25 {}
T {carries 20 uA with about 0.3 V of overdrive, saturated with 0.6 V left above nbp at slow} 1090 1927 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1935 0 0 {name=Pnp l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1905 0 1 {name=l41 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1880 1935 0 0 {name=l42 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1920 1965 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1935 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {Pnp: copy of Pd, 20 uA into nbp through Rop: nbp = inp + 1.0 V} 1990 1905 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2155 0 0 {name=Pnn l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2125 0 1 {name=l45 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 80 2155 0 0 {name=l46 sig_type=std_logic lab=ib}
C {lab_pin.sym} 120 2185 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 2155 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {Pnn: as Pnp, into nbn} 190 2125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2155 0 0 {name=Pk l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2125 0 1 {name=l49 sig_type=std_logic lab=kd}
C {lab_pin.sym} 980 2155 0 0 {name=l50 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 2185 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2155 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {Pk: copy of Pd into the sink diode Nd} 1090 2125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2155 0 0 {name=Nd l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2125 0 1 {name=l53 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1880 2155 0 0 {name=l54 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1920 2185 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 2155 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Nd: hv nMOS sink diode, 8 um / 1 um at 20 uA} 1990 2125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2375 0 0 {name=Npp l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2345 0 1 {name=l57 sig_type=std_logic lab=pbp}
C {lab_pin.sym} 80 2375 0 0 {name=l58 sig_type=std_logic lab=kd}
C {lab_pin.sym} 120 2405 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2375 0 1 {name=l60 sig_type=std_logic lab=vss}
T {Npp: copy of Nd, 20 uA out of pbp through Rpp: pbp = inp - 1.0 V, 0.5 V at slow, 0.2 V of overdrive} 190 2345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2375 0 0 {name=Npn l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2345 0 1 {name=l61 sig_type=std_logic lab=pbn}
C {lab_pin.sym} 980 2375 0 0 {name=l62 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1020 2405 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2375 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Npn: as Npp, out of pbn} 1090 2345 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 2375 0 0 {name=Rop w=0.5e-6 l=101.90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 2345 0 0 {name=l65 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1900 2405 0 0 {name=l66 sig_type=std_logic lab=inp}
T {Rop: 52.5 kohm rppd, the offset of the mission nMOS gate above its channel's DC, taken from the pin:} 1990 2345 0 0 0.25 0.25 {}
T {0.99 to 1.12 V over the corners; rppd for its 10% spread and small temperature coefficient, and no vdd in it (R23)} 1990 2367 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 2595 0 0 {name=Ron w=0.5e-6 l=101.90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2565 0 0 {name=l67 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 100 2625 0 0 {name=l68 sig_type=std_logic lab=inn}
T {Ron: as Rop} 190 2565 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 2595 0 0 {name=Rpp w=0.5e-6 l=101.90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2565 0 0 {name=l69 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1000 2625 0 0 {name=l70 sig_type=std_logic lab=pbp}
T {Rpp: as Rop, for the mission pMOS gate below its channel; the two 20 uA cancel at the pin} 1090 2565 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 2595 0 0 {name=Rpn w=0.5e-6 l=101.90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 2565 0 0 {name=l71 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1900 2625 0 0 {name=l72 sig_type=std_logic lab=pbn}
T {Rpn: as Rpp} 1990 2565 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 2815 0 0 {name=Rgnp w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2785 0 0 {name=l73 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 100 2845 0 0 {name=l74 sig_type=std_logic lab=gnp}
T {Rgnp: 20 kohm rppd into the mission nMOS gate: above 1 GHz the gate follows its channel through Cgs and} 190 2785 0 0 0.25 0.25 {}
T {Cgd, so its capacitance leaves the line and its Vgs stays at the offset through the swing (RF-switch practice)} 190 2807 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 2815 0 0 {name=Rgnn w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2785 0 0 {name=l75 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 1000 2845 0 0 {name=l76 sig_type=std_logic lab=gnn}
T {Rgnn: as Rgnp} 1090 2785 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1900 2815 0 0 {name=Rgpp w=0.5e-6 l=67.54e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 2785 0 0 {name=l77 sig_type=std_logic lab=pbp}
C {lab_pin.sym} 1900 2845 0 0 {name=l78 sig_type=std_logic lab=gpp}
T {Rgpp: 200 kohm rhigh into the mission pMOS gate: its 15 fF of gate needs ten times Rgnp so that the gate} 1990 2785 0 0 0.25 0.25 {}
T {holds its jump through a bit while pbp follows the pin (20 kohm left 1.25 V on it at slow in stress64).} 1990 2807 0 0 0.25 0.25 {}
T {rhigh for its small body capacitance: 200 kohm of rppd, five times the area, lifted this pMOS by 62 to 119 mV} 1990 2829 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 3035 0 0 {name=Rgpn w=0.5e-6 l=67.54e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 3005 0 0 {name=l79 sig_type=std_logic lab=pbn}
C {lab_pin.sym} 100 3065 0 0 {name=l80 sig_type=std_logic lab=gpn}
T {Rgpn: as Rgpp} 190 3005 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3035 0 0 {name=Sonp l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3005 0 1 {name=l81 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 980 3035 0 0 {name=l82 sig_type=std_logic lab=en3}
C {lab_pin.sym} 1020 3065 0 1 {name=l83 sig_type=std_logic lab=vml}
C {lab_pin.sym} 1020 3035 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Sonp: hv switch, nbp to vml in test mode (mission nMOS off); takes Pnp's 20 uA} 1090 3005 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 3035 0 0 {name=Sonn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 3005 0 1 {name=l85 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 1880 3035 0 0 {name=l86 sig_type=std_logic lab=en3}
C {lab_pin.sym} 1920 3065 0 1 {name=l87 sig_type=std_logic lab=vml}
C {lab_pin.sym} 1920 3035 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Sonn: as Sonp} 1990 3005 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3255 0 0 {name=Sopp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3225 0 1 {name=l89 sig_type=std_logic lab=pbp}
C {lab_pin.sym} 80 3255 0 0 {name=l90 sig_type=std_logic lab=en3b}
C {lab_pin.sym} 120 3285 0 1 {name=l91 sig_type=std_logic lab=vmh}
C {lab_pin.sym} 120 3255 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {Sopp: hv switch, pbp to vmh in test mode (mission pMOS off); supplies Npp's 20 uA} 190 3225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3255 0 0 {name=Sopn l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3225 0 1 {name=l93 sig_type=std_logic lab=pbn}
C {lab_pin.sym} 980 3255 0 0 {name=l94 sig_type=std_logic lab=en3b}
C {lab_pin.sym} 1020 3285 0 1 {name=l95 sig_type=std_logic lab=vmh}
C {lab_pin.sym} 1020 3255 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {Sopn: as Sopp} 1090 3225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3255 0 0 {name=Tmnp l=0.13u w=5u ng=1 m=60 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 3225 0 1 {name=l97 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1880 3255 0 0 {name=l98 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 1920 3285 0 1 {name=l99 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1920 3255 0 1 {name=l100 sig_type=std_logic lab=vss}
T {Tmnp: mission nMOS, 60 fingers of 5 um (written per finger, as the gain cell's); its Vgs is the} 1990 3225 0 0 0.25 0.25 {}
T {offset through the swing. 50 fingers cost 0.36 dB at slow against a wire, 60 fingers 0.30 dB (ac, extracted cells)} 1990 3247 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3475 0 0 {name=Tmpp l=0.13u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3445 0 1 {name=l101 sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 3475 0 0 {name=l102 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 120 3505 0 1 {name=l103 sig_type=std_logic lab=gp}
C {lab_pin.sym} 120 3475 0 1 {name=l104 sig_type=std_logic lab=vg1}
T {Tmpp: mission pMOS, 10 um, well on vg1: keeps the path a transmission gate; the nMOS, whose Vgs follows} 190 3445 0 0 0.25 0.25 {}
T {the line, passes its high side; 40 um added 0.01 dB and cost 0.17 GHz at slow} 190 3467 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3475 0 0 {name=Tmnn l=0.13u w=5u ng=1 m=60 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3445 0 1 {name=l105 sig_type=std_logic lab=inn}
C {lab_pin.sym} 980 3475 0 0 {name=l106 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 1020 3505 0 1 {name=l107 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1020 3475 0 1 {name=l108 sig_type=std_logic lab=vss}
T {Tmnn: as Tmnp} 1090 3445 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 3475 0 0 {name=Tmpn l=0.13u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 3445 0 1 {name=l109 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1880 3475 0 0 {name=l110 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1920 3505 0 1 {name=l111 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1920 3475 0 1 {name=l112 sig_type=std_logic lab=vg1}
T {Tmpn: as Tmpp} 1990 3445 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3695 0 0 {name=Sp l=0.45u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3665 0 1 {name=l113 sig_type=std_logic lab=top}
C {lab_pin.sym} 80 3695 0 0 {name=l114 sig_type=std_logic lab=en4b}
C {lab_pin.sym} 120 3725 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 3695 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {Sp: hv pMOS, the divider's vdd path, shared by both sides: 8 mA at about 27 ohm (tt); open when te = 0,} 190 3665 0 0 0.25 0.25 {}
T {which saves about 8 mA} 190 3687 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 3695 0 0 {name=Rup w=11.5e-6 l=14.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3665 0 0 {name=l117 sig_type=std_logic lab=top}
C {lab_pin.sym} 1000 3725 0 0 {name=l118 sig_type=std_logic lab=dp}
T {Rup: 330 ohm rppd, w 11.5 um (5 mA at most): with Od off, Ru and Tt feed 3 mA into the line (vg1 + 0.15 V).} 1090 3665 0 0 0.25 0.25 {}
T {The divider levels are rppd ratios of vdd, against the rppd termination and ladder; no 1.2 V device (R11, R15)} 1090 3687 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 3695 0 0 {name=Run w=11.5e-6 l=14.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 3665 0 0 {name=l119 sig_type=std_logic lab=top}
C {lab_pin.sym} 1900 3725 0 0 {name=l120 sig_type=std_logic lab=dn}
T {Run: as Rup} 1990 3665 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 3915 0 0 {name=Rsp w=16e-6 l=10.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 3885 0 0 {name=l121 sig_type=std_logic lab=dp}
C {lab_pin.sym} 100 3945 0 0 {name=l122 sig_type=std_logic lab=odp}
T {Rsp: 170 ohm rppd, w 16 um (7 mA): with Od on, the line returns 3 mA (vg1 - 0.15 V). Rup, Rsp and Tt balance} 190 3885 0 0 0.25 0.25 {}
T {the line's mean at vg1 (0.51 vdd) against Tt, whose Ron is higher in the high state (testmode: -13.8 to +0.8 mV over the corners)} 190 3907 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 3915 0 0 {name=Rsn w=16e-6 l=10.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3885 0 0 {name=l123 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1000 3945 0 0 {name=l124 sig_type=std_logic lab=odn}
T {Rsn: as Rsp} 1090 3885 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 3915 0 0 {name=Odp l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 3885 0 1 {name=l125 sig_type=std_logic lab=odp}
C {lab_pin.sym} 1880 3915 0 0 {name=l126 sig_type=std_logic lab=prbsn}
C {lab_pin.sym} 1920 3945 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 3915 0 1 {name=l128 sig_type=std_logic lab=vss}
T {Odp: open-drain hv nMOS, sinks about 7 mA: 16 ohm at tt, 29 ohm at ss, 100 C and 1.14 V. Its gate (0.86 pF) is all} 1990 3885 0 0 0.25 0.25 {}
T {the logic's buffer drives, so vdd12 is never a sink. Driven by prbsn, so gp is high with prbsp} 1990 3907 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 4135 0 0 {name=Odn l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4105 0 1 {name=l129 sig_type=std_logic lab=odn}
C {lab_pin.sym} 80 4135 0 0 {name=l130 sig_type=std_logic lab=prbsp}
C {lab_pin.sym} 120 4165 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 4135 0 1 {name=l132 sig_type=std_logic lab=vss}
T {Odn: as Odp, driven by prbsp} 190 4105 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 4135 0 0 {name=Rkp w=1e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 4105 0 0 {name=l133 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1000 4165 0 0 {name=l134 sig_type=std_logic lab=vss}
T {Rkp: 20 kohm rppd keeper: dp has a DC path with Sp and Od off} 1090 4105 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 4135 0 0 {name=Rkn w=1e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 4105 0 0 {name=l135 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1900 4165 0 0 {name=l136 sig_type=std_logic lab=vss}
T {Rkn: as Rkp} 1990 4105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 4355 0 0 {name=Ttp l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4325 0 1 {name=l137 sig_type=std_logic lab=dp}
C {lab_pin.sym} 80 4355 0 0 {name=l138 sig_type=std_logic lab=en3}
C {lab_pin.sym} 120 4385 0 1 {name=l139 sig_type=std_logic lab=gp}
C {lab_pin.sym} 120 4355 0 1 {name=l140 sig_type=std_logic lab=vss}
T {Ttp: hv test gate, 80 um: about 36 ohm at tt in the 3 mA path, 53 fF on the line when off. 60 um left the line's mean} 190 4325 0 0 0.25 0.25 {}
T {12 to 25 mV low with vg1 at 0.505 vdd, and Rup and Rsp alone could not lift it without losing test-mode swing; 30 um left 0.98 Vpp} 190 4347 0 0 0.25 0.25 {}
T {of test-mode swing at slow, testmode row). An hv pMOS beside it would add capacitance and pass almost nothing at 1.5 V} 190 4369 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4355 0 0 {name=Ttn l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4325 0 1 {name=l141 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 4355 0 0 {name=l142 sig_type=std_logic lab=en3}
C {lab_pin.sym} 1020 4385 0 1 {name=l143 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1020 4355 0 1 {name=l144 sig_type=std_logic lab=vss}
T {Ttn: as Ttp} 1090 4325 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 4355 0 0 {name=Wgp model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 4325 0 0 {name=l145 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1900 4385 0 0 {name=l146 sig_type=std_logic lab=vss}
T {Wgp: line-side node, 20 fF} 1990 4325 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 4575 0 0 {name=Wgn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 4545 0 0 {name=l147 sig_type=std_logic lab=gn}
C {lab_pin.sym} 100 4605 0 0 {name=l148 sig_type=std_logic lab=vss}
T {Wgn: as Wgp} 190 4545 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 4575 0 0 {name=Wdp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 4545 0 0 {name=l149 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1000 4605 0 0 {name=l150 sig_type=std_logic lab=vss}
T {Wdp: divider node, 10 fF} 1090 4545 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1900 4575 0 0 {name=Wdn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 4545 0 0 {name=l151 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1900 4605 0 0 {name=l152 sig_type=std_logic lab=vss}
T {Wdn: as Wdp} 1990 4545 0 0 0.25 0.25 {}
