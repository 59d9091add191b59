* ==============================================================================================
* ms_lines.spice: gate and drain lines of lumped sections
* ==============================================================================================
* Four sections a side with half sections at the ends, Z0 = 50 ohm a side. Each tap carries one
* gain cell (gate tap about 0.3 pF with M1's Miller part, drain tap M3's drain and Cf3), so
* Lg = 1.1 nH and Ld = 1.2 nH (sweeps of bench ac at slow, 0.9 to 1.3 nH). The drain taps need no padding:
* Cf3's bottom plate in the cell loads them as the padding did. The inductors are ms_lind (Q 10).

.subckt ms_gline lp ln t1p t2p t3p t4p t1n t2n t3n t4n ep en lg=1.1n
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

.subckt ms_dline bp bn t1p t2p t3p t4p t1n t2n t3n t4n op on vss ld=1.2n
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
.ends ms_dline
