*-----------------------------------------------------------------
* phasegen.spice  non-overlapping track and hold phase generator
*-----------------------------------------------------------------

*-----------------------------------------------------------------
* Gates
*-----------------------------------------------------------------

.subckt phasegen_inv in out vdd vss wn=1u wp=2u l=0.13u nf=1
xn      out  in  vss  vss  sg13_lv_nmos  w={wn}  l={l}  ng={nf}
xp      out  in  vdd  vdd  sg13_lv_pmos  w={wp}  l={l}  ng={nf}
.ends phasegen_inv

* input b is nearest the output, so it takes the later signal
.subckt phasegen_nor a b out vdd vss wn=1u wp=4u nf=1
xna     out  a    vss  vss  sg13_lv_nmos  w={wn}  l=0.13u  ng={nf}
xnb     out  b    vss  vss  sg13_lv_nmos  w={wn}  l=0.13u  ng={nf}
xpa     mid  a    vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u  ng={nf}
xpb     out  b    mid  vdd  sg13_lv_pmos  w={wp}  l=0.13u  ng={nf}
.ends phasegen_nor

* input a is nearest the output, so the clock leaves the lower node
* charged once and never switches it while en is low
.subckt phasegen_nand a en out vdd vss wn=1u wp=2u
xna     out  a    mid  vss  sg13_lv_nmos  w={wn}  l=0.13u
xnen    mid  en   vss  vss  sg13_lv_nmos  w={wn}  l=0.13u
xpa     out  a    vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u
xpen    out  en   vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u
.ends phasegen_nand

* out = not (a and en, or b), the nor above with a gated by en
.subckt phasegen_aoi a en b out vdd vss wn=1u wna=2u wp=4u nf=1
xna     out  a    low  vss  sg13_lv_nmos  w={wna}  l=0.13u  ng={nf}
xnen    low  en   vss  vss  sg13_lv_nmos  w={wna}  l=0.13u  ng={nf}
xnb     out  b    vss  vss  sg13_lv_nmos  w={wn}   l=0.13u  ng={nf}
xpa     mid  a    vdd  vdd  sg13_lv_pmos  w={wp}   l=0.13u  ng={nf}
xpen    mid  en   vdd  vdd  sg13_lv_pmos  w={wp}   l=0.13u  ng={nf}
xpb     out  b    mid  vdd  sg13_lv_pmos  w={wp}   l=0.13u  ng={nf}
.ends phasegen_aoi

* The RC part of this delay follows the rppd and cap_cmim corners and
* not the MOS corner, which narrows the gap spread a little.
.subckt phasegen_delay in out vdd vss rl=1u wi=1u wn=2u wp=4u
xin     slow  in    vss  vss  sg13_lv_nmos  w={wi}    l=0.13u
xip     slow  in    vdd  vdd  sg13_lv_pmos  w={2*wi}  l=0.13u
xr      slow  rc    vss  rppd  w=0.5u  l={rl}
xc      rc    vss   cap_cmim  w=7u  l=7u
xon     out   rc    vss  vss  sg13_lv_nmos  w={wn}  l=0.13u
xop     out   rc    vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u
.ends phasegen_delay

*-----------------------------------------------------------------
* Phase generator
*-----------------------------------------------------------------

* Track is clk low (p1), hold is clk high (p2). Each side of the
* latch is released only by the last line of the other side to turn
* off (p1 and p2b), taken after its driver so that the gaps hold with
* the real switch load. The latch is metastable at the operating
* point, so a transient must set track, hold0, hold and p1late by .ic.
.subckt phasegen clk p1 p1b p1e p1eb p2 p2b pd vdd vss

* clock input, gated by run
xclkb   clk    run    clkb    vdd vss  phasegen_nand  wn=2u  wp=2u

* latch
xnora   clk    run    hold    track   vdd vss  phasegen_aoi  wn=4u  wna=8u  wp=16u  nf=2
xnorb   clkb   p1late hold0   vdd vss  phasegen_nor  wn=2u  wp=8u

* early phase, sampling instant
xie     track  p1eb   vdd vss  phasegen_inv  wn=6u    wp=12u   nf=2
xiee    p1eb   p1e    vdd vss  phasegen_inv  wn=2u    wp=4u

* track delay ahead of p1 and p1b
xd1     p1e    d1     vdd vss  phasegen_inv  wn=1u    wp=2u    l=0.18u
xd2     d1     d2     vdd vss  phasegen_inv  wn=4u    wp=8u    nf=2
xi3     d2     x3     vdd vss  phasegen_inv  wn=8u    wp=16u   nf=2

* track drivers
xdrv1b  d2     p1b    vdd vss  phasegen_inv  wn=20u   wp=40u   nf=5
xdrv1   x3     p1     vdd vss  phasegen_inv  wn=32u   wp=64u   nf=8

* p1 to p2 gap
xg1     p1     p1late vdd vss  phasegen_delay  rl=0.5u  wi=4u  wn=2u  wp=4u

* hold chain
xj1     hold0  y1     vdd vss  phasegen_inv  wn=3u    wp=6u
xj2     y1     y2     vdd vss  phasegen_inv  wn=5u    wp=10u

* hold drivers
xdrv2   y1     p2     vdd vss  phasegen_inv  wn=12u   wp=24u   nf=3
xdrv2b  y2     p2b    vdd vss  phasegen_inv  wn=10u   wp=20u   nf=3

* p2b back to the track side
xk      p2b    k      vdd vss  phasegen_inv  wn=2u    wp=4u
xg2     k      hold   vdd vss  phasegen_delay  rl=2u    wi=4u  wn=2u  wp=4u

* power-down
* pd sets both latches at once and stops the clock into the phase
* latch, which then rests in track. After pd falls the first latch
* clears in a hold and the second only in the track after it, so the
* phases resume with a whole hold. Both latches are bistable at the
* operating point and need a start level.
xawake  pd     awake   vdd vss  phasegen_inv   wn=0.5u  wp=1u
xclkw   clk    awake   clkwake  vdd vss  phasegen_nand  wn=0.5u  wp=1u
xclr1   pd     clkwake clear1   vdd vss  phasegen_nor   wn=0.5u  wp=1u
xslp1   clear1 wake1   sleep1   vdd vss  phasegen_nor   wn=0.5u  wp=1u
xwake1  pd     sleep1  wake1    vdd vss  phasegen_nor   wn=0.5u  wp=1u
xclr2   sleep1 clk     clear2   vdd vss  phasegen_nor   wn=0.5u  wp=1u
xslp2   clear2 run     sleep2   vdd vss  phasegen_nor   wn=0.5u  wp=1u
xrun    pd     sleep2  run      vdd vss  phasegen_nor   wn=1u    wp=4u

.ends phasegen
