* two gates with the same device names, and a PMOS-only gate
.subckt wide_gate a b on onb vdd vss
xn      a  on   b  vss  sg13_lv_nmos  w=240u  l=0.3u  ng=4
xp      a  onb  b  vdd  sg13_lv_pmos  w=120u  l=0.2u  ng=24
.ends wide_gate

.subckt narrow_gate a b on onb vdd vss
xn      a  on   b  vss  sg13_lv_nmos  w=40u   l=0.4u  ng=8
xp      a  onb  b  vdd  sg13_lv_pmos  w=40u   l=0.3u
.ends narrow_gate

.subckt pmos_gate a b onb vdd
xp      a  onb  b  vdd  sg13_lv_pmos  w=40u   l=0.13u ng=8
.ends pmos_gate
