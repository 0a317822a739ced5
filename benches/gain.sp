sylhold gain: OTA DC gain from long holds at three input levels
*-----------------------------------------------------------------
* gain.sp  DC gain in hold of the real circuit
*-----------------------------------------------------------------
.include cells/core.spice
.include cells/sylhold.spice
.include benches/nextstage.spice

* The summing-node difference is a fraction of a millivolt.
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

*-- supply and reference -------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
vnext   vnext 0     {vdd}
ibias   vdd   iref  10u

*-- clock: two periods, then three holds of 300 ns -----------------
vclk    clks  0     pwl(0 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd}
+                         200n {vdd} 200.1n 0 250n 0 250.1n {vdd} 550n {vdd} 550.1n 0
+                         600n 0 600.1n {vdd} 900n {vdd} 900.1n 0 950n 0 950.1n {vdd})
rclk    clks  clk   50

*-- input levels -0.4, 0 and +0.4 V, 200 ohm per side --------------
.param vcm = {vdd/2}
vdiff   diff  0     pwl(0 0.4 200n 0.4 200.1n -0.4 550n -0.4 550.1n 0 900n 0 900.1n 0.4)
einp    srcp  0     vol='vcm + v(diff)/2'
einn    srcn  0     vol='vcm - v(diff)/2'
rinp    srcp  inp   200
rinn    srcn  inn   200

*-- device under test and next stage -------------------------------
xdut    inp inn outp outn clk iref vdd vss  sylhold
xnext   outp outn clk vnext vss  nextstage

.include benches/nominal.ic

.control
* start cm2 at its replica level
tran 0.1n 1n
let start = v(xdut.vbcm2)[0]
alterparam cm2_start = $&start
reset

tran 0.2n 1250n 0 1n
let vsum = v(xdut.sump) - v(xdut.sumn)
let vout = v(outp) - v(outn)
meas tran out_low  find vout at=545n
meas tran out_mid  find vout at=895n
meas tran out_high find vout at=1245n
meas tran sum_low  find vsum at=545n
meas tran sum_mid  find vsum at=895n
meas tran sum_high find vsum at=1245n

* Gain over each half of the range, the lower one counts
let gain_lower = abs((out_mid - out_low) / (sum_mid - sum_low))
let gain_upper = abs((out_high - out_mid) / (sum_high - sum_mid))
let gain_min = gain_lower
if gain_upper < gain_lower
  let gain_min = gain_upper
end
let gain_lower_db = db(gain_lower)
let gain_upper_db = db(gain_upper)
echo "gain over the lower half $&gain_lower_db dB, upper half $&gain_upper_db dB"
let gain_db = db(gain_min)
echo "gain_db = $&gain_db"
.endc
.end
