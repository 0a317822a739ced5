*-----------------------------------------------------------------
* sylhold.spice  track-and-hold top level
*-----------------------------------------------------------------
.include wires.spice

.subckt sylhold inp inn outp outn clk iref pd vdd vss

*-- bias -----------------------------------------------------------
xbias  iref vbn vbnc vbp vbpc vcmi vref1 vbcm2 vocm vsense vclamp pd vdd vss  bias

*-- phases ---------------------------------------------------------
xphase clk p1 p1b p1e p1eb p2 p2b pd vdd vss  phasegen

*-- sampling network -----------------------------------------------
xsamp  inp inn sump sumn outp outn vcmi p1 p1b p1e p1eb p2 p2b pd vdd vss  sampler

*-- amplifier and common-mode loops --------------------------------
xcore  sump sumn outp outn o1p o1n cm1 cm2 cmsense vref1 vbcm2 vocm vsense
+      p1 p1b p2 p2b vbn vbnc vbp vbpc vclamp vcmi pd vdd vss  core

*-- estimated wire loads -------------------------------------------
xwire  sump sumn outp outn p1 p1b p1e p1eb p2 p2b vss  wires

.ends sylhold
