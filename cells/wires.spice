*-----------------------------------------------------------------
* wires.spice  estimated wire loads between blocks
*-----------------------------------------------------------------
* The kit's cparasitic is used so that the load follows the
* capacitor corner. Values are for a 150 um x 120 um floorplan with
* the phase lines running past every switch on Metal2. Nets inside
* the core take their loads from its extraction.

.subckt wires sump sumn outp outn p1 p1b p1e p1eb p2 p2b vss

*-- summing nodes --------------------------------------------------
xsump  sump  vss  cparasitic  c=20f
xsumn  sumn  vss  cparasitic  c=20f

*-- outputs to the next stage --------------------------------------
xoutp  outp  vss  cparasitic  c=60f
xoutn  outn  vss  cparasitic  c=60f

*-- phase lines ----------------------------------------------------
xp1    p1    vss  cparasitic  c=150f
xp1b   p1b   vss  cparasitic  c=150f
xp1e   p1e   vss  cparasitic  c=50f
xp1eb  p1eb  vss  cparasitic  c=50f
xp2    p2    vss  cparasitic  c=80f
xp2b   p2b   vss  cparasitic  c=80f

.ends wires
