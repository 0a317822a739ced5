sylhold function: held output against a six-level input staircase
*-----------------------------------------------------------------
* function.sp  held samples against input levels
*-----------------------------------------------------------------
.include cells/core.spice
.include cells/sylhold.spice
.include benches/nextstage.spice

*-- supply and reference -------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
vnext   vnext 0     {vdd}
ibias   vdd   iref  10u
vpd     pd    0     0

*-- clock, 0.1 ns edges through the driver's 50 ohm ----------------
vclk    clks  0     pulse(0 {vdd} 50n 0.1n 0.1n 49.9n 100n)
rclk    clks  clk   50

*-- input staircase, 200 ohm per side ------------------------------
* Three warm-up periods at zero, then one level per period, changed
* at the start of track.
.param vcm = {vdd/2}
vdiff   diff  0     pwl(0 0 300n 0 300.1n -0.5 400n -0.5 400.1n -0.3 500n -0.3 500.1n -0.1
+                         600n -0.1 600.1n 0.1 700n 0.1 700.1n 0.3 800n 0.3 800.1n 0.5)
einp    srcp  0     vol='vcm + v(diff)/2'
einn    srcn  0     vol='vcm - v(diff)/2'
rinp    srcp  inp   200
rinn    srcn  inn   200

*-- device under test ----------------------------------------------
xdut    inp inn outp outn clk iref pd vdd vss  sylhold

*-- next stage -----------------------------------------------------
xnext   outp outn clk vnext vss  nextstage

*-- initial conditions at nominal levels ---------------------------
.include benches/nominal.ic

.control
* start cm2 at its replica level
tran 0.1n 1n
let start = v(xdut.vbcm2)[0]
alterparam cm2_start = $&start
reset

tran 0.1n 900n 0 0.2n
let vout = v(outp) - v(outn)
let worst = 0
let k = 0
foreach level -0.5 -0.3 -0.1 0.1 0.3 0.5
  let at = 390e-9 + k*100e-9
  meas tran held find vout at=$&at
  let err = abs(held - $level)
  echo "sample $&k level $level V held $&held V"
  if err > worst
    let worst = err
  end
  let k = k + 1
end
let error_mv = worst*1000
echo "error_mv = $&error_mv"
.endc
.end
