sylhold power: supply power with a 1.9 MHz full-scale tone
*-----------------------------------------------------------------
* power.sp  supply power clocked at 10 MS/s
*-----------------------------------------------------------------
.include cells/core.spice
.include cells/sylhold.spice
.include benches/nextstage.spice

*-- supply and reference -------------------------------------------
* The reference current is drawn from vdd, so it is counted.
vdd     vdd   0     {vdd}
vss     vss   0     0
vnext   vnext 0     {vdd}
ibias   vdd   iref  10u
vpd     pd    0     0

*-- clock ----------------------------------------------------------
vclk    clks  0     pulse(0 {vdd} 50n 0.1n 0.1n 49.9n 100n)
rclk    clks  clk   50

*-- 1.9 MHz tone, 1 Vpp differential, 200 ohm per side ------------
.param vcm = {vdd/2}
vinp    srcp  0     sin({vcm} 0.25 1.9meg)
vinn    srcn  0     sin({vcm} -0.25 1.9meg)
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

tran 0.2n 1300n 0 0.5n
let supply_w = -v(vdd) * i(vdd)
meas tran supply_avg avg supply_w from=300n to=1300n
let power_mw = supply_avg * 1000
echo "power_mw = $&power_mw"
.endc
.end
