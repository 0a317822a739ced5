*-----------------------------------------------------------------
* core.spice  ota and common-mode loops, drawn level
*-----------------------------------------------------------------
.include ota.spice
.include cmfb.spice

.subckt core inp inn outp outn o1p o1n cm1 cm2 cmsense vref1 vbcm2 vocm vsense
+            p1 p1b p2 p2b vbn vbnc vbp vbpc vclamp vcmi pd vdd vss

xota   inp inn outp outn o1p o1n cm1 cm2 p1 p1b
+      vbn vbnc vbp vbpc vclamp vcmi pd vdd vss                ota
xcmfb  o1p o1n cm1 outp outn cm2 cmsense vref1 vbcm2 vocm vsense p1 p1b p2 p2b
+      vbn vbp pd vdd vss                                      cmfb

.ends core
