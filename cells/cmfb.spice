*-----------------------------------------------------------------
* cmfb.spice  first-stage and output common-mode loops
*-----------------------------------------------------------------
* vbp is kept on the port list for the drawn core and is not used.

.subckt cmfb o1p o1n cm1 outp outn cm2 vref1 vbcm2 vocm p1 p1b p2 p2b vbn vbp vdd vss

*-- first stage: o1p and o1n against vref1 -------------------------
* Only the vref1 halves feed the cm1 diode, so a rising o1 common
* mode lifts cm1 and cuts the trim current. The sense halves get a
* matching diode to keep the drain voltages of both halves equal.
xmsp    cmx    o1p    tp     vss  sg13_lv_nmos  w=16u   l=1u    ng=2
xmrp    cm1    vref1  tp     vss  sg13_lv_nmos  w=16u   l=1u    ng=2
xmtp    tp     vbn    vss    vss  sg13_lv_nmos  w=3u    l=1u
xmsn    cmx    o1n    tn     vss  sg13_lv_nmos  w=16u   l=1u    ng=2
xmrn    cm1    vref1  tn     vss  sg13_lv_nmos  w=16u   l=1u    ng=2
xmtn    tn     vbn    vss    vss  sg13_lv_nmos  w=3u    l=1u
xmcd    cm1    cm1    vdd    vdd  sg13_lv_pmos  w=4.8u  l=0.5u
xmcx    cmx    cmx    vdd    vdd  sg13_lv_pmos  w=4.8u  l=0.5u

*-- output: switched-capacitor loop --------------------------------
* The refresh capacitors are four times the sensing ones, so each
* hold removes most of a common-mode error left from the start-up
* levels.
xcsp    outp   cm2                cap_cmim      w=8u    l=8u
xcsn    outn   cm2                cap_cmim      w=8u    l=8u
xcrp    rtp    rbp                cap_cmim      w=16u   l=16u
xcrn    rtn    rbn                cap_cmim      w=16u   l=16u

*-- refresh from vocm and vbcm2 in track ---------------------------
xmatpn  rtp    p1     vocm   vss  sg13_lv_nmos  w=2u    l=0.5u
xmatpp  rtp    p1b    vocm   vdd  sg13_lv_pmos  w=4u    l=0.5u
xmabpn  rbp    p1     vbcm2  vss  sg13_lv_nmos  w=2u    l=0.5u
xmabpp  rbp    p1b    vbcm2  vdd  sg13_lv_pmos  w=4u    l=0.5u
xmatnn  rtn    p1     vocm   vss  sg13_lv_nmos  w=2u    l=0.5u
xmatnp  rtn    p1b    vocm   vdd  sg13_lv_pmos  w=4u    l=0.5u
xmabnn  rbn    p1     vbcm2  vss  sg13_lv_nmos  w=2u    l=0.5u
xmabnp  rbn    p1b    vbcm2  vdd  sg13_lv_pmos  w=4u    l=0.5u

*-- transfer to outputs and cm2 in hold ----------------------------
xmbtpn  rtp    p2     outp   vss  sg13_lv_nmos  w=2u    l=0.5u
xmbtpp  rtp    p2b    outp   vdd  sg13_lv_pmos  w=4u    l=0.5u
xmbbpn  rbp    p2     cm2    vss  sg13_lv_nmos  w=2u    l=0.5u
xmbbpp  rbp    p2b    cm2    vdd  sg13_lv_pmos  w=4u    l=0.5u
xmbtnn  rtn    p2     outn   vss  sg13_lv_nmos  w=2u    l=0.5u
xmbtnp  rtn    p2b    outn   vdd  sg13_lv_pmos  w=4u    l=0.5u
xmbbnn  rbn    p2     cm2    vss  sg13_lv_nmos  w=2u    l=0.5u
xmbbnp  rbn    p2b    cm2    vdd  sg13_lv_pmos  w=4u    l=0.5u

.ends cmfb
