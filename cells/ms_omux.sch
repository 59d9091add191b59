v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms_omux: test-pin select, peak or baseline} -600 -1400 0 0 0.3 0.3 {}
T {tpin carries the meter (100 pF parallel 1 Mohm), driven by the ms_pdet followers through the selected gate.} -600 -1375 0 0 0.3 0.3 {}
T {Read the baseline first, because the pin then falls to the peak (up to 0.33 V at 1.8 Vpp) in about 20 ns,} -600 -1350 0 0 0.3 0.3 {}
T {while a rising step only slews at 4 mV/ns.} -600 -1325 0 0 0.3 0.3 {}
C {iopin.sym} -600 -1135 0 0 {name=p1 lab=vpk}
C {iopin.sym} -600 -1105 0 0 {name=p2 lab=vbase}
C {iopin.sym} -600 -1075 0 0 {name=p3 lab=tsel}
C {iopin.sym} -600 -1045 0 0 {name=p4 lab=tpin}
C {iopin.sym} -600 -1015 0 0 {name=p5 lab=vdd12}
C {iopin.sym} -600 -985 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -845 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -875 0 1 {name=l1 sig_type=std_logic lab=tselb}
C {lab_pin.sym} 80 -845 0 0 {name=l2 sig_type=std_logic lab=tsel}
C {lab_pin.sym} 120 -815 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -845 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MI1N, MI1P: select inverter on vdd12, 1 um and 2 um: drives 0.23 pF of gate} 190 -875 0 0 0.25 0.25 {}
T {(MKP + MBN) in under 1 ns; tsel itself drives MKN and MBP.} 190 -853 0 0 0.25 0.25 {}
T {MI1N has the cell's largest terminal voltage, Vgd 1.27 V at fast (1.26 V in stress64 at 3.465 V)} 190 -831 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -845 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -875 0 1 {name=l5 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 980 -845 0 0 {name=l6 sig_type=std_logic lab=tsel}
C {lab_pin.sym} 1020 -815 0 1 {name=l7 sig_type=std_logic lab=tselb}
C {lab_pin.sym} 1020 -845 0 1 {name=l8 sig_type=std_logic lab=vdd12}
T {MI1P: see MI1N} 1090 -875 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -625 0 0 {name=MKN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -655 0 1 {name=l9 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 80 -625 0 0 {name=l10 sig_type=std_logic lab=tsel}
C {lab_pin.sym} 120 -595 0 1 {name=l11 sig_type=std_logic lab=tpin}
C {lab_pin.sym} 120 -625 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MKN: peak gate (tsel = 1), nMOS half, 20 um / 0.13 um: serves the low vpk levels} 190 -655 0 0 0.25 0.25 {}
T {(down to 0.42 V at fast_hot, 2 Vpp)} 190 -633 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -625 0 0 {name=MKP l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -655 0 1 {name=l13 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 980 -625 0 0 {name=l14 sig_type=std_logic lab=tselb}
C {lab_pin.sym} 1020 -595 0 1 {name=l15 sig_type=std_logic lab=tpin}
C {lab_pin.sym} 1020 -625 0 1 {name=l16 sig_type=std_logic lab=vdd12}
T {MKP: peak gate, pMOS half, 16 fingers of 5 um / 0.13 um: about 100 ohm at 0.7 to 1.0 V.} 1090 -655 0 0 0.25 0.25 {}
T {MOP pulls the pin down with tau = 100 pF (1/gm + R_tg), about 20 ns: within 1 mV of the peak 41 to 164 ns after tsel rises} 1090 -633 0 0 0.25 0.25 {}
T {(testpin_block, five corners, 0.3 to 2 Vpp, schematic).} 1090 -611 0 0 0.25 0.25 {}
T {Charge injection: 0.2 pF of gate swings 1.2 V, 2.4 mV on 100 pF, gone within that settling} 1090 -589 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -405 0 0 {name=MBN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -435 0 1 {name=l17 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 80 -405 0 0 {name=l18 sig_type=std_logic lab=tselb}
C {lab_pin.sym} 120 -375 0 1 {name=l19 sig_type=std_logic lab=tpin}
C {lab_pin.sym} 120 -405 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MBN: baseline gate (tsel = 0), nMOS half, as MKN; both levels are read (design review R9)} 190 -435 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -405 0 0 {name=MBP l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -435 0 1 {name=l21 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 980 -405 0 0 {name=l22 sig_type=std_logic lab=tsel}
C {lab_pin.sym} 1020 -375 0 1 {name=l23 sig_type=std_logic lab=tpin}
C {lab_pin.sym} 1020 -405 0 1 {name=l24 sig_type=std_logic lab=vdd12}
T {MBP: baseline gate, pMOS half, as MKP (sets the 24 ns tail)} 1090 -435 0 0 0.25 0.25 {}
