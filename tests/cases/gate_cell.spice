* two gate devices, one written without a length
.subckt gate_cell a b on onb vdd vss
xmeqp   a  onb  b  vdd  sg13_lv_pmos  w=40u  l=0.5u
xmeqn   a  on   b  vss  sg13_lv_nmos  w=20u  l=1u   ng=2
xmbad   a  on   b  vss  sg13_lv_nmos  w=20u
.ends gate_cell
