*-----------------------------------------------------------------
* nextstage.spice  next-stage input load for the testbenches
*-----------------------------------------------------------------
* Each side is a transmission gate of the input gate's design into
* 0.5 pF of cap_cmim, on in hold and reset to half the supply in
* track. Its clock buffers run from their own supply pin, so the
* testbench can keep their current out of the power figure.

.subckt nextstage outp outn clk vdd vss

*-- clock buffers --------------------------------------------------
xi1p  clkb  clk   vdd   vdd   sg13_lv_pmos  w=4u   l=0.13u
xi1n  clkb  clk   vss   vss   sg13_lv_nmos  w=2u   l=0.13u
xi2p  on    clkb  vdd   vdd   sg13_lv_pmos  w=40u  l=0.13u  ng=4
xi2n  on    clkb  vss   vss   sg13_lv_nmos  w=20u  l=0.13u  ng=2
xi3p  onb   on    vdd   vdd   sg13_lv_pmos  w=40u  l=0.13u  ng=4
xi3n  onb   on    vss   vss   sg13_lv_nmos  w=20u  l=0.13u  ng=2

*-- reset level ----------------------------------------------------
evcm  vcm   vss   vol='v(vdd, vss)/2'

*-- sampling gates, the input gate's design ------------------------
xgp   outp  capp  on   onb  vdd  vss  sampler_input_gate
xgn   outn  capn  on   onb  vdd  vss  sampler_input_gate

*-- sampling capacitors, 0.5 pF ------------------------------------
xcp   capp  vss   cap_cmim  w=18.25u  l=18.25u
xcn   capn  vss   cap_cmim  w=18.25u  l=18.25u

*-- reset in track -------------------------------------------------
xrp   capp  vcm   onb  on   vdd  vss  sampler_short_gate
xrn   capn  vcm   onb  on   vdd  vss  sampler_short_gate

.ends nextstage
