sylhold model offset: held output at zero input, one mismatch sample
*-----------------------------------------------------------------
* offset.sp  untrimmed output offset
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

*-- both inputs at the common mode, 200 ohm per side ---------------
vinp    srcp  0     {vdd/2}
vinn    srcn  0     {vdd/2}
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

* Ten periods, because the output common mode still moves 20 mV
* after four at slow_cold and takes the offset with it.
tran 0.1n 1000n 0 0.2n
let vout = v(outp) - v(outn)
meas tran offset_v find vout at=995n
echo "offset_v = $&offset_v"
.endc
.end
