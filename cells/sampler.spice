*-----------------------------------------------------------------
* sampler.spice  bottom-plate sampling gates and flip-around Cs
*-----------------------------------------------------------------

*-----------------------------------------------------------------
* Switch cells
*-----------------------------------------------------------------

* PMOS fingers are 5 um wide. The kit's PMOS model loses most of its
* drive on single fingers wider than about 15 um, so wide gates are
* always drawn as many fingers.

* input gate, also the next stage's gate in the testbenches
* Near 0.65 V at slow_cold neither device conducts well. NMOS fingers
* stay at 10 um, the widest the kit's model was fitted on, because
* the model keeps lowering the threshold of wider fingers. Width,
* lengths and the PMOS share come from a sweep of the tracking budget
* about each input centre.
.subckt sampler_input_gate a b on onb vdd vss
xn      a  on   b  vss  sg13_lv_nmos  w=480u  l=0.25u ng=48
xp      a  onb  b  vdd  sg13_lv_pmos  w=160u  l=0.2u  ng=32
.ends sampler_input_gate

* flip gate, inside the hold loop
.subckt sampler_flip_gate a b on onb vdd vss
xn      a  on   b  vss  sg13_lv_nmos  w=40u   l=0.4u  ng=8
xp      a  onb  b  vdd  sg13_lv_pmos  w=40u   l=0.3u  ng=8
.ends sampler_flip_gate

* output short, NMOS longer for a lower threshold at mid-rail
.subckt sampler_short_gate a b on onb vdd vss
xn      a  on   b  vss  sg13_lv_nmos  w=20u   l=0.5u  ng=4
xp      a  onb  b  vdd  sg13_lv_pmos  w=20u   l=0.3u  ng=4
.ends sampler_short_gate

* top-plate gate, PMOS only because vcmi sits near 0.8 V
.subckt sampler_top_gate a b onb vdd
xp      a  onb  b  vdd  sg13_lv_pmos  w=40u   l=0.13u ng=8
.ends sampler_top_gate

*-----------------------------------------------------------------
* Sampler
*-----------------------------------------------------------------

* The capacitor sampled from inp has its top plate on sumn and flips
* to outp, so the held outp - outn equals the sampled inp - inn. The
* OTA's non-inverting input goes on sump and its inverting input on
* sumn, which closes each capacitor's loop with negative feedback.
.subckt sampler inp inn sump sumn outp outn vcmi p1 p1b p1e p1eb p2 p2b pd vdd vss

* positive input
xgip    inp   botp  p1    p1b   vdd  vss  sampler_input_gate
xcsp    sumn  botp  cap_cmim  w=32.6u  l=32.6u
xtopp   sumn  vcmi  p1eb  vdd   sampler_top_gate
xflipp  botp  outp  p2    p2b   vdd  vss  sampler_flip_gate

* negative input
xgin    inn   botn  p1    p1b   vdd  vss  sampler_input_gate
xcsn    sump  botn  cap_cmim  w=32.6u  l=32.6u
xtopn   sump  vcmi  p1eb  vdd   sampler_top_gate
xflipn  botn  outn  p2    p2b   vdd  vss  sampler_flip_gate

* output reset in track
xshort  outp  outn  p1    p1b   vdd  vss  sampler_short_gate

* outputs held at vss in power-down
* These sit here and not in the drawn core, where their tracks out
* to the output trunks added 14 and 21 fF to outp and outn.
xpdop   outp  pd    vss   vss   sg13_lv_nmos  w=1u  l=0.13u
xpdon   outn  pd    vss   vss   sg13_lv_nmos  w=1u  l=0.13u

.ends sampler
