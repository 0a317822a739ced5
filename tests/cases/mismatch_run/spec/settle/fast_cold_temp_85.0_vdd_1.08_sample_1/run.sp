* run at ff, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs
.option seed=1 method=gear reltol=1e-4
.include cells.spice
.subckt wires sump sumn outp outn vss
.ends wires
