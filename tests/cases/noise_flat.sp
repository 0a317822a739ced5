noise groups case: extracted core, flat with renumbered devices
.include cells.spice
.subckt core_open inp inn outp outn o1p o1n cm1 cm2 vdd vss
xcore   inp inn outp outn o1p o1n cm1 cm2 vdd vss  core
.ends core_open
.subckt top sump sumn outp outn vdd vss
xcore   sump sumn outp outn o1p o1n cm1 cm2 vdd vss  core_open
xsw     sump  p1    vcmi  vdd  sg13_lv_pmos  w=1u l=1u
.ends top
xdut    sump sumn outp outn vdd 0  top
.end
