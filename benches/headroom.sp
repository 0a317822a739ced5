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
.subckt core_open inp inn outp outn o1p o1n cm1 cm2 cmsense vref1 vbcm2 vocm vsense
+                 p1 p1b p2 p2b vbn vbnc vbp vbpc vclamp vcmi pd vdd vss
xota   inp inn outp outn o1p o1n cm1 cm2 p1 p1b
+      vbn vbnc vbp vbpc vclamp vcmi pd vdd vss                ota
xcmfb  o1p o1n cm1 outp outn cm2 cmsense vref1 vbcm2 vocm vsense p1 p1b p2 p2b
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

*-- devices judged -------------------------------------------------
* Only the top device of each stack on one gate is judged. The lower
* ones run in triode by design and add their gain at little drop.
* Each group lists its nmos, then its pmos.
set ota = "@n.xdut.xcore.xota."
set cmfb = "@n.xdut.xcore.xcmfb."
set path_nmos = ( xm1 xm2 xmn2p xmn2n )
set path_pmos = ( xmlpc xmlnc xmlp xmln xmtp xmtn xmp2p xmp2n )
set first_nmos = ( xmsp xmrp xmsn xmrn xmtp xmtn )
set first_pmos = ( xmcd xmcx )
set error_nmos = ( xmes xmer xmet )
set error_pmos = ( xmed xmeo )
set nvds = ".nsg13_lv_nmos[vds]"
set nvdss = ".nsg13_lv_nmos[vdss]"
set pvds = ".nsg13_lv_pmos[vds]"
set pvdss = ".nsg13_lv_pmos[vdss]"
foreach dev $path_nmos
  save "$ota$dev$nvds" "$ota$dev$nvdss"
end
foreach dev $path_pmos
  save "$ota$dev$pvds" "$ota$dev$pvdss"
end
foreach dev $first_nmos $error_nmos
  save "$cmfb$dev$nvds" "$cmfb$dev$nvdss"
end
foreach dev $first_pmos $error_pmos
  save "$cmfb$dev$pvds" "$cmfb$dev$pvdss"
end
save v(outp) v(outn)

tran 0.1n 800n 0 0.05n

*-- margin at the end of both long holds ---------------------------
* Each group's least margin over saturation, over its devices and
* the two full-scale holds
let vout = v(outp) - v(outn)
meas tran out_pos find vout at=595n
meas tran out_neg find vout at=795n
let index = 0
foreach group path first error
  if index eq 0
    set prefix = "$ota"
    set nlist = ( $path_nmos )
    set plist = ( $path_pmos )
  end
  if index eq 1
    set prefix = "$cmfb"
    set nlist = ( $first_nmos )
    set plist = ( $first_pmos )
  end
  if index eq 2
    set prefix = "$cmfb"
    set nlist = ( $error_nmos )
    set plist = ( $error_pmos )
  end
  let group_min = 10
  let side = 0
  foreach kind n p
    if side eq 0
      set devs = ( $nlist )
      set vdsname = "$nvds"
      set vdssname = "$nvdss"
    else
      set devs = ( $plist )
      set vdsname = "$pvds"
      set vdssname = "$pvdss"
    end
    foreach dev $devs
      let vds = $prefix$dev$vdsname
      let vdss = $prefix$dev$vdssname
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
      echo "margin over saturation of $group $dev $&worst_mv mV"
      if worst lt group_min
        let group_min = worst
      end
    end
    let side = side + 1
  end
  if index eq 0
    let margin_mv = group_min * 1e3
  end
  if index eq 1
    let first_cm_margin_mv = group_min * 1e3
  end
  if index eq 2
    let error_amp_margin_mv = group_min * 1e3
  end
  let index = index + 1
end
echo "margin_mv = $&margin_mv"
echo "first_cm_margin_mv = $&first_cm_margin_mv"
echo "error_amp_margin_mv = $&error_amp_margin_mv"
.endc
.end
