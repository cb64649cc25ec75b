v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state phase-frequency detector} 40 60 0 0 0.4 0.4 {}
C {ipin.sym} 40 200 0 0 {name=p1 lab=ref}
C {ipin.sym} 40 230 0 0 {name=p2 lab=fb}
C {ipin.sym} 40 260 0 0 {name=p3 lab=pfd_en}
C {opin.sym} 40 290 0 0 {name=p4 lab=up}
C {opin.sym} 40 320 0 0 {name=p5 lab=upb}
C {opin.sym} 40 350 0 0 {name=p6 lab=dn}
C {opin.sym} 40 380 0 0 {name=p7 lab=dnb}
C {iopin.sym} 40 410 0 0 {name=p8 lab=vdd}
C {iopin.sym} 40 440 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=Mu1p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.9p ad=0.9p ps=6.6u pd=6.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 230 0 1 {name=l1 lab=pre_top_up}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 220 170 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vdd}
T {series PMOS stops precharge during reset} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 200 0 0 {name=Mu2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.9p ad=0.9p ps=6.6u pd=6.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 230 0 1 {name=l5 lab=pre_up}
C {lab_pin.sym} 520 200 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 560 170 0 1 {name=l7 lab=pre_top_up}
C {lab_pin.sym} 560 200 0 1 {name=l8 lab=vdd}
T {precharge while clock low} 600 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 200 0 0 {name=Mu1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 170 0 1 {name=l9 lab=pre_up}
C {lab_pin.sym} 860 200 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 900 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 900 200 0 1 {name=l12 lab=vss}
T {reset discharge, one stage of the overlap} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 200 0 0 {name=Mu3p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.8p ad=1.8p ps=12.6u pd=12.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 230 0 1 {name=l13 lab=eval_up}
C {lab_pin.sym} 1200 200 0 0 {name=l14 lab=pre_up}
C {lab_pin.sym} 1240 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1240 200 0 1 {name=l16 lab=vdd}
T {pulls eval high on reset, one stage of the overlap} 1280 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=Mu2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 170 0 1 {name=l17 lab=eval_up}
C {lab_pin.sym} 1540 200 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1580 230 0 1 {name=l19 lab=eval_mid_up}
C {lab_pin.sym} 1580 200 0 1 {name=l20 lab=vss}
T {clock edge evaluate, stack of two} 1620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=Mu3n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 170 0 1 {name=l21 lab=eval_mid_up}
C {lab_pin.sym} 1880 200 0 0 {name=l22 lab=pre_up}
C {lab_pin.sym} 1920 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1920 200 0 1 {name=l24 lab=vss}
T {stack of two, as fast as the clock device} 1960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=Muqn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.9p ad=0.9p ps=6.6u pd=6.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 390 0 1 {name=l25 lab=q_up}
C {lab_pin.sym} 180 420 0 0 {name=l26 lab=eval_up}
C {lab_pin.sym} 220 450 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 420 0 1 {name=l28 lab=vss}
T {drives the NAND and both output paths} 260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 420 0 0 {name=Muqp l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.8p ad=1.8p ps=12.6u pd=12.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 450 0 1 {name=l29 lab=q_up}
C {lab_pin.sym} 520 420 0 0 {name=l30 lab=eval_up}
C {lab_pin.sym} 560 390 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 560 420 0 1 {name=l32 lab=vdd}
T {drives the NAND and both output paths} 600 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 420 0 0 {name=Muan l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.42p ad=0.42p ps=3.4u pd=3.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 390 0 1 {name=l33 lab=qb_up}
C {lab_pin.sym} 860 420 0 0 {name=l34 lab=q_up}
C {lab_pin.sym} 900 450 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 900 420 0 1 {name=l36 lab=vss}
T {drives the output stage} 940 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 420 0 0 {name=Muap l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.84p ad=0.84p ps=6.2u pd=6.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 450 0 1 {name=l37 lab=qb_up}
C {lab_pin.sym} 1200 420 0 0 {name=l38 lab=q_up}
C {lab_pin.sym} 1240 390 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1240 420 0 1 {name=l40 lab=vdd}
T {drives the output stage} 1280 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 420 0 0 {name=Muon l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.9p ad=0.9p ps=6.6u pd=6.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 390 0 1 {name=l41 lab=up}
C {lab_pin.sym} 1540 420 0 0 {name=l42 lab=qb_up}
C {lab_pin.sym} 1580 450 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1580 420 0 1 {name=l44 lab=vss}
T {fast fall: both PMOS switches on at the crossing} 1620 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 420 0 0 {name=Muop l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.36p ad=0.36p ps=3u pd=3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 450 0 1 {name=l45 lab=up}
C {lab_pin.sym} 1880 420 0 0 {name=l46 lab=qb_up}
C {lab_pin.sym} 1920 390 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1920 420 0 1 {name=l48 lab=vdd}
T {fast fall: both PMOS switches on at the crossing} 1960 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=Mutn l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.42p ad=0.42p ps=3.4u pd=3.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 610 0 1 {name=l49 lab=pass_up}
C {lab_pin.sym} 180 640 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 220 670 0 1 {name=l51 lab=q_up}
C {lab_pin.sym} 220 640 0 1 {name=l52 lab=vss}
T {pass gate stands for one inverter delay} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 640 0 0 {name=Mutp l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.84p ad=0.84p ps=6.2u pd=6.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 670 0 1 {name=l53 lab=pass_up}
C {lab_pin.sym} 520 640 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 560 610 0 1 {name=l55 lab=q_up}
C {lab_pin.sym} 560 640 0 1 {name=l56 lab=vdd}
T {pass gate stands for one inverter delay} 600 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 640 0 0 {name=Mubn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.9p ad=0.9p ps=6.6u pd=6.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 610 0 1 {name=l57 lab=upb}
C {lab_pin.sym} 860 640 0 0 {name=l58 lab=pass_up}
C {lab_pin.sym} 900 670 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 900 640 0 1 {name=l60 lab=vss}
T {fast fall: both PMOS switches on at the crossing} 940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 640 0 0 {name=Mubp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.36p ad=0.36p ps=3u pd=3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 670 0 1 {name=l61 lab=upb}
C {lab_pin.sym} 1200 640 0 0 {name=l62 lab=pass_up}
C {lab_pin.sym} 1240 610 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1240 640 0 1 {name=l64 lab=vdd}
T {fast fall: both PMOS switches on at the crossing} 1280 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 640 0 0 {name=Md1p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.9p ad=0.9p ps=6.6u pd=6.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 670 0 1 {name=l65 lab=pre_top_dn}
C {lab_pin.sym} 1540 640 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 1580 610 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1580 640 0 1 {name=l68 lab=vdd}
T {series PMOS stops precharge during reset} 1620 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 640 0 0 {name=Md2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.9p ad=0.9p ps=6.6u pd=6.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 670 0 1 {name=l69 lab=pre_dn}
C {lab_pin.sym} 1880 640 0 0 {name=l70 lab=fb}
C {lab_pin.sym} 1920 610 0 1 {name=l71 lab=pre_top_dn}
C {lab_pin.sym} 1920 640 0 1 {name=l72 lab=vdd}
T {precharge while clock low} 1960 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=Md1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 830 0 1 {name=l73 lab=pre_dn}
C {lab_pin.sym} 180 860 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 220 890 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 220 860 0 1 {name=l76 lab=vss}
T {reset discharge, one stage of the overlap} 260 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 860 0 0 {name=Md3p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.8p ad=1.8p ps=12.6u pd=12.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 890 0 1 {name=l77 lab=eval_dn}
C {lab_pin.sym} 520 860 0 0 {name=l78 lab=pre_dn}
C {lab_pin.sym} 560 830 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 560 860 0 1 {name=l80 lab=vdd}
T {pulls eval high on reset, one stage of the overlap} 600 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 860 0 0 {name=Md2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 830 0 1 {name=l81 lab=eval_dn}
C {lab_pin.sym} 860 860 0 0 {name=l82 lab=fb}
C {lab_pin.sym} 900 890 0 1 {name=l83 lab=eval_mid_dn}
C {lab_pin.sym} 900 860 0 1 {name=l84 lab=vss}
T {clock edge evaluate, stack of two} 940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 860 0 0 {name=Md3n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 830 0 1 {name=l85 lab=eval_mid_dn}
C {lab_pin.sym} 1200 860 0 0 {name=l86 lab=pre_dn}
C {lab_pin.sym} 1240 890 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1240 860 0 1 {name=l88 lab=vss}
T {stack of two, as fast as the clock device} 1280 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 860 0 0 {name=Mdqn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.9p ad=0.9p ps=6.6u pd=6.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 830 0 1 {name=l89 lab=q_dn}
C {lab_pin.sym} 1540 860 0 0 {name=l90 lab=eval_dn}
C {lab_pin.sym} 1580 890 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1580 860 0 1 {name=l92 lab=vss}
T {drives the NAND and both output paths} 1620 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 860 0 0 {name=Mdqp l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.8p ad=1.8p ps=12.6u pd=12.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 890 0 1 {name=l93 lab=q_dn}
C {lab_pin.sym} 1880 860 0 0 {name=l94 lab=eval_dn}
C {lab_pin.sym} 1920 830 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1920 860 0 1 {name=l96 lab=vdd}
T {drives the NAND and both output paths} 1960 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1080 0 0 {name=Mdan l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.21p ad=0.21p ps=2u pd=2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1050 0 1 {name=l97 lab=qb_dn}
C {lab_pin.sym} 180 1080 0 0 {name=l98 lab=q_dn}
C {lab_pin.sym} 220 1110 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 220 1080 0 1 {name=l100 lab=vss}
T {weak NMOS delays the down start to balance the pump charge} 260 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1080 0 0 {name=Mdap l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.84p ad=0.84p ps=6.2u pd=6.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 1110 0 1 {name=l101 lab=qb_dn}
C {lab_pin.sym} 520 1080 0 0 {name=l102 lab=q_dn}
C {lab_pin.sym} 560 1050 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 560 1080 0 1 {name=l104 lab=vdd}
T {weak NMOS delays the down start to balance the pump charge} 600 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1080 0 0 {name=Mdon l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 1050 0 1 {name=l105 lab=dn}
C {lab_pin.sym} 860 1080 0 0 {name=l106 lab=qb_dn}
C {lab_pin.sym} 900 1110 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 900 1080 0 1 {name=l108 lab=vss}
T {fast rise: both NMOS switches on at the crossing} 940 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1080 0 0 {name=Mdop l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.8p ad=1.8p ps=12.6u pd=12.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 1110 0 1 {name=l109 lab=dn}
C {lab_pin.sym} 1200 1080 0 0 {name=l110 lab=qb_dn}
C {lab_pin.sym} 1240 1050 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1240 1080 0 1 {name=l112 lab=vdd}
T {fast rise: both NMOS switches on at the crossing} 1280 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1080 0 0 {name=Mdtn l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.42p ad=0.42p ps=3.4u pd=3.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1050 0 1 {name=l113 lab=pass_dn}
C {lab_pin.sym} 1540 1080 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1580 1110 0 1 {name=l115 lab=q_dn}
C {lab_pin.sym} 1580 1080 0 1 {name=l116 lab=vss}
T {pass gate stands for one inverter delay} 1620 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1080 0 0 {name=Mdtp l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.84p ad=0.84p ps=6.2u pd=6.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 1110 0 1 {name=l117 lab=pass_dn}
C {lab_pin.sym} 1880 1080 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1920 1050 0 1 {name=l119 lab=q_dn}
C {lab_pin.sym} 1920 1080 0 1 {name=l120 lab=vdd}
T {pass gate stands for one inverter delay} 1960 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=Mdbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1270 0 1 {name=l121 lab=dnb}
C {lab_pin.sym} 180 1300 0 0 {name=l122 lab=pass_dn}
C {lab_pin.sym} 220 1330 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 220 1300 0 1 {name=l124 lab=vss}
T {fast rise: both NMOS switches on at the crossing} 260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1300 0 0 {name=Mdbp l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.8p ad=1.8p ps=12.6u pd=12.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 1330 0 1 {name=l125 lab=dnb}
C {lab_pin.sym} 520 1300 0 0 {name=l126 lab=pass_dn}
C {lab_pin.sym} 560 1270 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 560 1300 0 1 {name=l128 lab=vdd}
T {fast rise: both NMOS switches on at the crossing} 600 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1300 0 0 {name=Menn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 1270 0 1 {name=l129 lab=en_b}
C {lab_pin.sym} 860 1300 0 0 {name=l130 lab=pfd_en}
C {lab_pin.sym} 900 1330 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 900 1300 0 1 {name=l132 lab=vss}
T {static, off the timing path} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1300 0 0 {name=Menp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 1330 0 1 {name=l133 lab=en_b}
C {lab_pin.sym} 1200 1300 0 0 {name=l134 lab=pfd_en}
C {lab_pin.sym} 1240 1270 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1240 1300 0 1 {name=l136 lab=vdd}
T {static, off the timing path} 1280 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=Mr1n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.8p ad=1.8p ps=12.6u pd=12.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1270 0 1 {name=l137 lab=both_b}
C {lab_pin.sym} 1540 1300 0 0 {name=l138 lab=q_up}
C {lab_pin.sym} 1580 1330 0 1 {name=l139 lab=both_mid}
C {lab_pin.sym} 1580 1300 0 1 {name=l140 lab=vss}
T {stack of two, first stage of the overlap} 1620 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1300 0 0 {name=Mr2n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.8p ad=1.8p ps=12.6u pd=12.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 1270 0 1 {name=l141 lab=both_mid}
C {lab_pin.sym} 1880 1300 0 0 {name=l142 lab=q_dn}
C {lab_pin.sym} 1920 1330 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1920 1300 0 1 {name=l144 lab=vss}
T {stack of two, first stage of the overlap} 1960 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1520 0 0 {name=Mr3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1490 0 1 {name=l145 lab=both_b}
C {lab_pin.sym} 180 1520 0 0 {name=l146 lab=en_b}
C {lab_pin.sym} 220 1550 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 220 1520 0 1 {name=l148 lab=vss}
T {enable low holds reset, not timed} 260 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1520 0 0 {name=Mr1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 1550 0 1 {name=l149 lab=both_b}
C {lab_pin.sym} 520 1520 0 0 {name=l150 lab=q_up}
C {lab_pin.sym} 560 1490 0 1 {name=l151 lab=both_top}
C {lab_pin.sym} 560 1520 0 1 {name=l152 lab=vdd}
T {parallel pull-up over the enable} 600 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1520 0 0 {name=Mr2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 1550 0 1 {name=l153 lab=both_b}
C {lab_pin.sym} 860 1520 0 0 {name=l154 lab=q_dn}
C {lab_pin.sym} 900 1490 0 1 {name=l155 lab=both_top}
C {lab_pin.sym} 900 1520 0 1 {name=l156 lab=vdd}
T {parallel pull-up over the enable} 940 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1520 0 0 {name=Mr3p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.4p ad=2.4p ps=16.6u pd=16.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 1550 0 1 {name=l157 lab=both_top}
C {lab_pin.sym} 1200 1520 0 0 {name=l158 lab=en_b}
C {lab_pin.sym} 1240 1490 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1240 1520 0 1 {name=l160 lab=vdd}
T {series with the pull-ups, wide} 1280 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1520 0 0 {name=Mc1n l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.72p ad=0.72p ps=5.4u pd=5.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1490 0 1 {name=l161 lab=rst}
C {lab_pin.sym} 1540 1520 0 0 {name=l162 lab=both_b}
C {lab_pin.sym} 1580 1550 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1580 1520 0 1 {name=l164 lab=vss}
T {reset delay, an odd chain sets the overlap} 1620 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1520 0 0 {name=Mc1p l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.44p ad=1.44p ps=10.2u pd=10.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 1550 0 1 {name=l165 lab=rst}
C {lab_pin.sym} 1880 1520 0 0 {name=l166 lab=both_b}
C {lab_pin.sym} 1920 1490 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1920 1520 0 1 {name=l168 lab=vdd}
T {reset delay, an odd chain sets the overlap} 1960 1460 0 0 0.2 0.2 {}
C {capa.sym} 200 1740 0 0 {name=Cwire_up m=1 value=4f}
C {lab_pin.sym} 200 1710 0 1 {name=l169 lab=up}
C {lab_pin.sym} 200 1770 0 1 {name=l170 lab=vss}
T {estimated route} 260 1680 0 0 0.2 0.2 {}
C {capa.sym} 540 1740 0 0 {name=Cwire_upb m=1 value=4f}
C {lab_pin.sym} 540 1710 0 1 {name=l171 lab=upb}
C {lab_pin.sym} 540 1770 0 1 {name=l172 lab=vss}
T {estimated route} 600 1680 0 0 0.2 0.2 {}
C {capa.sym} 880 1740 0 0 {name=Cwire_dn m=1 value=4f}
C {lab_pin.sym} 880 1710 0 1 {name=l173 lab=dn}
C {lab_pin.sym} 880 1770 0 1 {name=l174 lab=vss}
T {estimated route} 940 1680 0 0 0.2 0.2 {}
C {capa.sym} 1220 1740 0 0 {name=Cwire_dnb m=1 value=4f}
C {lab_pin.sym} 1220 1710 0 1 {name=l175 lab=dnb}
C {lab_pin.sym} 1220 1770 0 1 {name=l176 lab=vss}
T {estimated route} 1280 1680 0 0 0.2 0.2 {}
C {capa.sym} 1560 1740 0 0 {name=Cwire_rst m=1 value=3f}
C {lab_pin.sym} 1560 1710 0 1 {name=l177 lab=rst}
C {lab_pin.sym} 1560 1770 0 1 {name=l178 lab=vss}
T {estimated route} 1620 1680 0 0 0.2 0.2 {}
C {capa.sym} 1900 1740 0 0 {name=Cwire_ref m=1 value=2f}
C {lab_pin.sym} 1900 1710 0 1 {name=l179 lab=ref}
C {lab_pin.sym} 1900 1770 0 1 {name=l180 lab=vss}
T {estimated route} 1960 1680 0 0 0.2 0.2 {}
C {capa.sym} 200 1960 0 0 {name=Cwire_fb m=1 value=2f}
C {lab_pin.sym} 200 1930 0 1 {name=l181 lab=fb}
C {lab_pin.sym} 200 1990 0 1 {name=l182 lab=vss}
T {estimated route} 260 1900 0 0 0.2 0.2 {}
