sylhold gain: OTA DC gain from long holds over the full output range
*-----------------------------------------------------------------
* gain.sp  DC gain in hold of the real circuit
*-----------------------------------------------------------------
.include cells/core.spice
.include cells/sylhold.spice
.include cells/bias.spice
.include cells/phasegen.spice
.include cells/sampler.spice
.include benches/nextstage.spice

* The summing-node difference is a fraction of a millivolt.
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

*-- supply and reference -------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
vnext   vnext 0     {vdd}
ibias   vdd   iref  10u
vpd     pd    0     0

*-- clock: two periods, then seven holds of 300 ns ------------------
vclk    clks  0     pwl(0 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd}
+                         200n {vdd} 200.1n 0 250n 0 250.1n {vdd} 550n {vdd} 550.1n 0
+                         600n 0 600.1n {vdd} 900n {vdd} 900.1n 0 950n 0 950.1n {vdd}
+                         1250n {vdd} 1250.1n 0 1300n 0 1300.1n {vdd} 1600n {vdd} 1600.1n 0
+                         1650n 0 1650.1n {vdd} 1950n {vdd} 1950.1n 0 2000n 0 2000.1n {vdd}
+                         2300n {vdd} 2300.1n 0 2350n 0 2350.1n {vdd})
rclk    clks  clk   50

*-- input levels over full scale, 200 ohm per side -----------------
.param vcm = {vdd/2}
vdiff   diff  0     pwl(0 0.4 200n 0.4 200.1n -0.5 550n -0.5 550.1n -0.45 900n -0.45 900.1n -0.4
+                         1250n -0.4 1250.1n 0 1600n 0 1600.1n 0.4 1950n 0.4 1950.1n 0.45
+                         2300n 0.45 2300.1n 0.5)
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

tran 0.2n 2650n 0 1n
let vsum = v(xdut.sump) - v(xdut.sumn)
let vout = v(outp) - v(outn)

* Incremental gain over each segment of the range, the least counts.
* gain_min stays zero when no segment could be measured.
let gain_min = 0
let k = 0
foreach at 545n 895n 1245n 1595n 1945n 2295n 2645n
  meas tran out_now find vout at=$at
  meas tran sum_now find vsum at=$at
  if k gt 0
    let seg = abs((out_now - out_last) / (sum_now - sum_last))
    let seg_db = db(seg)
    echo "segment $&k ending $at: output $&out_last to $&out_now V, gain $&seg_db dB"
    if k eq 1
      let gain_min = seg
    end
    if seg lt gain_min
      let gain_min = seg
    end
  end
  let out_last = out_now
  let sum_last = sum_now
  let k = k + 1
end
if gain_min gt 0
  let gain_db = db(gain_min)
  echo "gain_db = $&gain_db"
else
  echo "no segment gain was measured, no figure"
end
.endc
.end
