sylhold settle: full-scale steps of both signs, then long holds
*-----------------------------------------------------------------
* settle.sp  settling time to 1 mV after a full-scale step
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

*-- clock: four periods, then two holds of 150 ns ------------------
vclk    clks  0     pwl(0 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd}
+                         200n {vdd} 200.1n 0 250n 0 250.1n {vdd} 300n {vdd} 300.1n 0
+                         350n 0 350.1n {vdd} 400n {vdd} 400.1n 0 450n 0 450.1n {vdd}
+                         600n {vdd} 600.1n 0 650n 0 650.1n {vdd})
rclk    clks  clk   50

*-- full-scale input, alternating in sign each period --------------
* cm_offset moves the input common mode for the crossing runs
.param cm_offset = 0
.param vcm = {vdd/2+cm_offset}
vdiff   diff  0     pwl(0 0.5 100n 0.5 100.1n -0.5 200n -0.5 200.1n 0.5 300n 0.5 300.1n -0.5
+                         400n -0.5 400.1n 0.5 600n 0.5 600.1n -0.5)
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

tran 0.1n 800n 0 0.05n
let vout = v(outp) - v(outn)
let t = time

* waveform for the datasheet plot
set wr_singlescale
wrdata settle_wave.txt vout

* Final values from the long holds, one for each sign
meas tran final_pos find vout at=595n
meas tran final_neg find vout at=795n

* Last exit from the 1 mV band in the measured holds
let band = 1e-3
let out_pos = (abs(vout - final_pos) gt band) * (t ge 250n) * (t le 300n)
let out_neg = (abs(vout - final_neg) gt band) * (t ge 350n) * (t le 400n)
let settle_pos = (vecmax(out_pos * t) - 250.05n) * 1e9
let settle_neg = (vecmax(out_neg * t) - 350.05n) * 1e9
let settle_ns = settle_pos
if settle_neg > settle_pos
  let settle_ns = settle_neg
end
echo "settle rising hold $&settle_pos ns, falling hold $&settle_neg ns"

* An output stuck near zero or clipped settles early to a wrong value,
* so the two finals must span the full-scale input.
let span_err = abs(final_pos - final_neg - 1.0)
echo "final values $&final_pos V and $&final_neg V, span error $&span_err V"
if span_err > 3e-3
  echo "finals do not span 1.0 V within 3 mV, the held output is wrong"
  let settle_ns = 50
end
let settle_ok = settle_ns le 40
echo "settle_ns = $&settle_ns"
echo "settle_ok = $&settle_ok"

* Band margin: 1 mV less the largest error of any lobe after the last
* exit from the band, within the hold. A lobe starts where the error
* first changes sign after the exit. With no lobe the error at the
* end of the hold counts, and a hold that never enters the band gets
* that error too.
let errs_pos = vout - final_pos
let errs_neg = vout - final_neg
let exit_pos = settle_pos*1e-9 + 250.05n
let exit_neg = settle_neg*1e-9 + 350.05n
meas tran sign_pos find errs_pos at=$&exit_pos
meas tran sign_neg find errs_neg at=$&exit_neg
meas tran end_pos find errs_pos at=300n
meas tran end_neg find errs_neg at=400n
let lobe_pos = ((errs_pos * sign_pos) lt 0) * (t gt exit_pos) * (t le 300n)
let lobe_neg = ((errs_neg * sign_neg) lt 0) * (t gt exit_neg) * (t le 400n)
let start_pos = vecmin(t * lobe_pos + (1 - lobe_pos))
let start_neg = vecmin(t * lobe_neg + (1 - lobe_neg))
let tail_pos = vecmax(abs(errs_pos) * (t ge start_pos) * (t le 300n))
let tail_neg = vecmax(abs(errs_neg) * (t ge start_neg) * (t le 400n))
if start_pos gt 300n
  let tail_pos = abs(end_pos)
end
if start_neg gt 400n
  let tail_neg = abs(end_neg)
end
let tail = tail_pos
if tail_neg > tail_pos
  let tail = tail_neg
end
let band_margin_mv = (band - tail) * 1e3
if span_err > 3e-3
  let band_margin_mv = -1
end
let tail_pos_mv = tail_pos * 1e3
let tail_neg_mv = tail_neg * 1e3
echo "largest lobe after the last exit $&tail_pos_mv mV rising, $&tail_neg_mv mV falling"
echo "band_margin_mv = $&band_margin_mv"

* Output common mode 40 ns into each measured hold, against the end
* of the long hold of the same sign
let out_cm = (v(outp) + v(outn)) / 2
meas tran cm_pos       find out_cm at=290n
meas tran cm_neg       find out_cm at=390n
meas tran cm_final_pos find out_cm at=595n
meas tran cm_final_neg find out_cm at=795n
let ocm_pos_mv = abs(cm_pos - cm_final_pos) * 1e3
let ocm_neg_mv = abs(cm_neg - cm_final_neg) * 1e3
echo "output common mode $&cm_pos V and $&cm_neg V at 40 ns, $&cm_final_pos V and $&cm_final_neg V at the end of the long holds"
let ocm_mv = ocm_pos_mv
if ocm_neg_mv > ocm_pos_mv
  let ocm_mv = ocm_neg_mv
end
echo "ocm_mv = $&ocm_mv"

* Output common mode 40 ns into each measured hold, against vocm at
* the same instant
meas tran vocm_pos find v(xdut.vocm) at=290n
meas tran vocm_neg find v(xdut.vocm) at=390n
let level_pos_mv = abs(cm_pos - vocm_pos) * 1e3
let level_neg_mv = abs(cm_neg - vocm_neg) * 1e3
echo "vocm $&vocm_pos V and $&vocm_neg V at 40 ns into the measured holds"
let ocm_level_mv = level_pos_mv
if level_neg_mv > level_pos_mv
  let ocm_level_mv = level_neg_mv
end
echo "ocm_level_mv = $&ocm_level_mv"

* Output common mode against vocm from the time the differential
* output first comes within 10 mV of its final value to the end of
* each measured hold
let cm_err = abs(out_cm - v(xdut.vocm))
let err_abs_pos = abs(errs_pos)
let err_abs_neg = abs(errs_neg)
meas tran near_pos when err_abs_pos=10m fall=1 from=250.05n to=300n
meas tran near_neg when err_abs_neg=10m fall=1 from=350.05n to=400n
let excursion_pos = vecmax(cm_err * (t ge near_pos) * (t le 300n))
let excursion_neg = vecmax(cm_err * (t ge near_neg) * (t le 400n))
let near_pos_ns = (near_pos - 250.05n) * 1e9
let near_neg_ns = (near_neg - 350.05n) * 1e9
echo "within 10 mV at $&near_pos_ns ns rising, $&near_neg_ns ns falling"
echo "common mode from vocm after that $&excursion_pos V rising, $&excursion_neg V falling"
let cm_excursion_mv = excursion_pos * 1e3
if excursion_neg > excursion_pos
  let cm_excursion_mv = excursion_neg * 1e3
end
echo "cm_excursion_mv = $&cm_excursion_mv"
.endc
.end
