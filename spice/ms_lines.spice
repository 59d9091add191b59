* ms_lines.spice: gate and drain lines of lumped sections
* ----------------------------------------------------------------------------------------------

*** Gate line
* Four sections with half sections at the ends, 50 ohm a side. Lg = 1.1 nH against a gate tap of about
* 0.3 pF (M1 with its Miller part), from sweeps of ac at slow over 0.9 to 1.3 nH.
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

*** Drain line
* Ld = 1.2 nH against M3's drain and Cf3. The taps need no padding, because Cf3's bottom plate in the
* cell loads them as the padding did.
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
