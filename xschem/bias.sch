v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ib_vco}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib_cp}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_div}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_c2c}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_out}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_cmp}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_bank}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {Beta-multiplier bias and vref_i} -400 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {10 uA core, long L for matching} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=nb}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=sr}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {K=4 copies of MN1} 470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RB w=1e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=sr}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=vss}
T {8.4 k, sets the 10 uA core} 850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l12 lab=pb}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=vdd}
T {unit mirror, 10 uA} 1270 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=pb}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 1620 0 0 1 {name=l18 lab=vdd}
T {unit mirror, 10 uA} 1670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CPB model=cap_cmim w=15e-6 l=15e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2000 30 0 1 {name=l20 lab=pb}
T {0.34 pF, holds the mirror gate to vdd} 2050 -60 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=Cwire_pb m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 270 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 0 330 0 1 {name=l22 lab=vss}
T {mirror gate run} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MS1 l=20u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 380 300 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 420 330 0 1 {name=l25 lab=start}
C {lab_pin.sym} 420 300 0 1 {name=l26 lab=vdd}
T {weak pull-up, under 1 uA} 470 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MS2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 270 0 1 {name=l27 lab=start}
C {lab_pin.sym} 780 300 0 1 {name=l28 lab=nb}
C {lab_pin.sym} 820 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=vss}
T {releases start-up once nb rises} 870 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 270 0 1 {name=l31 lab=pb}
C {lab_pin.sym} 1180 300 0 1 {name=l32 lab=start}
C {lab_pin.sym} 1220 330 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 1220 300 0 1 {name=l34 lab=vss}
T {kicks the core on} 1270 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MO_div l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1580 300 0 1 {name=l36 lab=pb}
C {lab_pin.sym} 1620 330 0 1 {name=l37 lab=ib_div}
C {lab_pin.sym} 1620 300 0 1 {name=l38 lab=vdd}
T {5 units, 50 uA} 1670 240 0 0 0.2 0.2 {}
C {capa.sym} 2000 300 0 0 {name=Cwire_ib_div m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 270 0 1 {name=l39 lab=ib_div}
C {lab_pin.sym} 2000 330 0 1 {name=l40 lab=vss}
T {route to the consumer} 2050 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MO_c2c l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 600 0 1 {name=l42 lab=pb}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=ib_c2c}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vdd}
T {5 units, 50 uA} 70 540 0 0 0.2 0.2 {}
C {capa.sym} 400 600 0 0 {name=Cwire_ib_c2c m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 570 0 1 {name=l45 lab=ib_c2c}
C {lab_pin.sym} 400 630 0 1 {name=l46 lab=vss}
T {route to the consumer} 450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MO_out l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 570 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 780 600 0 1 {name=l48 lab=pb}
C {lab_pin.sym} 820 630 0 1 {name=l49 lab=ib_out}
C {lab_pin.sym} 820 600 0 1 {name=l50 lab=vdd}
T {5 units, 50 uA} 870 540 0 0 0.2 0.2 {}
C {capa.sym} 1200 600 0 0 {name=Cwire_ib_out m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 570 0 1 {name=l51 lab=ib_out}
C {lab_pin.sym} 1200 630 0 1 {name=l52 lab=vss}
T {route to the consumer} 1250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MO_cmp l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1580 600 0 1 {name=l54 lab=pb}
C {lab_pin.sym} 1620 630 0 1 {name=l55 lab=ib_cmp}
C {lab_pin.sym} 1620 600 0 1 {name=l56 lab=vdd}
T {5 units, 50 uA} 1670 540 0 0 0.2 0.2 {}
C {capa.sym} 2000 600 0 0 {name=Cwire_ib_cmp m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 570 0 1 {name=l57 lab=ib_cmp}
C {lab_pin.sym} 2000 630 0 1 {name=l58 lab=vss}
T {route to the consumer} 2050 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MO_bank l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -20 900 0 1 {name=l60 lab=pb}
C {lab_pin.sym} 20 930 0 1 {name=l61 lab=ib_bank}
C {lab_pin.sym} 20 900 0 1 {name=l62 lab=vdd}
T {5 units, 50 uA} 70 840 0 0 0.2 0.2 {}
C {capa.sym} 400 900 0 0 {name=Cwire_ib_bank m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 870 0 1 {name=l63 lab=ib_bank}
C {lab_pin.sym} 400 930 0 1 {name=l64 lab=vss}
T {route to the consumer} 450 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MN5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 870 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 780 900 0 1 {name=l66 lab=nb}
C {lab_pin.sym} 820 930 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l68 lab=vss}
T {OTA tail, 10 uA} 870 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RD1 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1200 930 0 1 {name=l70 lab=half}
T {100 k, 6 uA divider} 1250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=RD2 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 1 {name=l71 lab=half}
C {lab_pin.sym} 1600 930 0 1 {name=l72 lab=vss}
T {100 k, 6 uA divider} 1650 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RF w=0.5e-6 l=3114e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 1 {name=l73 lab=half}
C {lab_pin.sym} 2000 930 0 1 {name=l74 lab=vref}
T {1.6 M, carries no DC current} 2050 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CF model=cap_cmim w=36.5e-6 l=36.5e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l75 lab=vref}
C {lab_pin.sym} 0 1230 0 1 {name=l76 lab=vss}
T {2 pF, 48 kHz corner with RF} 50 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MT1 l=3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1170 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 380 1200 0 1 {name=l78 lab=gp}
C {lab_pin.sym} 420 1230 0 1 {name=l79 lab=timer}
C {lab_pin.sym} 420 1200 0 1 {name=l80 lab=vdd}
T {0.3 uA from vref_i, flat over temperature} 470 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MT2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1170 0 1 {name=l81 lab=timer}
C {lab_pin.sym} 780 1200 0 1 {name=l82 lab=start}
C {lab_pin.sym} 820 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l84 lab=vss}
T {holds the timer until the core runs} 870 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CT model=cap_cmim w=32e-6 l=32e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l85 lab=timer}
C {lab_pin.sym} 1200 1230 0 1 {name=l86 lab=vss}
T {1.5 pF, about 2 us} 1250 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MI1P l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1170 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1580 1200 0 1 {name=l88 lab=timer}
C {lab_pin.sym} 1620 1230 0 1 {name=l89 lab=fast}
C {lab_pin.sym} 1620 1200 0 1 {name=l90 lab=vdd}
T {weak pull-up, low threshold} 1670 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MI1N l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1170 0 1 {name=l91 lab=fast}
C {lab_pin.sym} 1980 1200 0 1 {name=l92 lab=timer}
C {lab_pin.sym} 2020 1230 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l94 lab=vss}
T {strong pull-down, low threshold} 2070 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1470 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -20 1500 0 1 {name=l96 lab=fast}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=fastb}
C {lab_pin.sym} 20 1500 0 1 {name=l98 lab=vdd}
T {minimum inverter} 70 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1470 0 1 {name=l99 lab=fastb}
C {lab_pin.sym} 380 1500 0 1 {name=l100 lab=fast}
C {lab_pin.sym} 420 1530 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l102 lab=vss}
T {minimum inverter} 470 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1470 0 1 {name=l103 lab=vref}
C {lab_pin.sym} 1180 1500 0 1 {name=l104 lab=fast}
C {lab_pin.sym} 1220 1530 0 1 {name=l105 lab=half}
C {lab_pin.sym} 1220 1500 0 1 {name=l106 lab=vss}
T {bypasses RF during start-up} 1270 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1470 0 1 {name=l107 lab=half}
C {lab_pin.sym} 1580 1500 0 1 {name=l108 lab=fastb}
C {lab_pin.sym} 1620 1530 0 1 {name=l109 lab=vref}
C {lab_pin.sym} 1620 1500 0 1 {name=l110 lab=vdd}
T {bypasses RF during start-up} 1670 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1470 0 1 {name=l111 lab=da}
C {lab_pin.sym} 1980 1500 0 1 {name=l112 lab=vr}
C {lab_pin.sym} 2020 1530 0 1 {name=l113 lab=tail}
C {lab_pin.sym} 2020 1500 0 1 {name=l114 lab=vss}
T {weak inversion input pair} 2070 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1770 0 1 {name=l115 lab=gp}
C {lab_pin.sym} -20 1800 0 1 {name=l116 lab=vref}
C {lab_pin.sym} 20 1830 0 1 {name=l117 lab=tail}
C {lab_pin.sym} 20 1800 0 1 {name=l118 lab=vss}
T {weak inversion input pair} 70 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MLA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1770 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 380 1800 0 1 {name=l120 lab=da}
C {lab_pin.sym} 420 1830 0 1 {name=l121 lab=da}
C {lab_pin.sym} 420 1800 0 1 {name=l122 lab=vdd}
T {OTA load} 470 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MLB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1770 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 780 1800 0 1 {name=l124 lab=da}
C {lab_pin.sym} 820 1830 0 1 {name=l125 lab=gp}
C {lab_pin.sym} 820 1800 0 1 {name=l126 lab=vdd}
T {OTA load} 870 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CC model=cap_cmim w=25e-6 l=25e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1200 1770 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1200 1830 0 1 {name=l128 lab=gp}
T {dominant pole, about 1 pF} 1250 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPS l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1770 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1580 1800 0 1 {name=l130 lab=gp}
C {lab_pin.sym} 1620 1830 0 1 {name=l131 lab=vr}
C {lab_pin.sym} 1620 1800 0 1 {name=l132 lab=vdd}
T {pass device, 50 uA} 1670 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=RM w=1e-6 l=46.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1770 0 1 {name=l133 lab=vr}
C {lab_pin.sym} 2000 1830 0 1 {name=l134 lab=vss}
T {12 k, same width as the filter resistor} 2050 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MO_vco l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2070 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} -20 2100 0 1 {name=l136 lab=gp}
C {lab_pin.sym} 20 2130 0 1 {name=l137 lab=ib_vco}
C {lab_pin.sym} 20 2100 0 1 {name=l138 lab=vdd}
T {copy of MPS, 50 uA} 70 2040 0 0 0.2 0.2 {}
C {capa.sym} 400 2100 0 0 {name=Cwire_ib_vco m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 2070 0 1 {name=l139 lab=ib_vco}
C {lab_pin.sym} 400 2130 0 1 {name=l140 lab=vss}
T {route to the consumer} 450 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MO_cp l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 2070 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 780 2100 0 1 {name=l142 lab=gp}
C {lab_pin.sym} 820 2130 0 1 {name=l143 lab=ib_cp}
C {lab_pin.sym} 820 2100 0 1 {name=l144 lab=vdd}
T {copy of MPS, 50 uA} 870 2040 0 0 0.2 0.2 {}
C {capa.sym} 1200 2100 0 0 {name=Cwire_ib_cp m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2070 0 1 {name=l145 lab=ib_cp}
C {lab_pin.sym} 1200 2130 0 1 {name=l146 lab=vss}
T {route to the consumer} 1250 2040 0 0 0.2 0.2 {}
C {capa.sym} 1600 2100 0 0 {name=Cwire_gp m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 2070 0 1 {name=l147 lab=gp}
C {lab_pin.sym} 1600 2130 0 1 {name=l148 lab=vss}
T {mirror gate run} 1650 2040 0 0 0.2 0.2 {}
T {Both ends of the bypass sit at the same voltage once it opens, so it leaks nothing into vref even at 125 C} 800 1500 0 0 0.2 0.2 {}
