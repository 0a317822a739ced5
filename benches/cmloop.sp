sylhold cmloop: common-mode loop gains in hold, Tian probes at cm1 and cm2
*-----------------------------------------------------------------
* cmloop.sp  common-mode phase margins in hold
*-----------------------------------------------------------------
.include cells/ota.spice
.include cells/cmfb.spice
.include benches/sylhold_open.spice
.include benches/nextstage.spice

*-----------------------------------------------------------------
* Core opened at cm1 and cm2
*-----------------------------------------------------------------
* Both loops can only be opened inside the core, so this testbench
* builds the core from the schematic ota and cmfb even once the core
* is drawn. cm1 is split into the trim gates (port cm1) and the cmfb
* diode (cm1d), cm2 into the output pmos gates (cm2g) and the output
* of the error amplifier (port cm2). The probes sit in here too.
.subckt core_open inp inn outp outn o1p o1n cm1 cm2 cmsense vref1 vbcm2 vocm vsense
+                 p1 p1b p2 p2b vbn vbnc vbp vbpc vclamp vcmi pd vdd vss
xota   inp inn outp outn o1p o1n cm1 cm2g p1 p1b
+      vbn vbnc vbp vbpc vclamp vcmi pd vdd vss                ota
xcmfb  o1p o1n cm1d outp outn cm2 cmsense vref1 vbcm2 vocm vsense p1 p1b p2 p2b
+      vbn vbp pd vdd vss                                      cmfb

*-- tian probes ----------------------------------------------------
vprb1  cm1   cm1d  dc 0 ac 0
iprb1  0     cm1d  dc 0 ac 0
vprb2  cm2g  cm2   dc 0 ac 0
iprb2  0     cm2   dc 0 ac 0
*-- estimated first-stage wire loads -------------------------------
* The schematic view lacks the loads that the extraction gives the
* drawn core, so the former estimate stands in.
xo1p   o1p   vss  cparasitic  c=15f
xo1n   o1n   vss  cparasitic  c=15f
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
xdut    inp inn outp outn clk iref pd vdd vss sump sump sumn sumn cm2 cmsense o1p o1n  sylhold_open
xnext   outp outn clk vnext vss  nextstage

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
save v(sump) v(sumn) v(cm2) v(cmsense) v(outp) v(outn) v(xdut.cm1) v(xdut.xcore.cm1d)
+    v(xdut.xcore.cm2g) v(xdut.xcore.xota.xa) v(xdut.xcore.xota.xb)
+    i(v.xdut.xcore.vprb1) i(v.xdut.xcore.vprb2)

*-- transient into a long hold -------------------------------------
tran 0.1n 1350n 0 0.2n
let last = length(time) - 1

* Kept in the constants plot, so later analyses can read them
setplot const
let hold_sump = tran1.v(sump)[tran1.last]
let hold_sumn = tran1.v(sumn)[tran1.last]
let hold_cm2  = tran1.v(cm2)[tran1.last]
let hold_sense = tran1.v(cmsense)[tran1.last]
let hold_xa   = tran1.v(xdut.xcore.xota.xa)[tran1.last]
let hold_xb   = tran1.v(xdut.xcore.xota.xb)[tran1.last]
let hold_ocm  = (tran1.v(outp)[tran1.last] + tran1.v(outn)[tran1.last]) / 2
let hold_cm1  = tran1.v(xdut.xcore.cm1d)[tran1.last]
setplot tran1
echo "hold levels: sump $&hold_sump sumn $&hold_sumn cm1 $&hold_cm1 cm2 $&hold_cm2 cmsense $&hold_sense V"
echo "hold levels: fvf nodes $&hold_xa and $&hold_xb, output common mode $&hold_ocm V"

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
let err_xa   = abs(v(xdut.xcore.xota.xa) - hold_xa)
let err_xb   = abs(v(xdut.xcore.xota.xb) - hold_xb)
let err_ocm  = abs((v(outp) + v(outn))/2 - hold_ocm)
let err_cm1  = abs(v(xdut.xcore.cm1d) - hold_cm1)
echo "operating point error at sump $&err_sump V, sumn $&err_sumn V"
echo "operating point error at the fvf nodes $&err_xa V and $&err_xb V"
echo "operating point error of the output common mode $&err_ocm V, at cm1 $&err_cm1 V"
setplot const
let op_bad = (op1.err_sump gt 0.01) + (op1.err_sumn gt 0.01) + (op1.err_xa gt 0.01)
+          + (op1.err_xb gt 0.01) + (op1.err_ocm gt 0.01)
setplot op1

*-- first-stage loop at cm1 ----------------------------------------
alter @v.xdut.xcore.vprb1[acmag] = 1
ac dec 40 1k 10g
let tv = -v(xdut.xcore.cm1d) / v(xdut.cm1)
alter @v.xdut.xcore.vprb1[acmag] = 0
alter @i.xdut.xcore.iprb1[acmag] = 1
ac dec 40 1k 10g
let ti = (1 + i(v.xdut.xcore.vprb1)) / (-i(v.xdut.xcore.vprb1))
alter @i.xdut.xcore.iprb1[acmag] = 0

* Return ratio from the two injections (Middlebrook, Tian):
* T = (Tv Ti - 1) / (Tv + Ti + 2)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)

*-- output loop at cm2 ---------------------------------------------
alter @v.xdut.xcore.vprb2[acmag] = 1
ac dec 40 1k 10g
let tv = -v(cm2) / v(xdut.xcore.cm2g)
alter @v.xdut.xcore.vprb2[acmag] = 0
alter @i.xdut.xcore.iprb2[acmag] = 1
ac dec 40 1k 10g
let ti = (1 + i(v.xdut.xcore.vprb2)) / (-i(v.xdut.xcore.vprb2))
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)

*-- margins of both loops ------------------------------------------
* The sweeps start at 1 kHz. Below that the gate leakage of the
* floating hold nodes shapes both loops, which no 50 ns hold can see,
* and the cm1 loop phase wraps through a leakage notch near 40 Hz.
* Crossings found by hand, interpolated in log frequency, so that
* no measure line prints a stray figure.
foreach loop ac2 ac4
  setplot $loop
  let tmag = mag(t)
  let tph  = 180/pi * cph(t)
  let ph_low = tph[0]
  let gain_low = db(tmag[0])
  let freq = real(frequency)
  let ltmag = ln(tmag)
  let n = length(freq)
  let ugf = -1
  let ph_ugf = 0
  let k = 0
  while k lt n - 1
    if ltmag[k] ge 0
      if ltmag[k+1] lt 0
        let x = ltmag[k] / (ltmag[k] - ltmag[k+1])
        let ugf = freq[k] * (freq[k+1]/freq[k])^x
        let ph_ugf = tph[k] + x*(tph[k+1] - tph[k])
        break
      end
    end
    let k = k + 1
  end
  let pm = 180 + ph_ugf
  * a margin is quoted within one turn of the phase
  if pm gt 180
    let pm = pm - 360
  end
  if pm le -180
    let pm = pm + 360
  end
  let ugf_mhz = ugf / 1e6
end

setplot const
let cm1_pm = ac2.pm
let cm2_pm = ac4.pm
let cm1_ugf = ac2.ugf_mhz
let cm2_ugf = ac4.ugf_mhz
let cm1_low = ac2.gain_low
let cm2_low = ac4.gain_low
let cm1_phlow = ac2.ph_low
let cm2_phlow = ac4.ph_low
echo "cm1 loop gain at 1 kHz $&cm1_low dB, phase $&cm1_phlow deg, unity gain at $&cm1_ugf MHz"
echo "cm2 loop gain at 1 kHz $&cm2_low dB, phase $&cm2_phlow deg, unity gain at $&cm2_ugf MHz"
let found = (ac2.ugf gt 0) * (ac4.ugf gt 0)
if op_bad gt 0
  echo "operating point is more than 10 mV from the hold levels, no figure"
else
  if found eq 0
    echo "a common-mode loop gain never falls through 1, no figure"
  else
    let pm = cm1_pm
    if cm2_pm lt cm1_pm
      let pm = cm2_pm
    end
    echo "cm1_pm_deg = $&cm1_pm"
    echo "cm2_pm_deg = $&cm2_pm"
    echo "pm_deg = $&pm"
  end
end
.endc
.end
