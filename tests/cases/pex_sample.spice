* sample of a flat extraction by Magic: a switch drawn as two slices of two fingers, a varactor of four fingers,
* a bias resistor in three pieces, a floating piece and couplings of several sizes
.subckt sample outp outn ctl bias on vss
X0 bp on bn vss sg13_lv_nmos ad=3.162p pd=19.28u as=1.767p ps=9.68u w=9.3u l=0.13u pre_layout=0
X1 bn on bp vss sg13_lv_nmos ad=1.767p pd=9.68u as=3.162p ps=19.28u w=9.3u l=0.13u pre_layout=0
X2 bp on bn vss sg13_lv_nmos ad=3.162p pd=19.28u as=1.767p ps=9.68u w=9.3u l=0.13u pre_layout=0
X3 bn on bp vss sg13_lv_nmos ad=1.767p pd=9.68u as=3.162p ps=19.28u w=9.3u l=0.13u pre_layout=0
X4 ctl gp ctl vss sg13_lv_nmos ad=0.68p pd=4.68u as=6.25p ps=55.36u w=2u l=0.2u pre_layout=0 rfmode=1
X5 ctl gp ctl vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.2u pre_layout=0 rfmode=1
X6 ctl gp ctl vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.2u pre_layout=0 rfmode=1
X7 ctl gp ctl vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.2u pre_layout=0 rfmode=1
X8 outp bp cap_cmim l=4.11u w=4.11u
X9 outn bn cap_cmim l=4.11u w=4.11u
X10 bp joint_a vss rppd l=16u w=0.5u
X11 joint_b joint_a vss rppd l=16u w=0.5u
X12 joint_b bias vss rppd l=16u w=0.5u
X13 bias on vss rppd l=20u w=0.5u
X14 on bias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 bp bn 2.9e-15
Cw1 bp bn 0.1e-15
Cw2 joint_a vss 0.4e-15
Cw3 joint_b ctl 0.2e-15
Cw4 ctl bias 0.3e-15
Cw5 bias ctl 0.2e-15
Cw6 outp ctl 0.05e-15
Cw7 piece vss 1.5e-15
Cw8 piece bp 0.3e-15
Cw9 piece on 0.2e-15
Cw10 outp vss 51e-15
Rfloat0 piece 0 1e15
.ends sample
