v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-steering charge pump} 40 60 0 0 0.4 0.4 {}
C {ipin.sym} 40 200 0 0 {name=p1 lab=up}
C {ipin.sym} 40 230 0 0 {name=p2 lab=upb}
C {ipin.sym} 40 260 0 0 {name=p3 lab=dn}
C {ipin.sym} 40 290 0 0 {name=p4 lab=dnb}
C {iopin.sym} 40 320 0 0 {name=p5 lab=vctrl}
C {ipin.sym} 40 350 0 0 {name=p6 lab=icp0}
C {ipin.sym} 40 380 0 0 {name=p7 lab=icp1}
C {ipin.sym} 40 410 0 0 {name=p8 lab=icp2}
C {ipin.sym} 40 440 0 0 {name=p9 lab=icp3}
C {ipin.sym} 40 470 0 0 {name=p10 lab=fallback}
C {ipin.sym} 40 500 0 0 {name=p11 lab=ibias}
C {iopin.sym} 40 530 0 0 {name=p12 lab=vdd}
C {iopin.sym} 40 560 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mref l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.6p ad=2.4p ps=25.8u pd=17.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=ref_mid}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
T {50 uA in, 12.5 uA a finger} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 200 0 0 {name=Mref_top l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.6p ad=2.4p ps=25.8u pd=17.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 170 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 520 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 560 230 0 1 {name=l7 lab=ref_mid}
C {lab_pin.sym} 560 200 0 1 {name=l8 lab=vss}
T {self-cascode top, holds the lower drain as in the legs} 600 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 200 0 0 {name=Mcode0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 170 0 1 {name=l9 lab=leg_mid0}
C {lab_pin.sym} 860 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 900 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 900 200 0 1 {name=l12 lab=vss}
T {1 x 12.5 uA, as the reference finger} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 200 0 0 {name=Mcode0_top l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 170 0 1 {name=l13 lab=leg0}
C {lab_pin.sym} 1200 200 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1240 230 0 1 {name=l15 lab=leg_mid0}
C {lab_pin.sym} 1240 200 0 1 {name=l16 lab=vss}
T {self-cascode top, as the reference} 1280 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=Mkey0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 170 0 1 {name=l17 lab=code}
C {lab_pin.sym} 1540 200 0 0 {name=l18 lab=icp0}
C {lab_pin.sym} 1580 230 0 1 {name=l19 lab=leg0}
C {lab_pin.sym} 1580 200 0 1 {name=l20 lab=vss}
T {code switch, drop small against the leg} 1620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=Mcode1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.4p ad=1.2p ps=17.2u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 170 0 1 {name=l21 lab=leg_mid1}
C {lab_pin.sym} 1880 200 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1920 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1920 200 0 1 {name=l24 lab=vss}
T {2 x 12.5 uA, as the reference finger} 1960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=Mcode1_top l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.4p ad=1.2p ps=17.2u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 390 0 1 {name=l25 lab=leg1}
C {lab_pin.sym} 180 420 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 220 450 0 1 {name=l27 lab=leg_mid1}
C {lab_pin.sym} 220 420 0 1 {name=l28 lab=vss}
T {self-cascode top, as the reference} 260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 420 0 0 {name=Mkey1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.6p ad=0.3p ps=5.2u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 390 0 1 {name=l29 lab=code}
C {lab_pin.sym} 520 420 0 0 {name=l30 lab=icp1}
C {lab_pin.sym} 560 450 0 1 {name=l31 lab=leg1}
C {lab_pin.sym} 560 420 0 1 {name=l32 lab=vss}
T {code switch, drop small against the leg} 600 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 420 0 0 {name=Mcode2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.6p ad=2.4p ps=25.8u pd=17.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 390 0 1 {name=l33 lab=leg_mid2}
C {lab_pin.sym} 860 420 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 900 450 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 900 420 0 1 {name=l36 lab=vss}
T {4 x 12.5 uA, as the reference finger} 940 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 420 0 0 {name=Mcode2_top l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.6p ad=2.4p ps=25.8u pd=17.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 390 0 1 {name=l37 lab=leg2}
C {lab_pin.sym} 1200 420 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 1240 450 0 1 {name=l39 lab=leg_mid2}
C {lab_pin.sym} 1240 420 0 1 {name=l40 lab=vss}
T {self-cascode top, as the reference} 1280 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 420 0 0 {name=Mkey2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=0.9p ad=0.6p ps=7.8u pd=5.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 390 0 1 {name=l41 lab=code}
C {lab_pin.sym} 1540 420 0 0 {name=l42 lab=icp2}
C {lab_pin.sym} 1580 450 0 1 {name=l43 lab=leg2}
C {lab_pin.sym} 1580 420 0 1 {name=l44 lab=vss}
T {code switch, drop small against the leg} 1620 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 420 0 0 {name=Mcode3 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=6p ad=4.8p ps=43u pd=34.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 390 0 1 {name=l45 lab=leg_mid3}
C {lab_pin.sym} 1880 420 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 1920 450 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1920 420 0 1 {name=l48 lab=vss}
T {8 x 12.5 uA, as the reference finger} 1960 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=Mcode3_top l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=6p ad=4.8p ps=43u pd=34.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 610 0 1 {name=l49 lab=leg3}
C {lab_pin.sym} 180 640 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 220 670 0 1 {name=l51 lab=leg_mid3}
C {lab_pin.sym} 220 640 0 1 {name=l52 lab=vss}
T {self-cascode top, as the reference} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 640 0 0 {name=Mkey3 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.5p ad=1.2p ps=13u pd=10.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 610 0 1 {name=l53 lab=code}
C {lab_pin.sym} 520 640 0 0 {name=l54 lab=icp3}
C {lab_pin.sym} 560 670 0 1 {name=l55 lab=leg3}
C {lab_pin.sym} 560 640 0 1 {name=l56 lab=vss}
T {code switch, drop small against the leg} 600 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 640 0 0 {name=Mcode l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=6p ad=4.8p ps=43u pd=34.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 670 0 1 {name=l57 lab=code}
C {lab_pin.sym} 860 640 0 0 {name=l58 lab=code}
C {lab_pin.sym} 900 610 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 900 640 0 1 {name=l60 lab=vdd}
T {100 uA at code 8 in a PMOS diode} 940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 640 0 0 {name=Mnormal l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=6p ad=4.8p ps=43u pd=34.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 670 0 1 {name=l61 lab=normal}
C {lab_pin.sym} 1200 640 0 0 {name=l62 lab=code}
C {lab_pin.sym} 1240 610 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1240 640 0 1 {name=l64 lab=vdd}
T {1:1 copy in normal mode} 1280 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 640 0 0 {name=Mnormal_key l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=1.8p ad=1.2p ps=13.8u pd=9.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 670 0 1 {name=l65 lab=unit}
C {lab_pin.sym} 1540 640 0 0 {name=l66 lab=fallback}
C {lab_pin.sym} 1580 610 0 1 {name=l67 lab=normal}
C {lab_pin.sym} 1580 640 0 1 {name=l68 lab=vdd}
T {on when fallback is low, small drop} 1620 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 640 0 0 {name=Mslow l=1u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.17p ad=1.17p ps=8.4u pd=8.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 670 0 1 {name=l69 lab=slow}
C {lab_pin.sym} 1880 640 0 0 {name=l70 lab=code}
C {lab_pin.sym} 1920 610 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1920 640 0 1 {name=l72 lab=vdd}
T {fallback: 3.9 um against 32 um, so the pump's fallback current sits at the fallback gain's share (LR-18)} 1960 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 860 0 0 {name=Mslow_key l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 890 0 1 {name=l73 lab=unit}
C {lab_pin.sym} 180 860 0 0 {name=l74 lab=fallback_b}
C {lab_pin.sym} 220 830 0 1 {name=l75 lab=slow}
C {lab_pin.sym} 220 860 0 1 {name=l76 lab=vdd}
T {on when fallback is high} 260 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 860 0 0 {name=Mfallbackn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 830 0 1 {name=l77 lab=fallback_b}
C {lab_pin.sym} 520 860 0 0 {name=l78 lab=fallback}
C {lab_pin.sym} 560 890 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 560 860 0 1 {name=l80 lab=vss}
T {local inverter, static} 600 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 860 0 0 {name=Mfallbackp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 890 0 1 {name=l81 lab=fallback_b}
C {lab_pin.sym} 860 860 0 0 {name=l82 lab=fallback}
C {lab_pin.sym} 900 830 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 900 860 0 1 {name=l84 lab=vdd}
T {local inverter, static} 940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 860 0 0 {name=Munit l=2u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=5.4p ad=5.4p ps=37.8u pd=37.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 830 0 1 {name=l85 lab=unit}
C {lab_pin.sym} 1200 860 0 0 {name=l86 lab=unit}
C {lab_pin.sym} 1240 890 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1240 860 0 1 {name=l88 lab=vss}
T {100 uA diode, 20 uA a finger, long for low output conductance} 1280 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 860 0 0 {name=Msink l=2u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X as=30.6p ad=28.8p ps=214.2u pd=201.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 830 0 1 {name=l89 lab=sink}
C {lab_pin.sym} 1540 860 0 0 {name=l90 lab=unit}
C {lab_pin.sym} 1580 890 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1580 860 0 1 {name=l92 lab=vss}
T {32 fingers at 20 uA each as before, 640 uA: the loop re-centred near 2.8 MHz (LR-18)} 1620 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 860 0 0 {name=Mdn l=0.13u w=18.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.45p ad=2.76p ps=26u pd=20.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 830 0 1 {name=l93 lab=vctrl}
C {lab_pin.sym} 1880 860 0 0 {name=l94 lab=dn}
C {lab_pin.sym} 1920 890 0 1 {name=l95 lab=sink}
C {lab_pin.sym} 1920 860 0 1 {name=l96 lab=vss}
T {width with the current: 0.15 V drop at 640 uA} 1960 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1080 0 0 {name=Mdn_dump l=0.13u w=18.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.45p ad=2.76p ps=26u pd=20.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1050 0 1 {name=l97 lab=dump}
C {lab_pin.sym} 180 1080 0 0 {name=l98 lab=dnb}
C {lab_pin.sym} 220 1110 0 1 {name=l99 lab=sink}
C {lab_pin.sym} 220 1080 0 1 {name=l100 lab=vss}
T {same as the output switch} 260 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1080 0 0 {name=Msource l=0.8u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X as=30.6p ad=28.8p ps=214.2u pd=201.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 1110 0 1 {name=l101 lab=source}
C {lab_pin.sym} 520 1080 0 0 {name=l102 lab=pgate}
C {lab_pin.sym} 560 1050 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 560 1080 0 1 {name=l104 lab=vdd}
T {32 fingers as the sink, 640 uA} 600 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1080 0 0 {name=Mup l=0.13u w=30.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=5.7p ad=4.56p ps=41u pd=32.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 1110 0 1 {name=l105 lab=vctrl}
C {lab_pin.sym} 860 1080 0 0 {name=l106 lab=upb}
C {lab_pin.sym} 900 1050 0 1 {name=l107 lab=source}
C {lab_pin.sym} 900 1080 0 1 {name=l108 lab=vdd}
T {width with the current: 0.18 V drop at 640 uA} 940 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1080 0 0 {name=Mup_dump l=0.13u w=30.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=5.7p ad=4.56p ps=41u pd=32.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 1110 0 1 {name=l109 lab=dump}
C {lab_pin.sym} 1200 1080 0 0 {name=l110 lab=up}
C {lab_pin.sym} 1240 1050 0 1 {name=l111 lab=source}
C {lab_pin.sym} 1240 1080 0 1 {name=l112 lab=vdd}
T {same as the output switch} 1280 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1080 0 0 {name=Mrep_source l=0.8u w=90u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X as=14.4p ad=14.4p ps=100.8u pd=100.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1110 0 1 {name=l113 lab=rep_source}
C {lab_pin.sym} 1540 1080 0 0 {name=l114 lab=pgate}
C {lab_pin.sym} 1580 1050 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1580 1080 0 1 {name=l116 lab=vdd}
T {15 of the source's 32 fingers, for matching} 1620 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1080 0 0 {name=Mrep_up l=0.13u w=14.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=3.24p ad=2.16p ps=23.4u pd=15.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 1110 0 1 {name=l117 lab=rep}
C {lab_pin.sym} 1880 1080 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1920 1050 0 1 {name=l119 lab=rep_source}
C {lab_pin.sym} 1920 1080 0 1 {name=l120 lab=vdd}
T {on, like the up switch} 1960 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=Mrep_dn l=0.13u w=8.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.98p ad=1.32p ps=15u pd=10u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1270 0 1 {name=l121 lab=rep}
C {lab_pin.sym} 180 1300 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 220 1330 0 1 {name=l123 lab=rep_sink}
C {lab_pin.sym} 220 1300 0 1 {name=l124 lab=vss}
T {on, like the down switch} 260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1300 0 0 {name=Mrep_sink l=2u w=90u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X as=14.4p ad=14.4p ps=100.8u pd=100.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 1270 0 1 {name=l125 lab=rep_sink}
C {lab_pin.sym} 520 1300 0 0 {name=l126 lab=unit}
C {lab_pin.sym} 560 1330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 560 1300 0 1 {name=l128 lab=vss}
T {15 of the sink's 32 fingers, for matching} 600 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1300 0 0 {name=Meq_tail l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=0.6p ps=9.2u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 1270 0 1 {name=l129 lab=eq_tail}
C {lab_pin.sym} 860 1300 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 900 1330 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 900 1300 0 1 {name=l132 lab=vss}
T {25 uA tail} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1300 0 0 {name=Meq_rep l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=0.6p ps=9.2u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 1270 0 1 {name=l133 lab=eq_mirror}
C {lab_pin.sym} 1200 1300 0 0 {name=l134 lab=rep_sense}
C {lab_pin.sym} 1240 1330 0 1 {name=l135 lab=eq_tail}
C {lab_pin.sym} 1240 1300 0 1 {name=l136 lab=vss}
T {works with inputs down to 0.4 V} 1280 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=Meq_ctrl l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=0.6p ps=9.2u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1270 0 1 {name=l137 lab=pgate}
C {lab_pin.sym} 1540 1300 0 0 {name=l138 lab=vctrl}
C {lab_pin.sym} 1580 1330 0 1 {name=l139 lab=eq_tail}
C {lab_pin.sym} 1580 1300 0 1 {name=l140 lab=vss}
T {works with inputs down to 0.4 V} 1620 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1300 0 0 {name=Meq_load l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 1330 0 1 {name=l141 lab=eq_mirror}
C {lab_pin.sym} 1880 1300 0 0 {name=l142 lab=eq_mirror}
C {lab_pin.sym} 1920 1270 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1920 1300 0 1 {name=l144 lab=vdd}
T {mirror load} 1960 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1520 0 0 {name=Meq_out l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1550 0 1 {name=l145 lab=pgate}
C {lab_pin.sym} 180 1520 0 0 {name=l146 lab=eq_mirror}
C {lab_pin.sym} 220 1490 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 220 1520 0 1 {name=l148 lab=vdd}
T {mirror load} 260 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 1520 0 0 {name=Ccomp model=cap_cmim w=23.1e-6 l=23.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 1490 0 1 {name=l149 lab=comp}
C {lab_pin.sym} 540 1550 0 1 {name=l150 lab=rep}
T {0.8 pF Miller capacitor, splits the poles of pgate and rep} 600 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1520 0 0 {name=Mdump_tail l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=0.6p ps=9.2u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 1490 0 1 {name=l151 lab=dump_tail}
C {lab_pin.sym} 860 1520 0 0 {name=l152 lab=ibias}
C {lab_pin.sym} 900 1550 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 900 1520 0 1 {name=l154 lab=vss}
T {25 uA tail} 940 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1520 0 0 {name=Mdump_ctrl l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.8p ad=1.2p ps=13.8u pd=9.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 1490 0 1 {name=l155 lab=dump_mirror}
C {lab_pin.sym} 1200 1520 0 0 {name=l156 lab=vctrl}
C {lab_pin.sym} 1240 1550 0 1 {name=l157 lab=dump_tail}
C {lab_pin.sym} 1240 1520 0 1 {name=l158 lab=vss}
T {8 um2 keeps the offset near 1 mV} 1280 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1520 0 0 {name=Mdump_fb l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.8p ad=1.2p ps=13.8u pd=9.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1490 0 1 {name=l159 lab=dump}
C {lab_pin.sym} 1540 1520 0 0 {name=l160 lab=dump_sense}
C {lab_pin.sym} 1580 1550 0 1 {name=l161 lab=dump_tail}
C {lab_pin.sym} 1580 1520 0 1 {name=l162 lab=vss}
T {8 um2 keeps the offset near 1 mV} 1620 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1520 0 0 {name=Mdump_load l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.2p ad=0.6p ps=9.2u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 1550 0 1 {name=l163 lab=dump_mirror}
C {lab_pin.sym} 1880 1520 0 0 {name=l164 lab=dump_mirror}
C {lab_pin.sym} 1920 1490 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1920 1520 0 1 {name=l166 lab=vdd}
T {mirror load, 4 um2} 1960 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1740 0 0 {name=Mdump_out l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.2p ad=0.6p ps=9.2u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1770 0 1 {name=l167 lab=dump}
C {lab_pin.sym} 180 1740 0 0 {name=l168 lab=dump_mirror}
C {lab_pin.sym} 220 1710 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 220 1740 0 1 {name=l170 lab=vdd}
T {mirror load, 4 um2} 260 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 1740 0 0 {name=Cdump model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 1710 0 1 {name=l171 lab=dump}
C {lab_pin.sym} 540 1770 0 1 {name=l172 lab=vss}
T {0.94 pF holds dump during edge skew} 600 1680 0 0 0.2 0.2 {}
C {capa.sym} 880 1740 0 0 {name=Cwire_vctrl m=1 value=5f}
C {lab_pin.sym} 880 1710 0 1 {name=l173 lab=vctrl}
C {lab_pin.sym} 880 1770 0 1 {name=l174 lab=vss}
T {estimated route} 940 1680 0 0 0.2 0.2 {}
C {capa.sym} 1220 1740 0 0 {name=Cwire_source m=1 value=6f}
C {lab_pin.sym} 1220 1710 0 1 {name=l175 lab=source}
C {lab_pin.sym} 1220 1770 0 1 {name=l176 lab=vss}
T {estimated route} 1280 1680 0 0 0.2 0.2 {}
C {capa.sym} 1560 1740 0 0 {name=Cwire_sink m=1 value=6f}
C {lab_pin.sym} 1560 1710 0 1 {name=l177 lab=sink}
C {lab_pin.sym} 1560 1770 0 1 {name=l178 lab=vss}
T {estimated route} 1620 1680 0 0 0.2 0.2 {}
C {capa.sym} 1900 1740 0 0 {name=Cwire_dump m=1 value=5f}
C {lab_pin.sym} 1900 1710 0 1 {name=l179 lab=dump}
C {lab_pin.sym} 1900 1770 0 1 {name=l180 lab=vss}
T {estimated route} 1960 1680 0 0 0.2 0.2 {}
C {capa.sym} 200 1960 0 0 {name=Cwire_pgate m=1 value=5f}
C {lab_pin.sym} 200 1930 0 1 {name=l181 lab=pgate}
C {lab_pin.sym} 200 1990 0 1 {name=l182 lab=vss}
T {estimated route} 260 1900 0 0 0.2 0.2 {}
C {capa.sym} 540 1960 0 0 {name=Cwire_unit m=1 value=5f}
C {lab_pin.sym} 540 1930 0 1 {name=l183 lab=unit}
C {lab_pin.sym} 540 1990 0 1 {name=l184 lab=vss}
T {estimated route} 600 1900 0 0 0.2 0.2 {}
C {capa.sym} 880 1960 0 0 {name=Cwire_code m=1 value=3f}
C {lab_pin.sym} 880 1930 0 1 {name=l185 lab=code}
C {lab_pin.sym} 880 1990 0 1 {name=l186 lab=vss}
T {estimated route} 940 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 1960 0 0 {name=Rzero w=1e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 1930 0 1 {name=l187 lab=pgate}
C {lab_pin.sym} 1220 1990 0 1 {name=l188 lab=comp}
T {5 k, above 1/gm of the replica source in both modes: a left-half-plane zero} 1280 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1960 0 0 {name=Rbreak_eq w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1930 0 1 {name=l189 lab=rep}
C {lab_pin.sym} 1560 1990 0 1 {name=l190 lab=rep_sense}
T {break point of the loop-gain deck, about 0.3 k into a gate} 1620 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 1960 0 0 {name=Rbreak_dump w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1930 0 1 {name=l191 lab=dump}
C {lab_pin.sym} 1900 1990 0 1 {name=l192 lab=dump_sense}
T {break point of the loop-gain deck, about 0.3 k into a gate} 1960 1900 0 0 0.2 0.2 {}
C {capa.sym} 200 2180 0 0 {name=Cwire_comp m=1 value=3f}
C {lab_pin.sym} 200 2150 0 1 {name=l193 lab=comp}
C {lab_pin.sym} 200 2210 0 1 {name=l194 lab=vss}
T {estimated route} 260 2120 0 0 0.2 0.2 {}
