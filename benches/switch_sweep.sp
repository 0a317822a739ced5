*-----------------------------------------------------------------
* switch_sweep.sp  on-resistance and capacitance of sampler switches
*-----------------------------------------------------------------
* Run in a folder that holds corner.lib, sampler.spice, the core's
* gates and the sampling capacitor that tools/switch_sweep.py writes.
.include corner.lib
.include sampler.spice
.include core_gates.spice
.include sampling_cap.spice

*-----------------------------------------------------------------
* Levels
*-----------------------------------------------------------------
vsup    vdd   0    {vdd}
vmid    mid   0    {vdd/2}
vlevel  x     mid  dc 0
vtop    top   0    dc 0.8

*-----------------------------------------------------------------
* Resistance
*-----------------------------------------------------------------
* Each gate is on, one end sits at the level and 10 uA flows into
* the other, so R = (v(end) - v(level)) / 10 uA.
xinput  x     rinput  vdd  0    vdd  0  sampler_input_gate
iinput  0     rinput  dc 10u
xflip   x     rflip   vdd  0    vdd  0  sampler_flip_gate
iflip   0     rflip   dc 10u
xshort  x     rshort  vdd  0    vdd  0  sampler_short_gate
ishort  0     rshort  dc 10u
xtopg   top   rtop    0    vdd  sampler_top_gate
itop    0     rtop    dc 10u
xequal  x     requal  vdd  0    vdd  0  ota_equalizer_gate
iequal  0     requal  dc 10u
xrefr   x     rrefr   vdd  0    vdd  0  cmfb_refresh_gate
irefr   0     rrefr   dc 10u
xtrans  x     rtrans  vdd  0    vdd  0  cmfb_transfer_gate
itrans  0     rtrans  dc 10u

*-----------------------------------------------------------------
* Input gate capacitance
*-----------------------------------------------------------------
* on: both ends at the level, as seen from the source in track
* off: input end at the level, far end at mid-rail, as in hold
vcon    con   x    dc 0 ac 1
xinon   con   con     vdd  0    vdd  0  sampler_input_gate
vcoff   coff  x    dc 0 ac 1
xinoff  coff  mid     0    vdd  vdd  0  sampler_input_gate

* sampling capacitor at the corner
vcs     cs    0    dc 0 ac 1
xcs     cs    0    sampling_cap

.control
set wr_singlescale
set wr_vecnames
set numdgt=6

dc vlevel -0.35 0.35 0.025
let r_input = (v(rinput) - v(x)) / 10u
let r_flip  = (v(rflip)  - v(x)) / 10u
let r_short = (v(rshort) - v(x)) / 10u
let r_equalizer = (v(requal) - v(x)) / 10u
let r_refresh   = (v(rrefr)  - v(x)) / 10u
let r_transfer  = (v(rtrans) - v(x)) / 10u
let level   = v(x)
wrdata switch_r.txt level r_input r_flip r_short r_equalizer r_refresh r_transfer

dc vtop 0.65 0.95 0.025
let r_top = (v(rtop) - v(top)) / 10u
wrdata switch_top.txt r_top

* capacitance on the resistance sweep's levels
foreach offset -0.350 -0.325 -0.300 -0.275 -0.250 -0.225 -0.200 -0.175 -0.150 -0.125 -0.100 -0.075 -0.050 -0.025 0.000 0.025 0.050 0.075 0.100 0.125 0.150 0.175 0.200 0.225 0.250 0.275 0.300 0.325 0.350
  alter vlevel dc = $offset
  ac lin 1 10meg 10meg
  let c_on  = -imag(i(vcon))  / (2*pi*10meg)
  let c_off = -imag(i(vcoff)) / (2*pi*10meg)
  let c_s   = -imag(i(vcs))   / (2*pi*10meg)
  echo "cap $offset $&c_on $&c_off" >> switch_c.txt
end
echo "cs $&c_s" >> switch_c.txt
.endc

.end
