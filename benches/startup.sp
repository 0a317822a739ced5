sylhold startup: supply ramp from zero with the clock running
*-----------------------------------------------------------------
* startup.sp  start-up from a 1 us supply ramp
*-----------------------------------------------------------------
.include cells/core.spice
.include cells/sylhold.spice
.include benches/nextstage.spice

*-- supply ramp and reference --------------------------------------
vdd     vdd   0     pwl(0 0 1u {vdd})
vss     vss   0     0
vnext   vnext 0     {vdd}
ibias   vdd   iref  10u
vpd     pd    0     0

*-- clock, following the supply ------------------------------------
vtick   tick  0     pulse(0 1 50n 0.1n 0.1n 49.9n 100n)
eclk    clks  0     vol='v(tick) * v(vdd)'
rclk    clks  clk   50

*-- constant input of +0.3 V around half the supply ----------------
einp    srcp  0     vol='v(vdd)/2 + 0.15'
einn    srcn  0     vol='v(vdd)/2 - 0.15'
rinp    srcp  inp   200
rinn    srcn  inn   200

*-- device under test and next stage -------------------------------
xdut    inp inn outp outn clk iref pd vdd vss  sylhold
xnext   outp outn clk vnext vss  nextstage

.control
tran 0.5n 6u 0 1n
let vout = v(outp) - v(outn)
let vcom = (v(outp) + v(outn)) / 2
meas tran cm_final find vcom at=5990n

* Last hold whose sample is wrong, 40 ns into each hold
let last_bad = -1
let k = 0
while k < 60
  let at = k*100e-9 + 90e-9
  meas tran held find vout at=$&at
  meas tran common find vcom at=$&at
  if abs(held - 0.3) > 3e-3 or abs(common - cm_final) > 10e-3
    let last_bad = k
  end
  let k = k + 1
end
let startup_us = ((last_bad + 1)*100e-9 + 50e-9) * 1e6
echo "output common mode at the end $&cm_final V, last wrong sample $&last_bad"
echo "startup_us = $&startup_us"
.endc
.end
