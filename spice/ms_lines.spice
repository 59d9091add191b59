* MoorStack gate and drain lines: four lumped sections a side with half sections at the ends,
* Z0 = 50 ohm a side. Each gate tap carries a gain cell's input (Cgg 0.25 pF of M1 plus the bleed and
* wire, about 0.3 pF); Lg = Z0^2 C = 0.75 nH, cut-off 1 / (pi sqrt(Lg C)) = 21 GHz.
* Each drain tap carries M3's drain (about 0.1 pF off, more on) and is padded to about 0.3 pF with a
* 0.18 pF cap_cmim so that the drain line's delay per section matches the gate line's (15 ps): the
* cells' currents then add in phase at the output. Ld = 0.75 nH. The padding is the kit's MIM.
* Nodes: lp/ln the line inputs, t1p..t4p / t1n..t4n the taps, ep/en the far ends.

.subckt ms_gline lp ln t1p t2p t3p t4p t1n t2n t3n t4n ep en lg=1.2n
xl0p lp t1p ms_lind lval={lg/2}
xl1p t1p t2p ms_lind lval={lg}
xl2p t2p t3p ms_lind lval={lg}
xl3p t3p t4p ms_lind lval={lg}
xl4p t4p ep ms_lind lval={lg/2}
xl0n ln t1n ms_lind lval={lg/2}
xl1n t1n t2n ms_lind lval={lg}
xl2n t2n t3n ms_lind lval={lg}
xl3n t3n t4n ms_lind lval={lg}
xl4n t4n en ms_lind lval={lg/2}
.ends ms_gline

.subckt ms_dline bp bn t1p t2p t3p t4p t1n t2n t3n t4n op on vss ld=1.4n
xl0p bp t1p ms_lind lval={ld/2}
xl1p t1p t2p ms_lind lval={ld}
xl2p t2p t3p ms_lind lval={ld}
xl3p t3p t4p ms_lind lval={ld}
xl4p t4p op ms_lind lval={ld/2}
xl0n bn t1n ms_lind lval={ld/2}
xl1n t1n t2n ms_lind lval={ld}
xl2n t2n t3n ms_lind lval={ld}
xl3n t3n t4n ms_lind lval={ld}
xl4n t4n on ms_lind lval={ld/2}
* padding: 0.18 pF cap_cmim (11 um square) at each tap
xc1p t1p vss cap_cmim w=6e-6 l=6e-6 m=1
xc2p t2p vss cap_cmim w=6e-6 l=6e-6 m=1
xc3p t3p vss cap_cmim w=6e-6 l=6e-6 m=1
xc4p t4p vss cap_cmim w=6e-6 l=6e-6 m=1
xc1n t1n vss cap_cmim w=6e-6 l=6e-6 m=1
xc2n t2n vss cap_cmim w=6e-6 l=6e-6 m=1
xc3n t3n vss cap_cmim w=6e-6 l=6e-6 m=1
xc4n t4n vss cap_cmim w=6e-6 l=6e-6 m=1
.ends ms_dline
