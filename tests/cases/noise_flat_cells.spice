* extracted core of the noise groups case
.subckt core inp inn outp outn o1p o1n cm1 cm2 vdd vss
X0 xcmfb_cmx o1p xcmfb_tp vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u
X1 outp cm2 vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=1u
X2 o1p inp xota_xa vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u
X3 o1p xota_rc vss rppd w=1u l=1u
X4 cm1 cm1 vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=1u
X5 outp o1p xota_np2 vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u
.ends core
