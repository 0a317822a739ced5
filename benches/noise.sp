sylhold noise: integrated output noise in hold plus sampled kT/C
*-----------------------------------------------------------------
* noise.sp  differential output noise in hold
*-----------------------------------------------------------------
.include cells/core.spice
.include benches/sylhold_open.spice
.include benches/nextstage.spice

*-----------------------------------------------------------------
* Core
*-----------------------------------------------------------------
* The feedback factor is probed at the summing nodes, outside the
* core, so the core stays whole and takes its drawn view once that is
* listed.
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
vinp    srcp  0     dc {vdd/2} ac 1
vinn    srcn  0     {vdd/2}
rinp    srcp  inp   200
rinn    srcn  inn   200

*-- device under test and next stage -------------------------------
xdut    inp inn outp outn clk iref pd vdd vss sump sumpc sumn sumnc cm2 cmsense o1p o1n  sylhold_open
xnext   outp outn clk vnext vss  nextstage

*-- tian probes for the feedback factor, off during .noise ----------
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
* pins from every noise frequency. They start at 1 nH and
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

*-- temperature of the run, for kT/C ------------------------------
btemp   tcelsius 0  v=temper

*-- slow nodes -----------------------------------------------------
.include benches/nominal.ic
.include benches/hold_levels.spice

.control
echo "estimate only: ngspice has no periodic noise analysis, so the hold circuit is taken as time-invariant"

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
let err_idd  = -i(vdd)/hold_idd - 1
let kelvin = v(tcelsius) + 273.15
echo "operating point error at sump $&err_sump V, sumn $&err_sumn V"
echo "operating point error at cm1 $&err_cm1 V, of the first-stage common mode $&err_o1cm V"
echo "operating point error of the output common mode $&err_ocm V"
echo "operating point error of the supply current $&err_idd"
setplot const
let op_bad = (op1.err_sump gt 0.01) + (op1.err_sumn gt 0.01) + (op1.err_cm1 gt 0.01)
+          + (op1.err_o1cm gt 0.01) + (op1.err_ocm gt 0.01) + (abs(op1.err_idd) gt 0.01)
let kelvin = op1.kelvin
setplot op1

*-- feedback factor ------------------------------------------------
* Measured as in the loop testbench, beta = |T| / |A| at 1 MHz, where
* A is the differential gain from the amplifier side of the summing
* nodes to the outputs under the voltage injection.
alter @vinp[acmag] = 0
alter @vprbp[acmag] = 0.5
alter @vprbn[acmag] = 0.5
alter @vprbn[acphase] = 180
ac lin 1 1meg 1meg
let tv = -(v(sumpc) - v(sumnc)) / (v(sump) - v(sumn))
let av = (v(outp) - v(outn)) / (v(sump) - v(sumn))

alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 0.5
alter @iprbn[acmag] = 0.5
alter @iprbn[acphase] = 180
ac lin 1 1meg 1meg
let iprobe = i(vprbp) - i(vprbn)
let ti = (1 + iprobe) / (-iprobe)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let beta = mag(t) / mag(ac1.av)
echo "feedback factor $&beta at 1 MHz"

alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
alter @vinp[acmag] = 1

*-- sampled kT/C ---------------------------------------------------
* Track samples the charge noise kT (Cs + Cp) on each summing node,
* and hold moves that charge onto Cs, so the differential output
* carries 2 kT (Cs + Cp) / Cs^2 = 2 kT / (beta Cs). beta is the loop's
* own, because the pair's source moves against its gate and no sum of
* device capacitances holds that.
setplot const
let beta = ac2.beta
let cs = @c.xdut.xsamp.xcsn.c1[capacitance]
let ktc = sqrt(2 * 1.380649e-23 * kelvin / (beta * cs))
let cs_pf = cs * 1e12
let ktc_uv = ktc * 1e6
echo "Cs $&cs_pf pF, feedback factor $&beta, sampled kT/C $&ktc_uv uV rms"

*-- noise of the hold circuit --------------------------------------
* Keep the default sparse solver, because KLU breaks .noise. The
* integrated totals land in the last plot, whose number follows the
* ac runs, so the current plot is read rather than a named one.
noise v(outp,outn) vinp dec 20 1k 10g 1
let vn_ota = onoise_total

*-- nulling resistors ---------------------------------------------
* The per-source totals carry dots, spaces and repeated names, so
* they are written out and summed with sed. Lines naming a device
* alone are skipped, because the OSDI models list their own sources
* under the device as well. The core's resistors are its nulling
* resistors, found by kind, so that the check holds on the drawn
* core too. tools/noise_groups.py reads the same file afterwards and
* groups the rest by the devices' nets.
print all > noise_totals.txt
echo "noise groups" > noise_groups.sp
echo ".control" >> noise_groups.sp
echo "let nulling = 0" >> noise_groups.sp
shell sh -c "sed -E -n -e 's/^onoise_total_n[.]xdut[.]xcore[.][^=]*[.]nr1_[^=]* = (.*)/let nulling = nulling + (\\1)^2/p' noise_totals.txt >> noise_groups.sp"
echo ".endc" >> noise_groups.sp
source noise_groups.sp

*-- total ----------------------------------------------------------
let ktc = const.ktc
let total = sqrt(vn_ota^2 + ktc^2)
let share_ktc = 100 * ktc^2 / total^2
let uv_ota = vn_ota * 1e6
let uv_nulling = sqrt(nulling) * 1e6
echo "hold circuit noise from 1 kHz to 10 GHz: $&uv_ota uV rms"
echo "share of the variance: sampled kT/C $&share_ktc %"
echo "nulling resistors $&uv_nulling uV"

if const.op_bad gt 0
  echo "operating point is more than 10 mV or 1 % of supply current from the hold levels, no figure"
else
  if nulling eq 0
    echo "the nulling resistors make no noise, no figure"
  else
    if (const.beta le 0) or (const.beta ge 1)
      echo "feedback factor outside 0 to 1, no figure"
    else
      let beta = const.beta
      let noise_uv = total * 1e6
      echo "beta = $&beta"
      echo "noise_uv = $&noise_uv"
    end
  end
end
.endc
.end
