sylhold loop: differential loop gain in hold, Tian probes at the summing nodes
*-----------------------------------------------------------------
* loop.sp  differential phase margin and feedback factor in hold
*-----------------------------------------------------------------
.include cells/core.spice
.include benches/sylhold_open.spice
.include benches/nextstage.spice

*-----------------------------------------------------------------
* Core
*-----------------------------------------------------------------
* The loop opens at the summing nodes, outside the core, so the core
* stays whole and takes its drawn view once that is listed.
.subckt core_open inp inn outp outn o1p o1n cm1 cm2 cmsense vref1 vbcm2 vocm vsense
+                 p1 p1b p2 p2b vbn vbnc vbp vbpc vclamp vcmi pd vdd vss
xcore  inp inn outp outn o1p o1n cm1 cm2 cmsense vref1 vbcm2 vocm vsense
+      p1 p1b p2 p2b vbn vbnc vbp vbpc vclamp vcmi pd vdd vss  core
.ends core_open

*-----------------------------------------------------------------
* Bench
*-----------------------------------------------------------------

*-- supply and reference -------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
vnext   vnext 0     {vdd}
ibias   vdd   iref  10u
vpd     pd    0     0

*-- clock: ten periods, then hold from 1050 ns --------------------
* The dc value puts the operating point and the ac analysis in hold.
* Ten periods are needed because from the nominal start levels the
* output common mode is still 0.15 V low after three at slow_cold.
vclk    clks  0     dc {vdd} pwl(0 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0 150n 0
+                         150.1n {vdd} 200n {vdd} 200.1n 0 250n 0 250.1n {vdd} 300n {vdd}
+                         300.1n 0 350n 0 350.1n {vdd} 400n {vdd} 400.1n 0 450n 0
+                         450.1n {vdd} 500n {vdd} 500.1n 0 550n 0 550.1n {vdd} 600n {vdd}
+                         600.1n 0 650n 0 650.1n {vdd} 700n {vdd} 700.1n 0 750n 0
+                         750.1n {vdd} 800n {vdd} 800.1n 0 850n 0 850.1n {vdd} 900n {vdd}
+                         900.1n 0 950n 0 950.1n {vdd} 1000n {vdd} 1000.1n 0 1050n 0
+                         1050.1n {vdd})
rclk    clks  clk   50

*-- input at the common mode, 200 ohm per side ---------------------
vinp    srcp  0     {vdd/2}
vinn    srcn  0     {vdd/2}
rinp    srcp  inp   200
rinn    srcn  inn   200

*-- device under test and next stage -------------------------------
xdut    inp inn outp outn clk iref pd vdd vss sump sumpc sumn sumnc cm2 cmsense o1p o1n  sylhold_open
xnext   outp outn clk vnext vss  nextstage

*-- tian probes, injecting with opposite signs ----------------------
vprbp   sump  sumpc  dc 0 ac 0
vprbn   sumn  sumnc  dc 0 ac 0
iprbp   0     sumpc  dc 0 ac 0
iprbn   0     sumnc  dc 0 ac 0

*-- pins for the floating hold nodes -------------------------------
* cm2 is pinned by a servo on the output common mode, not at a fixed
* level, because with cm2 fixed the output common mode has no loop at
* dc and the operating point can land with the outputs at a rail.
* The series resistors keep the pins out of the transient and are
* lowered to 1 ohm for the operating point. The inductors hide the
* pins from every ac frequency of interest. They start at 1 nH and
* are raised to 1 GH after the transient, because at 1 GH their L/h
* stands over thirty decades above the series conductance and the
* transient stalls at vcmi or the bias node pf on a clock edge.
vpinp   pinp  0     dc 0
vpinn   pinn  0     dc 0
vref2   ref2  0     dc 0
vrefo   refo  0     dc 0
bpin2   pin2  0     v = v(ref2) + 10*((v(outp) + v(outn))/2 - v(refo))
rpinp   pinp  lpinp 1e15
rpinn   pinn  lpinn 1e15
rpin2   pin2  lpin2 1e15
lpinp   lpinp sump  1n
lpinn   lpinn sumn  1n
lpin2   lpin2 cm2   1n

*-- sensing node pin ------------------------------------------------
* cmsense has no dc path in hold, so it is pinned at its transient
* level the same way, while cm2 takes the servo.
vpins   pins  0     dc 0
rpins   pins  lpins 1e15
lpins   lpins cmsense 1n

*-- slow nodes -----------------------------------------------------
.include benches/nominal.ic
.include benches/hold_levels.spice

.control
save v(sump) v(sumn) v(sumpc) v(sumnc) v(cm2) v(cmsense) v(outp) v(outn)
+    v(o1p) v(o1n) v(xdut.cm1) i(vprbp) i(vprbn) i(vdd)

*-- transient into a long hold -------------------------------------
tran 0.1n 1350n 0 0.2n
let last = length(time) - 1

* Kept in the constants plot, so later analyses can read them
setplot const
let hold_sump = tran1.v(sump)[tran1.last]
let hold_sumn = tran1.v(sumn)[tran1.last]
let hold_cm2  = tran1.v(cm2)[tran1.last]
let hold_sense = tran1.v(cmsense)[tran1.last]
let hold_cm1  = tran1.v(xdut.cm1)[tran1.last]
let hold_o1cm = (tran1.v(o1p)[tran1.last] + tran1.v(o1n)[tran1.last]) / 2
let hold_ocm  = (tran1.v(outp)[tran1.last] + tran1.v(outn)[tran1.last]) / 2
let hold_od   = tran1.v(outp)[tran1.last] - tran1.v(outn)[tran1.last]
let hold_idd  = -tran1.i(vdd)[tran1.last]
setplot tran1
echo "hold levels: sump $&hold_sump sumn $&hold_sumn cm1 $&hold_cm1 cm2 $&hold_cm2 cmsense $&hold_sense V"
echo "hold levels: first-stage common mode $&hold_o1cm V, output common mode $&hold_ocm V"
echo "hold levels: supply current $&hold_idd A"

*-- operating point pinned at the hold levels ----------------------
alter vpinp dc = hold_sump
alter vpinn dc = hold_sumn
alter vref2 dc = hold_cm2
alter vpins dc = hold_sense
alter vrefo dc = hold_ocm
alter rpinp resistance = 1
alter rpinn resistance = 1
alter rpin2 resistance = 1
alter rpins resistance = 1
alter lpinp inductance = 1e9
alter lpinn inductance = 1e9
alter lpin2 inductance = 1e9
alter lpins inductance = 1e9
op
let err_sump = abs(v(sump) - hold_sump)
let err_sumn = abs(v(sumn) - hold_sumn)
let err_cm1  = abs(v(xdut.cm1) - hold_cm1)
let err_o1cm = abs((v(o1p) + v(o1n))/2 - hold_o1cm)
let err_ocm  = abs((v(outp) + v(outn))/2 - hold_ocm)
let err_od   = v(outp) - v(outn) - hold_od
let err_idd  = -i(vdd)/hold_idd - 1
echo "operating point error at sump $&err_sump V, sumn $&err_sumn V"
echo "operating point error at cm1 $&err_cm1 V, of the first-stage common mode $&err_o1cm V"
echo "operating point error of the output common mode $&err_ocm V"
echo "operating point error of the differential output $&err_od V"
echo "operating point error of the supply current $&err_idd"
setplot const
let op_bad = (op1.err_sump gt 0.01) + (op1.err_sumn gt 0.01) + (op1.err_cm1 gt 0.01)
+          + (op1.err_o1cm gt 0.01) + (op1.err_ocm gt 0.01) + (abs(op1.err_idd) gt 0.01)
setplot op1

*-- voltage injection ----------------------------------------------
alter @vprbp[acmag] = 0.5
alter @vprbn[acmag] = 0.5
alter @vprbn[acphase] = 180
ac dec 40 1k 10g
let tv = -(v(sumpc) - v(sumnc)) / (v(sump) - v(sumn))
let av = (v(outp) - v(outn)) / (v(sump) - v(sumn))

*-- current injection ----------------------------------------------
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 0.5
alter @iprbn[acmag] = 0.5
alter @iprbn[acphase] = 180
ac dec 40 1k 10g
let iprobe = i(vprbp) - i(vprbn)
let ti = (1 + iprobe) / (-iprobe)

*-- loop gain and margins ------------------------------------------
* Return ratio from the two injections (Middlebrook, Tian):
* T = (Tv Ti - 1) / (Tv + Ti + 2)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = mag(t)
let tph  = 180/pi * cph(t)

* loop gain for the datasheet plot
set wr_singlescale
let tdb = db(tmag)
wrdata loop_gain.txt tdb tph
let ph_low = tph[0]
let gain_low = db(tmag[0])
echo "loop gain at 1 kHz $&gain_low dB, phase $&ph_low deg"

*-- feedback factor ------------------------------------------------
* beta = |T| / |A| at 1 MHz, where A is the differential gain from the
* amplifier side of the summing nodes to the outputs under the voltage
* injection. Below a few hundred kHz the conductance at the floating
* hold nodes pulls the ratio down, and near the crossing the OTA's own
* poles lift it. 1 MHz lies in the flat part between.
let freq = real(frequency)
let ratio = tmag / mag(ac1.av)
let f_beta = 1e6
let kb = 0
while freq[kb+1] le f_beta
  let kb = kb + 1
end
let x = ln(f_beta/freq[kb]) / ln(freq[kb+1]/freq[kb])
let beta = ratio[kb] + x*(ratio[kb+1] - ratio[kb])
let beta_lo = ratio[kb-12]
let beta_hi = ratio[kb+12]
let f_lo = freq[kb-12] / 1e6
let f_hi = freq[kb+12] / 1e6
echo "feedback factor $&beta at 1 MHz, $&beta_lo at $&f_lo MHz, $&beta_hi at $&f_hi MHz"

* Crossings found by hand, interpolated in log frequency, so that
* no measure line prints a stray figure.
let ltmag = ln(tmag)
let n = length(freq)
let ugf = -1
let ph_ugf = 0
let f180 = -1
let mag180 = 0
let k = 0
while k lt n - 1
  if ugf lt 0
    if ltmag[k] ge 0
      if ltmag[k+1] lt 0
        let x = ltmag[k] / (ltmag[k] - ltmag[k+1])
        let ugf = freq[k] * (freq[k+1]/freq[k])^x
        let ph_ugf = tph[k] + x*(tph[k+1] - tph[k])
      end
    end
  end
  if f180 lt 0
    if tph[k] gt -180
      if tph[k+1] le -180
        let x = (tph[k] + 180) / (tph[k] - tph[k+1])
        let f180 = freq[k] * (freq[k+1]/freq[k])^x
        let mag180 = exp(ltmag[k] + x*(ltmag[k+1] - ltmag[k]))
      end
    end
  end
  let k = k + 1
end

if op_bad gt 0
  echo "operating point is more than 10 mV or 1 % of supply current from the hold levels, no figure"
else
  echo "beta = $&beta"
  if ugf lt 0
    echo "loop gain never falls through 1, no figure"
  else
    let pm = 180 + ph_ugf
    * a margin is quoted within one turn of the phase
    if pm gt 180
      let pm = pm - 360
    end
    if pm le -180
      let pm = pm + 360
    end
    let ugf_mhz = ugf / 1e6
    echo "pm_deg = $&pm"
    echo "ugf_mhz = $&ugf_mhz"
    if f180 gt 0
      let gm_db = -db(mag180)
      let f180_mhz = f180 / 1e6
      echo "gain margin $&gm_db dB at $&f180_mhz MHz"
    else
      echo "no phase crossing of -180 deg below 10 GHz, gain margin not found"
    end
  end
end
.endc
.end
