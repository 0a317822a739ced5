sylhold headroom: margin over saturation of the signal path at full scale
*-----------------------------------------------------------------
* headroom.sp  drain margins in both full-scale holds
*-----------------------------------------------------------------
.include cells/ota.spice
.include cells/cmfb.spice
.include benches/sylhold_open.spice
.include benches/nextstage.spice

*-----------------------------------------------------------------
* Core from the schematic
*-----------------------------------------------------------------
* The extracted core renumbers its devices, so this testbench builds
* the core from the schematic ota and cmfb and reads each device by
* its name.
.subckt core_open inp inn outp outn o1p o1n cm1 cm2 cmsense vref1 vbcm2 vocm
+                 p1 p1b p2 p2b vbn vbnc vbp vbpc vclamp vcmi pd vdd vss
xota   inp inn outp outn o1p o1n cm1 cm2 p1 p1b
+      vbn vbnc vbp vbpc vclamp vcmi pd vdd vss                ota
xcmfb  o1p o1n cm1 outp outn cm2 cmsense vref1 vbcm2 vocm p1 p1b p2 p2b
+      vbn vbp pd vdd vss                                      cmfb

*-- estimated first-stage wire loads -------------------------------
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

*-- clock: four periods, then two holds of 150 ns ------------------
vclk    clks  0     pwl(0 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd}
+                         200n {vdd} 200.1n 0 250n 0 250.1n {vdd} 300n {vdd} 300.1n 0
+                         350n 0 350.1n {vdd} 400n {vdd} 400.1n 0 450n 0 450.1n {vdd}
+                         600n {vdd} 600.1n 0 650n 0 650.1n {vdd})
rclk    clks  clk   50

*-- full-scale input, alternating in sign each period --------------
.param vcm = {vdd/2}
vdiff   diff  0     pwl(0 0.5 100n 0.5 100.1n -0.5 200n -0.5 200.1n 0.5 300n 0.5 300.1n -0.5
+                         400n -0.5 400.1n 0.5 600n 0.5 600.1n -0.5)
einp    srcp  0     vol='vcm + v(diff)/2'
einn    srcn  0     vol='vcm - v(diff)/2'
rinp    srcp  inp   200
rinn    srcn  inn   200

*-- device under test and next stage -------------------------------
xdut    inp inn outp outn clk iref pd vdd vss sump sump sumn sumn cm2 cmsense o1p o1n  sylhold_open
xnext   outp outn clk vnext vss  nextstage

.include benches/nominal.ic

.control
* start cm2 at its replica level
tran 0.1n 1n
let start = v(xdut.vbcm2)[0]
alterparam cm2_start = $&start
reset

*-- devices of the signal path -------------------------------------
* Only the top device of each stack on one gate is judged. The lower
* ones run in triode by design and add their gain at little drop.
* the four nmos come first
set nmos = ( xm1 xm2 xmn2p xmn2n )
set pmos = ( xmlpc xmlnc xmlp xmln xmtp xmtn xmp2p xmp2n )
set ota = "@n.xdut.xcore.xota."
set nvds = ".nsg13_lv_nmos[vds]"
set nvdss = ".nsg13_lv_nmos[vdss]"
set pvds = ".nsg13_lv_pmos[vds]"
set pvdss = ".nsg13_lv_pmos[vdss]"
foreach dev $nmos
  save "$ota$dev$nvds" "$ota$dev$nvdss"
end
foreach dev $pmos
  save "$ota$dev$pvds" "$ota$dev$pvdss"
end
save v(outp) v(outn)

tran 0.1n 800n 0 0.05n

*-- margin at the end of both long holds ---------------------------
let vout = v(outp) - v(outn)
meas tran out_pos find vout at=595n
meas tran out_neg find vout at=795n
let margin_min = 10
let count = 0
foreach dev $nmos $pmos
  if count lt 4
    set vdsname = "$ota$dev$nvds"
    set vdssname = "$ota$dev$nvdss"
  else
    set vdsname = "$ota$dev$pvds"
    set vdssname = "$ota$dev$pvdss"
  end
  let count = count + 1
  let vds = $vdsname
  let vdss = $vdssname
  let worst = 10
  foreach at 595n 795n
    meas tran vds_now find vds at=$at
    meas tran vdss_now find vdss at=$at
    let margin = abs(vds_now) - abs(vdss_now)
    if margin lt worst
      let worst = margin
    end
  end
  let worst_mv = worst * 1e3
  echo "margin over saturation of $dev $&worst_mv mV"
  if worst lt margin_min
    let margin_min = worst
  end
end
let margin_mv = margin_min * 1e3
echo "margin_mv = $&margin_mv"
.endc
.end
