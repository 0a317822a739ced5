sylhold noise: integrated output noise in hold plus sampled kT/C
*-----------------------------------------------------------------
* noise.sp  differential output noise in hold
*-----------------------------------------------------------------
.include cells/core.spice
.include cells/wires.spice
.include benches/nextstage.spice

*-----------------------------------------------------------------
* Track-and-hold with the floating hold nodes brought out
*-----------------------------------------------------------------
.subckt sylhold_pins inp inn outp outn clk iref sump sumn cm2pin vdd vss
* cm2 stays an inner net, so the start levels reach it by name
vcm2   cm2 cm2pin dc 0

xbias  iref vbn vbnc vbp vbpc vcmi vref1 vbcm2 vocm vclamp vdd vss  bias
xphase clk p1 p1b p1e p1eb p2 p2b vdd vss  phasegen
xsamp  inp inn sump sumn outp outn vcmi p1 p1b p1e p1eb p2 p2b vdd vss  sampler
xcore  sump sumn outp outn o1p o1n cm1 cm2 vref1 vbcm2 vocm
+      p1 p1b p2 p2b vbn vbnc vbp vbpc vclamp vcmi vdd vss  core
xwire  sump sumn outp outn o1p o1n p1 p1b p1e p1eb p2 p2b vss  wires
.ends sylhold_pins

*-----------------------------------------------------------------
* Bench
*-----------------------------------------------------------------

*-- supply and reference -------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
vnext   vnext 0     {vdd}
ibias   vdd   iref  10u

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
xdut    inp inn outp outn clk iref sump sumn cm2 vdd vss  sylhold_pins
xnext   outp outn clk vnext vss  nextstage

*-- pins for the floating hold nodes -------------------------------
* The series resistors keep the pins out of the transient and are
* lowered to 1 ohm for the operating point. The inductors hide the
* pins from every noise frequency.
vpinp   pinp  0     dc 0
vpinn   pinn  0     dc 0
vpin2   pin2  0     dc 0
rpinp   pinp  lpinp 1e15
rpinn   pinn  lpinn 1e15
rpin2   pin2  lpin2 1e15
lpinp   lpinp sump  1e9
lpinn   lpinn sumn  1e9
lpin2   lpin2 cm2   1e9

*-- temperature of the run, for kT/C ------------------------------
btemp   tcelsius 0  v=temper

*-- slow nodes -----------------------------------------------------
.include benches/nominal.ic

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
let hold_xa   = tran1.v(xdut.xcore.xota.xa)[tran1.last]
let hold_xb   = tran1.v(xdut.xcore.xota.xb)[tran1.last]
let hold_ocm  = (tran1.v(outp)[tran1.last] + tran1.v(outn)[tran1.last]) / 2
setplot tran1
echo "hold levels: sump $&hold_sump sumn $&hold_sumn cm2 $&hold_cm2 V"
echo "hold levels: fvf nodes $&hold_xa and $&hold_xb, output common mode $&hold_ocm V"

*-- operating point pinned at the hold levels ----------------------
alter vpinp dc = hold_sump
alter vpinn dc = hold_sumn
alter vpin2 dc = hold_cm2
alter rpinp resistance = 1
alter rpinn resistance = 1
alter rpin2 resistance = 1
op
let err_sump = abs(v(sump) - hold_sump)
let err_sumn = abs(v(sumn) - hold_sumn)
let err_xa   = abs(v(xdut.xcore.xota.xa) - hold_xa)
let err_xb   = abs(v(xdut.xcore.xota.xb) - hold_xb)
let err_ocm  = abs((v(outp) + v(outn))/2 - hold_ocm)
echo "operating point error at sump $&err_sump V, sumn $&err_sumn V"
echo "operating point error at the fvf nodes $&err_xa V and $&err_xb V"
echo "operating point error of the output common mode $&err_ocm V"

*-- sampled kT/C ---------------------------------------------------
* Track samples the charge noise kT (Cs + Cp) on each summing node,
* and hold moves that charge onto Cs, so the differential output
* carries 2 kT (Cs + Cp) / Cs^2 = 2 kT / (beta Cs). Cp is the wire
* load, the gate capacitance of the pair and follower on that input
* and the drain capacitance of the top-plate switch, taken at this
* operating point.
let cs = @c.xdut.xsamp.xcsn.c1[capacitance]
let cwire = @c.xdut.xwire.xsump.c1[capacitance]
let cgate = @n.xdut.xcore.xota.xm1.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xota.xm1b.nsg13_lv_nmos[cgg]
+         + @n.xdut.xcore.xota.xmfa.nsg13_lv_nmos[cgg]
let ctop = @n.xdut.xsamp.xtopn.xp.nsg13_lv_pmos[cdd]
let cp = cwire + cgate + ctop
let beta = cs / (cs + cp)
let kelvin = v(tcelsius) + 273.15
let ktc = sqrt(2 * 1.380649e-23 * kelvin / (beta * cs))
let cs_pf = cs * 1e12
let cp_pf = cp * 1e12
let ktc_uv = ktc * 1e6
echo "Cs $&cs_pf pF, Cp $&cp_pf pF, feedback factor $&beta, sampled kT/C $&ktc_uv uV rms"

setplot const
let op_bad = (op1.err_sump gt 0.01) + (op1.err_sumn gt 0.01) + (op1.err_xa gt 0.01)
+          + (op1.err_xb gt 0.01) + (op1.err_ocm gt 0.01)
let ktc = op1.ktc
setplot op1

*-- noise of the hold circuit --------------------------------------
noise v(outp,outn) vinp dec 20 1k 10g 1
setplot noise2
let vn_ota = onoise_total

*-- contributions by group -----------------------------------------
* The per-source totals carry dots, spaces and repeated names, so
* they are written out and summed by instance path with sed. Lines
* naming a device alone are skipped, because the OSDI models list
* their own sources under the device as well.
print all > noise_totals.txt
echo "noise groups" > noise_groups.sp
echo ".control" >> noise_groups.sp
echo "let first = 0" >> noise_groups.sp
echo "let second = 0" >> noise_groups.sp
echo "let nulling = 0" >> noise_groups.sp
echo "let other = 0" >> noise_groups.sp
shell sh -c "sed -E -n -e 's/^onoise_total_n[.]xdut[.]xcore[.]xota[.]xrz[^=]*[.]nr1_[^=]* = (.*)/let nulling = nulling + (\\1)^2/p' -e 's/^onoise_total_n[.]xdut[.]xcore[.]xota[.]xm[np]2[^=]*[.]nsg13_lv_[np]mos_[^=]* = (.*)/let second = second + (\\1)^2/p' -e 's/^onoise_total_n[.]xdut[.]xcore[.]xota[.][^=]*[.]n(sg13_lv_[np]mos|r1)_[^=]* = (.*)/let first = first + (\\2)^2/p' -e 's/^onoise_total_n[.]x(dut|next)[.][^=]*[.]n(sg13_lv_[np]mos|r1)_[^=]* = (.*)/let other = other + (\\3)^2/p' noise_totals.txt >> noise_groups.sp"
echo ".endc" >> noise_groups.sp
source noise_groups.sp

*-- total and shares ----------------------------------------------
let vn_groups = sqrt(first + second + nulling + other)
let vn_bench = sqrt(abs(vn_ota^2 - vn_groups^2))
let total = sqrt(vn_ota^2 + ktc^2)
let var = total^2
let share_ktc     = 100 * ktc^2 / var
let share_first   = 100 * first / var
let share_second  = 100 * second / var
let share_nulling = 100 * nulling / var
let share_other   = 100 * other / var
let uv_ota     = vn_ota * 1e6
let uv_first   = sqrt(first) * 1e6
let uv_second  = sqrt(second) * 1e6
let uv_nulling = sqrt(nulling) * 1e6
let uv_other   = sqrt(other) * 1e6
let uv_bench   = vn_bench * 1e6
echo "hold circuit noise from 1 kHz to 10 GHz: $&uv_ota uV rms"
echo "share of the variance: sampled kT/C $&share_ktc %"
echo "share of the variance: first stage $&uv_first uV, $&share_first %"
echo "share of the variance: second stage $&uv_second uV, $&share_second %"
echo "share of the variance: nulling resistors $&uv_nulling uV, $&share_nulling %"
echo "share of the variance: switches, cmfb and bias $&uv_other uV, $&share_other %"
echo "not in any group (bench elements): $&uv_bench uV"

if op_bad gt 0
  echo "operating point is more than 10 mV from the hold levels, no figure"
else
  if nulling eq 0
    echo "the nulling resistors make no noise, no figure"
  else
    let noise_uv = total * 1e6
    echo "noise_uv = $&noise_uv"
  end
end
.endc
.end
