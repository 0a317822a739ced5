noise groups case: schematic core, hierarchical
* A small core with one device of each group, under a bench's
* opened top level, as the noise testbench builds it.
.subckt ota inp inn outp outn o1p o1n cm2 vdd vss
xm1     o1p   inp   xa    vss  sg13_lv_nmos  w=1u l=1u
xm2n    outp  o1p   np2   vss  sg13_lv_nmos  w=1u l=1u
xm2p    outp  cm2   vdd   vdd  sg13_lv_pmos  w=1u l=1u
xrz     o1p   rc    vss        rppd          w=1u l=1u
.ends ota
.subckt cmfb o1p o1n cm1 cm2 vdd vss
xms     cmx   o1p   tp    vss  sg13_lv_nmos  w=1u l=1u
xmcd    cm1   cm1   vdd   vdd  sg13_lv_pmos  w=1u l=1u
.ends cmfb
.subckt core inp inn outp outn o1p o1n cm1 cm2 vdd vss
xota    inp inn outp outn o1p o1n cm2 vdd vss  ota
xcmfb   o1p o1n cm1 cm2 vdd vss  cmfb
.ends core
.subckt core_open inp inn outp outn o1p o1n cm1 cm2 vdd vss
xcore   inp inn outp outn o1p o1n cm1 cm2 vdd vss  core
.ends core_open
.subckt top sump sumn outp outn vdd vss
xcore   sump sumn outp outn o1p o1n cm1 cm2 vdd vss  core_open
xsw     sump  p1    vcmi  vdd  sg13_lv_pmos  w=1u l=1u
.ends top
xdut    sump sumn outp outn vdd 0  top
.control
xnot_an_instance here
.endc
.end
