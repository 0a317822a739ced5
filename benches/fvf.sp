sylhold fvf: local loop of FVF cell a at three operating points, and hold-start recovery
*-----------------------------------------------------------------
* fvf.sp  FVF loop phase margin and hold-start recovery
*-----------------------------------------------------------------
.include benches/ota_fvfbreak.spice
.include cells/cmfb.spice
.include benches/sylhold_open.spice
.include benches/nextstage.spice

*-----------------------------------------------------------------
* Core with shunt gate a brought out
*-----------------------------------------------------------------
* The FVF loop can only be opened inside the OTA, so this testbench
* builds the core from the schematic cmfb and the generated OTA copy
* whose shunt a takes its gate from ysa instead of the follower drain
* ya, even once the core is drawn. Instance names follow the core, so
* the OTA nodes are xdut.xcore.xota.NODE as usual.
.subckt core_open inp inn outp outn o1p o1n cm1 cm2 cmsense vref1 vbcm2 vocm vsense
+                 p1 p1b p2 p2b vbn vbnc vbp vbpc vclamp vcmi pd vdd vss
xota   inp inn outp outn o1p o1n cm1 cm2 p1 p1b
+      vbn vbnc vbp vbpc vclamp vcmi pd vdd vss ya ysa         ota_fvfbreak
xcmfb  o1p o1n cm1 outp outn cm2 cmsense vref1 vbcm2 vocm vsense p1 p1b p2 p2b
+      vbn vbp pd vdd vss                                      cmfb

*-- tian probe at shunt gate a -------------------------------------
vprb   ysa   ya    dc 0 ac 0
iprb   0     ya    dc 0 ac 0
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

*-- clock: ten periods, two full-scale holds of 100 ns, a quiet hold
* The dc value puts the operating points and the ac analyses in hold.
* Ten periods are needed because from the nominal start levels the
* output common mode is still 0.15 V low after three at slow_cold.
vclk    clks  0     dc {vdd} pwl(0 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0 150n 0
+                         150.1n {vdd} 200n {vdd} 200.1n 0 250n 0 250.1n {vdd} 300n {vdd}
+                         300.1n 0 350n 0 350.1n {vdd} 400n {vdd} 400.1n 0 450n 0
+                         450.1n {vdd} 500n {vdd} 500.1n 0 550n 0 550.1n {vdd} 600n {vdd}
+                         600.1n 0 650n 0 650.1n {vdd} 700n {vdd} 700.1n 0 750n 0
+                         750.1n {vdd} 800n {vdd} 800.1n 0 850n 0 850.1n {vdd} 900n {vdd}
+                         900.1n 0 950n 0 950.1n {vdd} 1000n {vdd} 1000.1n 0 1050n 0
+                         1050.1n {vdd} 1150n {vdd} 1150.1n 0 1200n 0 1200.1n {vdd} 1300n {vdd}
+                         1300.1n 0 1350n 0 1350.1n {vdd})
rclk    clks  clk   50

*-- input: +0.5 V, -0.5 V, then zero, 200 ohm per side --------------
.param vcm = {vdd/2}
vdiff   diff  0     pwl(0 0 1000n 0 1000.1n 0.5 1150n 0.5 1150.1n -0.5 1300n -0.5 1300.1n 0)
einp    srcp  0     vol='vcm + v(diff)/2'
einn    srcn  0     vol='vcm - v(diff)/2'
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
* lowered to 1 ohm for the operating points. The inductors hide the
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

*-- first-stage output pins for the offset points ------------------
* At the start of a hold the first-stage outputs are held by the
* Miller capacitors while the pair current is far from its balance.
* Pinning them keeps the pair of an offset point in saturation with
* that current, where alone the open stage would rail. The quiescent
* point is pinned at its transient levels too, because its operating
* point does not converge at fast_cold without them.
vpin1p  pin1p 0     dc 0
vpin1n  pin1n 0     dc 0
rpin1p  pin1p lpin1p 1e15
rpin1n  pin1n lpin1n 1e15
lpin1p  lpin1p o1p  1n
lpin1n  lpin1n o1n  1n

*-- solver -------------------------------------------------------
* At slow_cold the transient stalls on the track edge after the
* positive full-scale hold, at the fvf node, with the default gmin.
.option gmin=1e-15

*-- slow nodes -----------------------------------------------------
.include benches/nominal.ic
.include benches/hold_levels.spice

.control
save v(sump) v(sumn) v(cm2) v(cmsense) v(outp) v(outn) v(o1p) v(o1n)
+    v(xdut.xcore.ya) v(xdut.xcore.ysa) v(xdut.xcore.xota.xa) v(xdut.xcore.xota.xb)
+    i(v.xdut.xcore.vprb)

*-- transient: two full-scale hold starts, then a quiet hold -------
tran 0.1n 1650n 0 0.2n
let xa = v(xdut.xcore.xota.xa)
let xb = v(xdut.xcore.xota.xb)

* least shunt drain-source voltage in both full-scale holds
let fullscale = (time ge 1050n) * (time le 1150n) + (time ge 1200n) * (time le 1300n)
let vds_min = vecmin(xa * fullscale + 10 * (1 - fullscale))
let vds_min_b = vecmin(xb * fullscale + 10 * (1 - fullscale))
if vds_min_b lt vds_min
  let vds_min = vds_min_b
end

* recovery: last exit from 10 mV of the value at the end of the hold
let recovery = 0
foreach edge 1050e-9 1200e-9
  let window = (time ge $edge) * (time le $edge + 100e-9)
  let tail = (time ge $edge + 95e-9) * (time le $edge + 99.5e-9)
  foreach node xa xb
    let settled = mean({$node} * tail) / mean(tail)
    let outside = (abs({$node} - settled) gt 0.01) * window
    let late = vecmax(outside * time) - $edge
    if late gt recovery
      let recovery = late
    end
  end
end
let recovery_ns = recovery * 1e9
echo "hold start: least shunt drain-source voltage $&vds_min V, fvf recovery $&recovery_ns ns"

* Kept in the constants plot, so later analyses can read them
let last = length(time) - 1
setplot const
let hold_sump = tran1.v(sump)[tran1.last]
let hold_sumn = tran1.v(sumn)[tran1.last]
let hold_cm2  = tran1.v(cm2)[tran1.last]
let hold_sense = tran1.v(cmsense)[tran1.last]
let hold_xa   = tran1.xa[tran1.last]
let hold_xb   = tran1.xb[tran1.last]
let hold_ocm  = (tran1.v(outp)[tran1.last] + tran1.v(outn)[tran1.last]) / 2
let hold_o1p  = tran1.v(o1p)[tran1.last]
let hold_o1n  = tran1.v(o1n)[tran1.last]
let fvf_vds_min = tran1.vds_min
let fvf_recovery = tran1.recovery_ns
let op_bad = 0
let pm_worst = 1000
let found_all = 1
setplot tran1
echo "hold levels: sump $&hold_sump sumn $&hold_sumn cm2 $&hold_cm2 cmsense $&hold_sense V"
echo "hold levels: fvf nodes $&hold_xa and $&hold_xb, output common mode $&hold_ocm V"

*-- three operating points -----------------------------------------
* The pinned summing nodes are moved apart by the offset. A positive
* offset lifts the source of the inn device (xm2b) and lowers its
* gate, so the pair transistor of cell a is off; a negative one
* boosts it. Beyond about -0.15 V the shunt gate reaches its clamp
* at tt and the cell leaves regulation, so the boosted point stays
* at -0.1 V, where the pair carries near three times its current.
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
alter vpin1p dc = hold_o1p
alter vpin1n dc = hold_o1n
alter rpin1p resistance = 1
alter rpin1n resistance = 1
alter lpin1p inductance = 1e9
alter lpin1n inductance = 1e9
foreach offset 0 0.25 -0.1
  alter vpinp dc = hold_sump + $offset / 2
  alter vpinn dc = hold_sumn - $offset / 2
  op
  let vgs_pair = v(sumn) - v(xdut.xcore.xota.xa)
  let ids_pair = @n.xdut.xcore.xota.xm2b.nsg13_lv_nmos[ids] * 1e6
  let ids_shunt = @n.xdut.xcore.xota.xmsa.nsg13_lv_nmos[ids] * 1e6
  let vnode = v(xdut.xcore.xota.xa)
  let vgate = v(xdut.xcore.ya)
  echo "offset $offset V: fvf node $&vnode V, shunt gate $&vgate V, pair vgs $&vgs_pair V"
  echo "offset $offset V: pair current $&ids_pair uA, shunt current $&ids_shunt uA"
  if $offset eq 0
    let err_sump = abs(v(sump) - hold_sump)
    let err_sumn = abs(v(sumn) - hold_sumn)
    let err_xa   = abs(v(xdut.xcore.xota.xa) - hold_xa)
    let err_xb   = abs(v(xdut.xcore.xota.xb) - hold_xb)
    let err_ocm  = abs((v(outp) + v(outn))/2 - hold_ocm)
    echo "operating point error at sump $&err_sump V, sumn $&err_sumn V"
    echo "operating point error at the fvf nodes $&err_xa V and $&err_xb V"
    echo "operating point error of the output common mode $&err_ocm V"
    let bad = (err_sump gt 0.01) + (err_sumn gt 0.01) + (err_xa gt 0.01)
+           + (err_xb gt 0.01) + (err_ocm gt 0.01)
    set opplot = $curplot
    setplot const
    let op_bad = {$opplot}.bad
    setplot $opplot
  end

  alter @v.xdut.xcore.vprb[acmag] = 1
  ac dec 40 1k 100g
  let tv = -v(xdut.xcore.ya) / v(xdut.xcore.ysa)
  set acv = $curplot
  alter @v.xdut.xcore.vprb[acmag] = 0
  alter @i.xdut.xcore.iprb[acmag] = 1
  ac dec 40 1k 100g
  alter @i.xdut.xcore.iprb[acmag] = 0
  let ti = (1 + i(v.xdut.xcore.vprb)) / (-i(v.xdut.xcore.vprb))

  * Return ratio from the two injections (Middlebrook, Tian):
  * T = (Tv Ti - 1) / (Tv + Ti + 2)
  let t = ({$acv}.tv * ti - 1) / ({$acv}.tv + ti + 2)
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
  let below = vecmax(ltmag) lt 0
  echo "offset $offset V: loop gain at 1 kHz $&gain_low dB, phase $&ph_low deg"
  if below
    echo "offset $offset V: loop gain below 1 at every frequency, the cell is clamped and has no margin to quote"
  else
    echo "offset $offset V: unity gain at $&ugf_mhz MHz, margin $&pm deg"
  end
  set acplot = $curplot
  setplot const
  let point_ugf = {$acplot}.ugf
  let point_pm = {$acplot}.pm
  let point_below = {$acplot}.below
  if point_below eq 0
    if point_ugf lt 0
      let found_all = 0
    end
    if point_pm lt pm_worst
      let pm_worst = point_pm
    end
  end
  setplot $acplot
end

setplot const
echo "fvf_vds_min_v = $&fvf_vds_min"
echo "fvf_recovery_ns = $&fvf_recovery"
if op_bad gt 0
  echo "operating point is more than 10 mV from the hold levels, no figure"
else
  if found_all eq 0
    echo "an fvf loop gain never falls through 1, no figure"
  else
    if pm_worst gt 999
      echo "no operating point has an fvf loop gain above 1, no figure"
    else
      echo "pm_deg = $&pm_worst"
    end
  end
end
.endc
.end
