*-----------------------------------------------------------------
* cmfb.spice  first-stage and output common-mode loops
*-----------------------------------------------------------------
* vbp and vbcm2 are kept on the port list for the drawn core and are
* not used.

.subckt cmfb o1p o1n cm1 outp outn cm2 cmsense vref1 vbcm2 vocm vsense p1 p1b p2 p2b vbn vbp pd vdd vss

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

*-- output: sensing and refresh ------------------------------------
* cmsense follows the output common mode through the sensing
* capacitors, shifted up to vsense. The refresh capacitors are set to
* vocm on the output side and vsense on the cmsense side in track and
* put beside the sensing ones in hold, so a charge error on cmsense
* falls fivefold each period.
xcsp    outp   cmsense            cap_cmim      w=8u    l=8u
xcsn    outn   cmsense            cap_cmim      w=8u    l=8u
xcrp    rtp    rbp                cap_cmim      w=16u   l=16u
xcrn    rtn    rbn                cap_cmim      w=16u   l=16u

*-- refresh to vocm and vsense in track ----------------------------
xmatpn  rtp    p1     vocm   vss  sg13_lv_nmos  w=2u    l=0.5u
xmatpp  rtp    p1b    vocm   vdd  sg13_lv_pmos  w=4u    l=0.5u
xmabpn  rbp    p1     vsense vss  sg13_lv_nmos  w=2u    l=0.5u
xmabpp  rbp    p1b    vsense vdd  sg13_lv_pmos  w=4u    l=0.5u
xmatnn  rtn    p1     vocm   vss  sg13_lv_nmos  w=2u    l=0.5u
xmatnp  rtn    p1b    vocm   vdd  sg13_lv_pmos  w=4u    l=0.5u
xmabnn  rbn    p1     vsense vss  sg13_lv_nmos  w=2u    l=0.5u
xmabnp  rbn    p1b    vsense vdd  sg13_lv_pmos  w=4u    l=0.5u

*-- transfer to outputs and cmsense in hold ------------------------
xmbtpn  rtp    p2     outp    vss sg13_lv_nmos  w=2u    l=0.5u
xmbtpp  rtp    p2b    outp    vdd sg13_lv_pmos  w=4u    l=0.5u
xmbbpn  rbp    p2     cmsense vss sg13_lv_nmos  w=2u    l=0.5u
xmbbpp  rbp    p2b    cmsense vdd sg13_lv_pmos  w=4u    l=0.5u
xmbtnn  rtn    p2     outn    vss sg13_lv_nmos  w=2u    l=0.5u
xmbtnp  rtn    p2b    outn    vdd sg13_lv_pmos  w=4u    l=0.5u
xmbbnn  rbn    p2     cmsense vss sg13_lv_nmos  w=2u    l=0.5u
xmbbnp  rbn    p2b    cmsense vdd sg13_lv_pmos  w=4u    l=0.5u

*-- error amplifier: cmsense against vsense, driving cm2 -----------
* The pair works at vsense, 0.6 vdd, so its tail keeps 50 mV over
* saturation at slow_cold, where a pair at vdd/2 left it in triode.
* Its 80 uA put the loop's crossing near 60 MHz. Half that let the
* output common mode overshoot 30 mV and more after the kick at the
* start of hold, while the output was within 10 mV. The loads copy
* the second-stage pmos stack at its current density, so a balanced
* amplifier puts cm2 where the second stage needs it.
xmes    ed     cmsense et     vss sg13_lv_nmos  w=32u   l=1u    ng=8
xmer    cm2    vsense et      vss sg13_lv_nmos  w=32u   l=1u    ng=8
xmet    et     vbn    vss     vss sg13_lv_nmos  w=16u   l=1u    ng=4
xmed    ed     ed     ned     vdd sg13_lv_pmos  w=17.6u l=0.45u ng=4
xmedb   ned    ed     vdd     vdd sg13_lv_pmos  w=17.6u l=0.13u ng=4
xmeo    cm2    ed     neo     vdd sg13_lv_pmos  w=17.6u l=0.45u ng=4
xmeob   neo    ed     vdd     vdd sg13_lv_pmos  w=17.6u l=0.13u ng=4

*-- power-down -----------------------------------------------------
* pd inverted here, and cm2 to vdd so the second-stage sources are off
xmpdn   pdb    pd     vss     vss sg13_lv_nmos  w=0.5u  l=0.13u
xmpdp   pdb    pd     vdd     vdd sg13_lv_pmos  w=1u    l=0.13u
xmpdc2  cm2    pdb    vdd     vdd sg13_lv_pmos  w=2u    l=0.13u

.ends cmfb
