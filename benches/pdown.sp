sylhold pdown: power-down current and wake-up, pd asserted in track and in hold
*-----------------------------------------------------------------
* pdown.sp  power-down current and wake-up time
*-----------------------------------------------------------------
.include cells/core.spice
.include cells/sylhold.spice
.include benches/nextstage.spice

*-- supply ---------------------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
vnext   vnext 0     {vdd}

*-- chip's reference generator -------------------------------------
* A pmos mirror from a supply of its own, so that it saturates when
* the reference switch opens. viref counts the current into iref.
vgen    gen   0     {vdd}
igen    gref  0     10u
xmgd    gref  gref  gen   gen  sg13_lv_pmos  w=4u  l=2u
xmgo    gout  gref  gen   gen  sg13_lv_pmos  w=4u  l=2u
viref   gout  iref  0

*-- clock, running throughout --------------------------------------
vclk    clks  0     pulse(0 {vdd} 50n 0.1n 0.1n 49.9n 100n)
rclk    clks  clk   50

*-- power-down -----------------------------------------------------
* Asserted in track at 410 ns and released in hold at 1460 ns, then
* asserted in hold at 3060 ns and released in track at 4010 ns.
vpds    pds   0     pwl(0 0 410n 0 410.1n {vdd} 1460n {vdd} 1460.1n 0
+                         3060n 0 3060.1n {vdd} 4010n {vdd} 4010.1n 0)
rpd     pds   pd    50

*-- constant input of +0.3 V around half the supply ----------------
.param vcm = {vdd/2}
vinp    srcp  0     {vcm + 0.15}
vinn    srcn  0     {vcm - 0.15}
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

save v(outp) v(outn) v(pd) v(xdut.p1) v(xdut.p2) v(vdd) i(vdd) i(viref)
tran 0.5n 5500n 0 1n
let vout = v(outp) - v(outn)
let vcom = (v(outp) + v(outn)) / 2
let drawn = -i(vdd) + i(viref)

*-- current at the end of each power-down --------------------------
* Two whole clock periods, so the clock's share is counted. The two
* periods before them show whether the current has settled.
meas tran idd_track avg drawn from=1260n to=1460n
meas tran idd_hold  avg drawn from=3810n to=4010n
meas tran idd_early avg drawn from=1060n to=1260n
meas tran iref_run  avg i(viref) from=300n to=400n
let track_ua = idd_track * 1e6
let hold_ua = idd_hold * 1e6
let early_ua = idd_early * 1e6
let iref_ua = iref_run * 1e6
echo "current in power-down $&track_ua uA (asserted in track), $&hold_ua uA (asserted in hold)"
echo "current 200 ns earlier, asserted in track, $&early_ua uA"
echo "current into iref before power-down $&iref_ua uA"
let pd_current_ua = track_ua
if hold_ua > track_ua
  let pd_current_ua = hold_ua
end
echo "pd_current_ua = $&pd_current_ua"

*-- wake-up --------------------------------------------------------
* Held samples 40 ns into each hold after pd falls. The last sample of
* each run is its level in continuous operation, and the wake-up time
* runs to the first sample after which none is more than 1 mV off.
let wake = vector(2)
let release = vector(2)
let release[0] = 1460n
let release[1] = 4010n
let first = vector(2)
let first[0] = 15
let first[1] = 41
let last = vector(2)
let last[0] = 29
let last[1] = 54
let run = 0
while run < 2
  let k = last[run]
  let at = k*100e-9 + 90e-9
  meas tran level find vout at=$&at
  meas tran level_cm find vcom at=$&at
  let at = (k - 1)*100e-9 + 90e-9
  meas tran level_before find vout at=$&at
  let drift_mv = (level - level_before) * 1e3
  echo "run $&run: continuous level $&level V, common mode $&level_cm V, drift over the last period $&drift_mv mV"
  let last_bad = first[run] - 1
  let k = first[run]
  while k < last[run]
    let at = k*100e-9 + 90e-9
    meas tran held find vout at=$&at
    if abs(held - level) > 1e-3
      let last_bad = k
    end
    let k = k + 1
  end
  if abs(drift_mv) > 0.2
    echo "run $&run: the output still drifts at its end, so it never settles"
    let last_bad = last[run]
  end
  let wake[run] = ((last_bad + 1)*100e-9 + 90e-9 - release[run]) * 1e6
  let run = run + 1
end
let wake_track = wake[0]
let wake_hold = wake[1]
echo "wake-up $&wake_track us (asserted in track), $&wake_hold us (asserted in hold)"
let worst = wake_track
if wake_hold > wake_track
  let worst = wake_hold
end

*-- phases on release ----------------------------------------------
* p2 must stay low from shortly after pd rises to the first whole hold
* after pd falls, that hold must be as long as the last one of the
* run, and p1 and p2 must never be high together. A runt or an
* overlap voids the wake-up figure.
meas tran half find v(vdd) at=100n
let half = half / 2
let both = (v(xdut.p1) + v(xdut.p2) - abs(v(xdut.p1) - v(xdut.p2))) / 2
meas tran overlap max both from=20n to=5500n
meas tran idle_track max v(xdut.p2) from=420n to=1548n
meas tran idle_hold max v(xdut.p2) from=3070n to=4148n
meas tran first_track trig v(xdut.p2) val=$&half rise=1 td=1548n targ v(xdut.p2) val=$&half fall=1 td=1548n
meas tran last_track trig v(xdut.p2) val=$&half rise=1 td=2948n targ v(xdut.p2) val=$&half fall=1 td=2948n
meas tran first_hold trig v(xdut.p2) val=$&half rise=1 td=4148n targ v(xdut.p2) val=$&half fall=1 td=4148n
meas tran last_hold trig v(xdut.p2) val=$&half rise=1 td=5348n targ v(xdut.p2) val=$&half fall=1 td=5348n
let first_track_ns = first_track * 1e9
let first_hold_ns = first_hold * 1e9
let last_ns = last_hold * 1e9
echo "p2 while held and waking: peaks $&idle_track V and $&idle_hold V; both phases high at most $&overlap V"
echo "first hold after release $&first_track_ns ns and $&first_hold_ns ns, continuous $&last_ns ns"
let runt = (idle_track gt half) + (idle_hold gt half) + (overlap gt half)
let runt = runt + (abs(first_track - last_track) gt 0.5e-9) + (abs(first_hold - last_hold) gt 0.5e-9)
if runt > 0
  echo "a runt phase or an overlap on release, the wake-up figure is void"
  let worst = 10
end

* A failed measure leaves level or runt unset, and no figure is printed
let wakeup_us = worst + 0*level + 0*runt
echo "wakeup_us = $&wakeup_us"
.endc
.end
