* fingers of two devices and one lone device
.subckt cell a b c vdd vss
X0 a b c vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=1u pre_layout=0
X1 c b a vss sg13_hv_nmos ad=0.4p pd=2u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X2 a b c vss sg13_hv_nmos ad=0.95p pd=5.38u
+ as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X3 a b c vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X4 vdd a b vdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X5 a c vss rppd l=96.25u w=1u
X6 b vss cap_cmim l=58u w=57.5u
C0 a vss 1.5e-15
.ends cell
