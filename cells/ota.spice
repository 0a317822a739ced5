*-----------------------------------------------------------------
* ota.spice  FVF class-AB two-stage OTA
*-----------------------------------------------------------------
* vbn and vbnc are not used by the present stage and are kept on the
* port list for the drawn core.

.subckt ota inp inn outp outn o1p o1n cm1 cm2 p1 p1b vbn vbnc vbp vbpc vclamp vcmi pd vdd vss

*-- fvf cell a: follows inp, holds the source of the inn device ----
xmba    ya     vbp    vdd    vdd  sg13_lv_pmos  w=15u   l=1u    ng=2
xmfa    ya     inp    xa     vss  sg13_lv_nmos  w=20u   l=1u    ng=2
xmsa    xa     ya     vss    vss  sg13_lv_nmos  w=2u    l=1u
xmca    vss    vclamp ya     vdd  sg13_lv_pmos  w=2.5u  l=0.5u

*-- fvf cell b: follows inn, holds the source of the inp device ----
xmbb    yb     vbp    vdd    vdd  sg13_lv_pmos  w=15u   l=1u    ng=2
xmfb    yb     inn    xb     vss  sg13_lv_nmos  w=20u   l=1u    ng=2
xmsb    xb     yb     vss    vss  sg13_lv_nmos  w=2u    l=1u
xmcb    vss    vclamp yb     vdd  sg13_lv_pmos  w=2.5u  l=0.5u

*-- input pair -----------------------------------------------------
* Each side is a stack of three devices on one gate, tapered 0.75, 0.5
* and 0.35 um from the drain. The stack gives the output resistance
* that one long device cannot, because its halo implants leave it no
* better than a short one. The gate charge loads each summing node
* about twice over, since the cross-coupled source moves against the
* gate, so the total length is held to 1.6 um for a feedback factor
* near 0.5. Narrowing the pair instead raises its gate drive and takes
* the drain margin of the top device at slow_hot.
xm1     o1p    inp    mp     vss  sg13_lv_nmos  w=100u  l=0.75u ng=10
xm1m    mp     inp    mp2    vss  sg13_lv_nmos  w=100u  l=0.5u  ng=10
xm1b    mp2    inp    xb     vss  sg13_lv_nmos  w=100u  l=0.35u ng=10
xm2     o1n    inn    mn     vss  sg13_lv_nmos  w=100u  l=0.75u ng=10
xm2m    mn     inn    mn2    vss  sg13_lv_nmos  w=100u  l=0.5u  ng=10
xm2b    mn2    inn    xa     vss  sg13_lv_nmos  w=100u  l=0.35u ng=10

*-- shunt taps and their pmos diodes -------------------------------
* Tap a carries a fixed fraction of shunt a (bias plus the inn device)
* and loads o1p, so the load on o1p falls as the inp device current
* rises. The vcmi cascode holds each tap drain near the shunt drain
* level, so the tap ratio holds over corners.
xmta    ta     ya     vss    vss  sg13_lv_nmos  w=0.6u  l=1u
xmtac   gda    vcmi   ta     vss  sg13_lv_nmos  w=16u   l=1u    ng=2
xmdac   gda    vbpc   zda    vdd  sg13_lv_pmos  w=12u   l=0.25u ng=2
xmda    zda    gda    vdd    vdd  sg13_lv_pmos  w=12u   l=0.5u  ng=2
xmtb    tb     yb     vss    vss  sg13_lv_nmos  w=0.6u  l=1u
xmtbc   gdb    vcmi   tb     vss  sg13_lv_nmos  w=16u   l=1u    ng=2
xmdbc   gdb    vbpc   zdb    vdd  sg13_lv_pmos  w=12u   l=0.25u ng=2
xmdb    zdb    gdb    vdd    vdd  sg13_lv_pmos  w=12u   l=0.5u  ng=2

*-- cascoded loads with trim part ----------------------------------
* The fixed part is sized against the smaller pair current, so the
* trim keeps range at slow_hot.
xmlp    zp     gda    vdd    vdd  sg13_lv_pmos  w=10u   l=0.5u  ng=2
xmtp    zp     cm1    vdd    vdd  sg13_lv_pmos  w=7u    l=0.5u
xmlpc   o1p    vbpc   zp     vdd  sg13_lv_pmos  w=16u   l=0.25u ng=2
xmln    zn     gdb    vdd    vdd  sg13_lv_pmos  w=10u   l=0.5u  ng=2
xmtn    zn     cm1    vdd    vdd  sg13_lv_pmos  w=7u    l=0.5u
xmlnc   o1n    vbpc   zn     vdd  sg13_lv_pmos  w=16u   l=0.25u ng=2

*-- first-stage equalizer, on in track -----------------------------
* Long channel because near 0.6 V only the pmos conducts at slow_cold.
xmeqn   o1p    p1     o1n    vss  sg13_lv_nmos  w=20u   l=1u    ng=2
xmeqp   o1p    p1b    o1n    vdd  sg13_lv_pmos  w=40u   l=1u    ng=4

*-- second stage ---------------------------------------------------
* Stacked two high: the long top device sets the output resistance and
* the short bottom one adds its gain at little drop. A third device
* left the low output of a full-scale hold with no headroom at slow_hot
* (the nmos stack needs about 0.35 V), and the gain fell to 62 dB.
xmn2p   outp   o1p    np2    vss  sg13_lv_nmos  w=28.5u l=0.45u ng=5
xmn2pb  np2    o1p    vss    vss  sg13_lv_nmos  w=28.5u l=0.13u ng=5
xmp2p   outp   cm2    pp2    vdd  sg13_lv_pmos  w=120u  l=0.45u ng=15
xmp2pb  pp2    cm2    vdd    vdd  sg13_lv_pmos  w=120u  l=0.13u ng=15
xmn2n   outn   o1n    nn2    vss  sg13_lv_nmos  w=28.5u l=0.45u ng=5
xmn2nb  nn2    o1n    vss    vss  sg13_lv_nmos  w=28.5u l=0.13u ng=5
xmp2n   outn   cm2    pn2    vdd  sg13_lv_pmos  w=120u  l=0.45u ng=15
xmp2nb  pn2    cm2    vdd    vdd  sg13_lv_pmos  w=120u  l=0.13u ng=15

*-- miller compensation --------------------------------------------
* Cc is about 2.8 pF, a sixth above the first cut, which takes the
* first stage's share of the hold noise down and pays for the phase
* that the larger output load below costs. Rz at 9 um damps the ring
* that follows slewing at ff, 85 C and 1.08 V. At 10 um the loop is so
* damped at slow_hot that it creeps into the band after 40 ns.
xrzp    o1p    rcp    vss         rppd          w=2u    l=9u
xccp    rcp    outp               cap_cmim      w=43u   l=43u
xrzn    o1n    rcn    vss         rppd          w=2u    l=9u
xccn    rcn    outn               cap_cmim      w=43u   l=43u

*-- differential output load ---------------------------------------
* Holds the outputs against switch and resistor noise above the loop
* bandwidth, where the loop no longer sets their impedance. Placed
* across the outputs, so it counts twice and stays out of the common
* mode loop. At 27 um it is 1.44 times the first cut, which brings
* the estimate at 85 C with bcs passives under 200 uV. A larger load
* rings at fast_cold and settles there in 25 ns instead of 19 ns.
xcld    outp   outn               cap_cmim      w=27u   l=27u

*-- power-down -----------------------------------------------------
* First-stage outputs low, so the second stage is off. Small, because
* each adds its drain to a node of the signal path.
xmpdo1p o1p    pd     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
xmpdo1n o1n    pd     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

.ends ota
