v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms_gterm: gate-line termination} -600 -200 0 0 0.3 0.3 {}
T {The differential mode sees 100 ohm with no coupling capacitor in its path.} -600 -175 0 0 0.3 0.3 {}
C {iopin.sym} -600 -35 0 0 {name=p1 lab=lp}
C {iopin.sym} -600 -5 0 0 {name=p2 lab=ln}
C {iopin.sym} -600 25 0 0 {name=p3 lab=c}
C {iopin.sym} -600 55 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 100 165 0 0 {name=Rtp w=10e-6 l=1.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 135 0 0 {name=l1 sig_type=std_logic lab=lp}
C {lab_pin.sym} 100 195 0 0 {name=l2 sig_type=std_logic lab=c}
T {Rtp: 50 ohm rppd, w 10 um, l 1.655 um: R = 70e-6/w + 260 l/(w + 6 nm) (the kit's expression)} 190 135 0 0 0.25 0.25 {}
T {gives 50.0 ohm; 0.2 mA/um at 1 V peak is far below the rating} 190 157 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 165 0 0 {name=Rtn w=10e-6 l=1.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 135 0 0 {name=l3 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1000 195 0 0 {name=l4 sig_type=std_logic lab=c}
T {Rtn: as Rtp} 1090 135 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 165 0 0 {name=Cc model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1900 135 0 0 {name=l5 sig_type=std_logic lab=c}
C {lab_pin.sym} 1900 195 0 0 {name=l6 sig_type=std_logic lab=vss}
T {Cc: 10 pF cmim (2 x 58 um square): the centre is an AC ground above 100 MHz, |Z| 2 ohm at 8 GHz; ms_gbuf holds its DC} 1990 135 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 385 0 0 {name=Wc model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 355 0 0 {name=l9 sig_type=std_logic lab=c}
C {lab_pin.sym} 1000 415 0 0 {name=l10 sig_type=std_logic lab=vss}
T {Wc: centre node wire, 20 fF} 1090 355 0 0 0.25 0.25 {}
