*-----------------------------------------------------------------
* hold_levels.spice  start guesses for the pinned hold point
*-----------------------------------------------------------------
* Started from zero, the operating point in hold fails to converge at
* slow_cold with the extracted core, and its fallback lands with the
* outputs at a rail. These guesses start Newton in hold. They are
* released after the first iterations and move no converged level.
.nodeset v(xdut.vbp)={vdd-0.6}    v(xdut.vbpc)={vdd-0.82}
.nodeset v(xdut.vbn)=0.49         v(xdut.vbnc)=0.7
.nodeset v(xdut.vcmi)={vdd-0.3}   v(xdut.vref1)={vdd-0.46}
.nodeset v(xdut.vbcm2)={vdd-0.62} v(xdut.vocm)={vdd/2}
.nodeset v(xdut.cm2)={vdd-0.62}   v(xdut.cmsense)={0.6*vdd}
.nodeset v(xdut.p1)=0             v(xdut.p1b)={vdd}
.nodeset v(xdut.p1e)=0            v(xdut.p1eb)={vdd}
.nodeset v(xdut.p2)={vdd}         v(xdut.p2b)=0
.nodeset v(xdut.xphase.sleep2)=0
.nodeset v(outp)={0.45*vdd}       v(outn)={0.45*vdd}
.nodeset v(o1p)={0.6*vdd}         v(o1n)={0.6*vdd}
