v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms_dterm: drain-line back termination} -600 -200 0 0 0.3 0.3 {}
T {The centre is AC-coupled to vdd, so the termination burns no DC power and the chokes alone feed the stack.} -600 -175 0 0 0.3 0.3 {}
T {vss is only the substrate under the resistors and the capacitor's bottom-plate well.} -600 -150 0 0 0.3 0.3 {}
C {iopin.sym} -600 -60 0 0 {name=p1 lab=lp}
C {iopin.sym} -600 -30 0 0 {name=p2 lab=ln}
C {iopin.sym} -600 0 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 30 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 100 140 0 0 {name=Rtp w=10e-6 l=1.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 110 0 0 {name=l1 sig_type=std_logic lab=lp}
C {lab_pin.sym} 100 170 0 0 {name=l2 sig_type=std_logic lab=c}
T {Rtp: 50 ohm rppd, w 10 um, l 1.655 um (the kit's expression gives 50.0 ohm)} 190 110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 140 0 0 {name=Rtn w=10e-6 l=1.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 110 0 0 {name=l3 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1000 170 0 0 {name=l4 sig_type=std_logic lab=c}
T {Rtn: as Rtp} 1090 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 140 0 0 {name=Cc model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1900 110 0 0 {name=l5 sig_type=std_logic lab=c}
C {lab_pin.sym} 1900 170 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {Cc: 10 pF cmim (2 x 58 um square) to vdd: the common mode sees 50 ohm above about 300 MHz,} 1990 110 0 0 0.25 0.25 {}
T {nothing at DC; |Z| 2 ohm at 8 GHz} 1990 132 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 360 0 0 {name=Wc model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 330 0 0 {name=l7 sig_type=std_logic lab=c}
C {lab_pin.sym} 100 390 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Wc: centre node wire, 20 fF} 190 330 0 0 0.25 0.25 {}
