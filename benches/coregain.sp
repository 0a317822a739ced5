sylhold coregain: DC gain of the core alone in flip-around hold
*-----------------------------------------------------------------
* coregain.sp  DC gain of the core over full scale
*-----------------------------------------------------------------
.include cells/core.spice
.include cells/bias.spice

* The summing-node difference is a fraction of a millivolt.
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

*-- supply and reference -------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
ibias   vdd   iref  10u
vpd     pd    0     0

*-- phases: two periods, then seven holds of 300 ns -----------------
* p1 is track and p2 hold, with 1 ns between them. Holds run from
* 50, 150, 250, 600, 950, 1300, 1650, 2000 and 2350 ns.
vp1     p1    0     pwl(0 {vdd} 50n {vdd} 50.1n 0 101n 0 101.1n {vdd} 150n {vdd} 150.1n 0
+                         201n 0 201.1n {vdd} 250n {vdd} 250.1n 0 551n 0 551.1n {vdd}
+                         600n {vdd} 600.1n 0 901n 0 901.1n {vdd} 950n {vdd} 950.1n 0
+                         1251n 0 1251.1n {vdd} 1300n {vdd} 1300.1n 0 1601n 0 1601.1n {vdd}
+                         1650n {vdd} 1650.1n 0 1951n 0 1951.1n {vdd} 2000n {vdd} 2000.1n 0
+                         2301n 0 2301.1n {vdd} 2350n {vdd} 2350.1n 0)
vp2     p2    0     pwl(0 0 51n 0 51.1n {vdd} 100n {vdd} 100.1n 0 151n 0 151.1n {vdd}
+                         200n {vdd} 200.1n 0 251n 0 251.1n {vdd} 550n {vdd} 550.1n 0
+                         601n 0 601.1n {vdd} 900n {vdd} 900.1n 0 951n 0 951.1n {vdd}
+                         1250n {vdd} 1250.1n 0 1301n 0 1301.1n {vdd} 1600n {vdd} 1600.1n 0
+                         1651n 0 1651.1n {vdd} 1950n {vdd} 1950.1n 0 2001n 0 2001.1n {vdd}
+                         2300n {vdd} 2300.1n 0 2351n 0 2351.1n {vdd})
ep1b    p1b   0     vol='v(vdd) - v(p1)'
ep2b    p2b   0     vol='v(vdd) - v(p2)'

*-- sampled levels over full scale -----------------------------------
.param vcm = {vdd/2}
vdiff   diff  0     pwl(0 0.4 200n 0.4 200.1n -0.5 550n -0.5 550.1n -0.45 900n -0.45 900.1n -0.4
+                         1250n -0.4 1250.1n 0 1600n 0 1600.1n 0.4 1950n 0.4 1950.1n 0.45
+                         2300n 0.45 2300.1n 0.5)
einp    srcp  0     vol='vcm + v(diff)/2'
einn    srcn  0     vol='vcm - v(diff)/2'

*-- flip-around capacitors, sized as in the sampler ----------------
* Each capacitor samples one input on its bottom plate in track and
* flips onto the opposite output in hold, so the held outp - outn
* equals the sampled difference.
xcsp    sumn  botp  cap_cmim  w=32.6u  l=32.6u
xcsn    sump  botn  cap_cmim  w=32.6u  l=32.6u

*-- ideal switches -------------------------------------------------
.model swideal sw vt={vdd/2} vh=0 ron=10 roff=1e13
sinp    botp  srcp  p1    0  swideal
sinn    botn  srcn  p1    0  swideal
stopp   sumn  vcmi  p1    0  swideal
stopn   sump  vcmi  p1    0  swideal
sflipp  botp  outp  p2    0  swideal
sflipn  botn  outn  p2    0  swideal
sshort  outp  outn  p1    0  swideal

*-- bias and core --------------------------------------------------
xbias   iref vbn vbnc vbp vbpc vcmi vref1 vbcm2 vocm vsense vclamp pd vdd vss  bias
xdut    sump sumn outp outn o1p o1n cm1 cm2 cmsense vref1 vbcm2 vocm vsense
+       p1 p1b p2 p2b vbn vbnc vbp vbpc vclamp vcmi pd vdd vss  core

* cm2 starts at the replica level read below, and cmsense, which has
* no dc path, on vsense
.param cm2_start = {vdd/2}
.ic v(cm2)={cm2_start}
.ic v(cmsense)={0.6*vdd}

.control
* start cm2 at its replica level
tran 0.1n 1n
let start = v(vbcm2)[0]
alterparam cm2_start = $&start
reset

tran 0.2n 2650n 0 1n
let vsum = v(sump) - v(sumn)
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
