* MoorStack gate and drain lines: four lumped sections a side with half sections at the ends,
* Z0 = 50 ohm a side. Planned from M1's Cgg of 0.25 pF plus the bleed and wire (about 0.3 pF a tap):
* Lg = Z0^2 C = 0.75 nH, cut-off 21 GHz, with 0.18 pF of cap_cmim padding on each drain tap to match
* the lines' delays. The first ac run at tt gave 5.2 GHz with those values: the taps carry more than
* planned (Miller part of Cgg, the common-mode network, M3's drain when on). Sweeps of benches/ac.sp at
* tt over Lg, Ld and the padding chose Lg = 1.2 nH, Ld = 1.4 nH and 0.054 pF of padding (6 um square
* cap_cmim): 7.9 GHz at tt (design notes, item 3). The padding is the kit's MIM.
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
* padding: 0.054 pF cap_cmim (6 um square) at each tap
xc1p t1p vss cap_cmim w=6e-6 l=6e-6 m=1
xc2p t2p vss cap_cmim w=6e-6 l=6e-6 m=1
xc3p t3p vss cap_cmim w=6e-6 l=6e-6 m=1
xc4p t4p vss cap_cmim w=6e-6 l=6e-6 m=1
xc1n t1n vss cap_cmim w=6e-6 l=6e-6 m=1
xc2n t2n vss cap_cmim w=6e-6 l=6e-6 m=1
xc3n t3n vss cap_cmim w=6e-6 l=6e-6 m=1
xc4n t4n vss cap_cmim w=6e-6 l=6e-6 m=1
.ends ms_dline
