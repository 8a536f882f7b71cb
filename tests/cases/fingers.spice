* t, extracted by Magic
.subckt t a g h b vss vdd
X0 a g b vss sg13_lv_nmos ad=0.10p pd=1u as=0.20p ps=2u w=0.5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.05p pd=0.5u as=0.30p ps=3u w=0.5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.10p pd=1u as=0.20p ps=2u w=0.5u l=0.13u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=0.10p pd=1u as=0.20p ps=2u w=0.5u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.10p pd=1u as=0.20p ps=2u w=1u l=0.13u pre_layout=0
X5 a g b vdd sg13_lv_pmos ad=0.10p pd=1u as=0.20p ps=2u w=0.5u l=0.13u pre_layout=0
X6 b g a vss sg13_lv_nmos ad=0.20p pd=2u as=0.10p ps=1u w=1u l=0.13u pre_layout=0
Cw0 a b 1.5e-15
.ends t
