sylhold model track: input gate resistance and tracked capacitance against level
*-----------------------------------------------------------------
* track.sp  tracking path of the real sampler, held in track
*-----------------------------------------------------------------
.include cells/core.spice
.include cells/sylhold.spice
.include benches/nextstage.spice

* The lag across the input gate is a few millivolts.
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

*-- supply and reference -------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
vnext   vnext 0     {vdd}
ibias   vdd   iref  10u
vpd     pd    0     0

*-- clock held low, so the phase generator keeps track -------------
vclk    clks  0     0
rclk    clks  clk   50

*-- input ramps, both sides, straight from the source --------------
* Each side ramps 0.9 V at 10 V/us up, dwells, then ramps down. The
* gate carries the tracked capacitance's current, so R = lag / current
* and the tracked capacitance is current over the plate's slope, both
* at each instant. The dwells let a slow gate's plate reach the ends.
* The ramps pass +/-0.4 V, because a plate starts each track from its
* output and the input centre may lie 50 mV off half the supply.
.param vcm   = {vdd/2}
.param slope = 1e7
vx      x     0     pwl(0 -0.45 20n -0.45 110n 0.45 150n 0.45 240n -0.45 280n -0.45)
einp    srcp  0     vol='vcm + v(x)'
einn    srcn  0     vol='vcm - v(x)'
vsrcp   srcp  inp   0
vsrcn   srcn  inn   0

*-- device under test and next stage -------------------------------
xdut    inp inn outp outn clk iref pd vdd vss  sylhold
xnext   outp outn clk vnext vss  nextstage

*-- capacitor copies at the sizes of the simulated netlist ---------
* Their currents under the same ramp give the sampling, next-stage
* and output load capacitances at the corner.
.param cs_w = 32.6u  cs_l = 32.6u  next_w = 18.25u  next_l = 18.25u
.param load_w = 22.5u  load_l = 22.5u
vcsc    csc   srcp  0
xcsc    csc   0     cap_cmim  w={cs_w}    l={cs_l}
vnextc  nextc srcp  0
xnextc  nextc 0     cap_cmim  w={next_w}  l={next_l}
vloadc  loadc srcp  0
xloadc  loadc 0     cap_cmim  w={load_w}  l={load_l}

.include benches/nominal.ic

.control
* start cm2 at its replica level
tran 0.1n 1n
let start = v(xdut.vbcm2)[0]
alterparam cm2_start = $&start
reset

tran 0.05n 280n 0 0.1n
let level   = v(x)
let lag     = v(inp) - v(xdut.xsamp.botp)
let current = i(vsrcp)
let i_cs    = -i(vcsc)
let i_next  = -i(vnextc)
let i_load  = -i(vloadc)
set wr_singlescale
wrdata track_ramp.txt level lag current i_cs i_next i_load
echo "track ramps written"
.endc
.end
