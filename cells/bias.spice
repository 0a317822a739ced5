*-----------------------------------------------------------------
* bias.spice  cascoded mirrors, replicas and vocm divider
*-----------------------------------------------------------------
* The 10 uA reference flows from the chip's generator into iref.

.subckt bias iref vbn vbnc vbp vbpc vcmi vref1 vbcm2 vocm vsense vclamp pd vdd vss

*-- reference input ------------------------------------------------
xmref   iin    iin    vss    vss  sg13_lv_nmos  w=2u    l=1u
xmsink  vbpc   iin    vss    vss  sg13_lv_nmos  w=2u    l=1u

*-- pmos cascode bias ----------------------------------------------
* Self-biased low-voltage cascode: the rppd drop sets the drain
* margin of every vbp device.
xmp0    pa     vbp    vdd    vdd  sg13_lv_pmos  w=6u    l=1u
xmp0c   vbp    vbpc   pa     vdd  sg13_lv_pmos  w=6u    l=0.5u
xrp     vbp    vbpc   vss         rppd          w=0.5u  l=45u

*-- nmos cascode bias ----------------------------------------------
xmp1    pb     vbp    vdd    vdd  sg13_lv_pmos  w=6u    l=1u
xmp1c   vbnc   vbpc   pb     vdd  sg13_lv_pmos  w=6u    l=0.5u
xrn     vbnc   vbn    vss         rppd          w=0.5u  l=30u
xmn0c   vbn    vbnc   na     vss  sg13_lv_nmos  w=2u    l=0.5u
xmn0    na     vbn    vss    vss  sg13_lv_nmos  w=2u    l=1u

*-- second-stage nmos replica --------------------------------------
* The second-stage NMOS stack two high with its lengths. At 1.6 um
* the replica sets about 260 uA in the second stage, a quarter less
* than before, which leaves its stacks headroom for full scale.
xmp2    pc     vbp    vdd    vdd  sg13_lv_pmos  w=6u    l=1u
xmp2c   vref1  vbpc   pc     vdd  sg13_lv_pmos  w=6u    l=0.5u
xmr1    vref1  vref1  nr1    vss  sg13_lv_nmos  w=1.6u  l=0.45u
xmr1b   nr1    vref1  vss    vss  sg13_lv_nmos  w=1.6u  l=0.13u

*-- second-stage pmos replica --------------------------------------
* Two high as the second-stage PMOS stack. The width puts the output
* common mode on vocm at slow_hot, where a narrower replica left it
* 20 to 45 mV low.
xmr2    vbcm2  vbcm2  nr2    vdd  sg13_lv_pmos  w=4.4u  l=0.45u
xmr2b   nr2    vbcm2  vdd    vdd  sg13_lv_pmos  w=4.4u  l=0.13u
xmn1c   vbcm2  vbnc   nb     vss  sg13_lv_nmos  w=2u    l=0.5u
xmn1    nb     vbn    vss    vss  sg13_lv_nmos  w=2u    l=1u

*-- input common mode ----------------------------------------------
* Follower replica at the follower's current density, stacked on a
* diode that puts its source where the FVF nodes should sit, near
* the middle of their window. The top-plate switches load this node,
* so it carries its own bypass.
xmp3    pf     vbp    vdd    vdd  sg13_lv_pmos  w=6u    l=1u
xmp3c   vcmi   vbpc   pf     vdd  sg13_lv_pmos  w=6u    l=0.5u
xmfr    vcmi   vcmi   xr     vss  sg13_lv_nmos  w=8u    l=1u
* The diode is wide so that the FVF nodes sit near 0.33 V at slow_hot
* and the pair's top device keeps about 0.1 V of drain margin.
xmxr    xr     xr     vss    vss  sg13_lv_nmos  w=6u    l=1u
xccmi   vcmi   vss                cap_cmim      w=20u   l=20u

*-- shunt clamp level ----------------------------------------------
* vclamp sits one pmos gate drop below the shunt replica gate plus
* the rppd step, so the ota clamp starts near that gate level.
xmp4    pe     vbp    vdd    vdd  sg13_lv_pmos  w=9u    l=1u
xmp4c   ctop   vbpc   pe     vdd  sg13_lv_pmos  w=9u    l=0.5u
xrcl    ctop   ysr    vss         rppd          w=0.5u  l=42u
xmsr    ysr    ysr    vss    vss  sg13_lv_nmos  w=0.27u l=1u
xmls    vclamp vclamp ctop   vdd  sg13_lv_pmos  w=2u    l=0.5u
xmn2c   vclamp vbnc   nc     vss  sg13_lv_nmos  w=1u    l=0.5u
xmn2    nc     vbn    vss    vss  sg13_lv_nmos  w=1u    l=1u

*-- output common mode ---------------------------------------------
* The refresh capacitors take vocm and vsense as their references,
* so the divider is kept stiff (about 10 kohm, 30 uA) and its bypass
* settles it in about 25 ns after start-up. vsense sits at 0.6 vdd.
xrtop   vdd    vsense vss         rppd          w=0.5u  l=24u
xrmid   vsense vocm   vss         rppd          w=0.5u  l=6u
xrbot   vocm   obot   vss         rppd          w=0.5u  l=30u
xcocm   vocm   vss                cap_cmim      w=40u   l=40u
xcsense vsense vss                cap_cmim      w=20u   l=20u

*-- power-down -----------------------------------------------------
xmpdn   pdb    pd     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
xmpdp   pdb    pd     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u

* The reference switch opens so that the chip's generator saturates.
* Pulling iref to vss instead would leave its 10 uA flowing. Both
* halves conduct, because at slow_cold the diode sits near 0.6 V where
* a lone NMOS has little drive. The long channels keep the open
* switch's leakage from the generator low.
xmswn   iref   pdb    iin    vss  sg13_lv_nmos  w=2u    l=0.5u
xmswp   iref   pd     iin    vdd  sg13_lv_pmos  w=4u    l=0.5u
xmoffi  iin    pd     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

* mirror gates to their rails
xmoffp  vbp    pdb    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
xmoffc  vbpc   pdb    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
xmoffn  vbn    pd     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
xmoffnc vbnc   pd     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

* replica levels
xmoffr1 vref1  pd     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
xmoffr2 vbcm2  pdb    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
xmoffcm vcmi   pd     vss    vss  sg13_lv_nmos  w=1u    l=0.13u
xmoffcl vclamp pd     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

* vocm divider opened at the bottom, so xrtop takes vocm to vdd.
* The switch is wide because half of its drop appears on vocm.
xmswo   obot   pdb    vss    vss  sg13_lv_nmos  w=20u   l=0.13u ng=2

.ends bias
