sylhold phases: phase generator delay and non-overlap gaps under the switch load
*-----------------------------------------------------------------
* phases.sp  clock-to-hold delay and least non-overlap gap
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

*-- full-scale input, alternating in sign at each start of track ---
.param vcm = {vdd/2}
vdiff   diff  0     pwl(0 0.5 100n 0.5 100.1n -0.5 200n -0.5 200.1n 0.5 300n 0.5 300.1n -0.5
+                         400n -0.5 400.1n 0.5)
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

* The first period is warm-up. Four holds and three tracks are read.
save clk xdut.p1 xdut.p1b xdut.p1e xdut.p1eb xdut.p2 xdut.p2b vdd
tran 0.1n 455n 0 0.02n
let half = mean(v(vdd)) / 2

let delay_ns = 0
let gap_ns = 100
let missing = 0
let early_min = 100
let hold_min = 100
let track_min = 100

*-- start of hold ---------------------------------------------------
foreach start 140n 240n 340n 440n
  let t_clk = 0
  let t_eb = 0
  let t_p1 = 0
  let t_p1b = 0
  let t_p2 = 0
  let t_p2b = 0
  meas tran t_clk  when v(clk)=$&half        rise=1 td=$start
  meas tran t_eb   when v(xdut.p1eb)=$&half  rise=1 td=$&t_clk
  meas tran t_p1   when v(xdut.p1)=$&half    fall=1 td=$&t_clk
  meas tran t_p1b  when v(xdut.p1b)=$&half   rise=1 td=$&t_clk
  meas tran t_p2   when v(xdut.p2)=$&half    rise=1 td=$&t_clk
  meas tran t_p2b  when v(xdut.p2b)=$&half   fall=1 td=$&t_clk
  let edges = vector(6)
  let edges[0] = t_clk
  let edges[1] = t_eb
  let edges[2] = t_p1
  let edges[3] = t_p1b
  let edges[4] = t_p2
  let edges[5] = t_p2b
  let late = edges - t_clk
  if vecmin(late[1,5]) <= 0 or vecmax(late) > 5e-9 or t_clk <= 0
    let missing = missing + 1
  end

  let track_off = t_p1
  let track_last = t_p1b
  if t_p1b < t_p1
    let track_off = t_p1b
    let track_last = t_p1
  end
  let hold_on = t_p2
  let hold_last = t_p2b
  if t_p2b < t_p2
    let hold_on = t_p2b
    let hold_last = t_p2
  end

  let delay = (hold_last - t_clk) * 1e9
  let early = (track_off - t_eb) * 1e9
  let hold = (hold_on - track_last) * 1e9
  echo "hold at $start: delay $&delay ns, early gap $&early ns, hold gap $&hold ns"
  if delay > delay_ns
    let delay_ns = delay
  end
  if early < early_min
    let early_min = early
  end
  if hold < hold_min
    let hold_min = hold
  end
end

*-- start of track --------------------------------------------------
foreach start 190n 290n 390n
  let t_clk = 0
  let t_eb = 0
  let t_p1 = 0
  let t_p1b = 0
  let t_p2 = 0
  let t_p2b = 0
  meas tran t_clk  when v(clk)=$&half        fall=1 td=$start
  meas tran t_p2   when v(xdut.p2)=$&half    fall=1 td=$&t_clk
  meas tran t_p2b  when v(xdut.p2b)=$&half   rise=1 td=$&t_clk
  meas tran t_eb   when v(xdut.p1eb)=$&half  fall=1 td=$&t_clk
  meas tran t_p1   when v(xdut.p1)=$&half    rise=1 td=$&t_clk
  meas tran t_p1b  when v(xdut.p1b)=$&half   fall=1 td=$&t_clk
  let edges = vector(6)
  let edges[0] = t_clk
  let edges[1] = t_eb
  let edges[2] = t_p1
  let edges[3] = t_p1b
  let edges[4] = t_p2
  let edges[5] = t_p2b
  let late = edges - t_clk
  if vecmin(late[1,5]) <= 0 or vecmax(late) > 5e-9 or t_clk <= 0
    let missing = missing + 1
  end

  let hold_last = t_p2
  if t_p2b > t_p2
    let hold_last = t_p2b
  end
  let track_on = t_eb
  if t_p1 < track_on
    let track_on = t_p1
  end
  if t_p1b < track_on
    let track_on = t_p1b
  end

  let track = (track_on - hold_last) * 1e9
  echo "track at $start: track gap $&track ns"
  if track < track_min
    let track_min = track
  end
end

let gap_ns = early_min
if hold_min < gap_ns
  let gap_ns = hold_min
end
if track_min < gap_ns
  let gap_ns = track_min
end
echo "least gaps: early $&early_min ns, hold $&hold_min ns, track $&track_min ns"

* A phase that never switches would leave an edge of an earlier
* period in place, so the figures are failed outright.
if missing > 0
  echo "$&missing clock edges without every phase switching within 5 ns, the phases are wrong"
  let delay_ns = 50
  let gap_ns = -1
end
echo "delay_ns = $&delay_ns"
echo "gap_ns = $&gap_ns"
.endc
.end
