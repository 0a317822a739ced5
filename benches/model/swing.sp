sylhold model swing: held output, slew and phase timing
*-----------------------------------------------------------------
* swing.sp  long holds over the output range, two full-scale steps
*-----------------------------------------------------------------
.include cells/core.spice
.include cells/sylhold.spice
.include benches/nextstage.spice

* The static error is a fraction of a millivolt.
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

*-- supply and reference -------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
vnext   vnext 0     {vdd}
ibias   vdd   iref  10u
vpd     pd    0     0

*-- clock: two periods, four holds of 300 ns, one period, a hold ----
vclk    clks  0     pwl(0 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd}
+                         200n {vdd} 200.1n 0 250n 0 250.1n {vdd} 550n {vdd} 550.1n 0
+                         600n 0 600.1n {vdd} 900n {vdd} 900.1n 0 950n 0 950.1n {vdd}
+                         1250n {vdd} 1250.1n 0 1300n 0 1300.1n {vdd} 1600n {vdd} 1600.1n 0
+                         1650n 0 1650.1n {vdd} 1700n {vdd} 1700.1n 0 1750n 0 1750.1n {vdd})
rclk    clks  clk   50

*-- input levels -0.5, -0.25, 0, +0.25 and +0.5 V, 200 ohm per side
* Every hold starts from the output short, so the first and last
* long holds are full-scale steps of each sign. Each follows a hold
* at full scale of the other sign, as in the settling testbench,
* because the hold before moves the tail of the next step.
.param vcm = {vdd/2}
vdiff   diff  0     pwl(0 0.5 200n 0.5 200.1n -0.5 550n -0.5 550.1n -0.25 900n -0.25
+                         900.1n 0 1250n 0 1250.1n 0.25 1600n 0.25 1600.1n -0.5
+                         1700n -0.5 1700.1n 0.5)
einp    srcp  0     vol='vcm + v(diff)/2'
einn    srcn  0     vol='vcm - v(diff)/2'
rinp    srcp  inp   200
rinn    srcn  inn   200

*-- device under test and next stage -------------------------------
xdut    inp inn outp outn clk iref pd vdd vss  sylhold
xnext   outp outn clk vnext vss  nextstage

.include benches/nominal.ic

.control
* start cm2 at its replica level
tran 0.1n 1n
let start = v(xdut.vbcm2)[0]
alterparam cm2_start = $&start
reset

tran 0.1n 2050n 0 0.1n
let vout = v(outp) - v(outn)
let ocm  = (v(outp) + v(outn)) / 2
let clk  = v(clk)
let p1   = v(xdut.p1)
let p1eb = v(xdut.p1eb)
set wr_singlescale
wrdata swing_wave.txt vout ocm clk p1 p1eb
echo "swing waves written"
.endc
.end
