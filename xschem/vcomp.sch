v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {opin.sym} -400 40 0 0 {name=p2 lab=vc_hi}
C {opin.sym} -400 80 0 0 {name=p3 lab=vc_lo}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {Window comparators on vctrl} -400 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RF w=0.5e-6 l=300e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vf}
T {160 k: 8 ns with the input gates, filters the pump's spikes} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CF model=cap_cmim w=2.5e-6 l=2.5e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=vf}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=vss}
T {10 fF floor; more would load vctrl} 450 40 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=Cwire_vctrl m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 -30 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 800 30 0 1 {name=l6 lab=vss}
T {tap off the filter node} 850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RH1 w=0.5e-6 l=136.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1600 30 0 1 {name=l8 lab=th_hi}
T {70 k, 0.65 vdd} 1650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RH2 w=0.5e-6 l=248.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l9 lab=th_hi}
C {lab_pin.sym} 2000 30 0 1 {name=l10 lab=foot_hi}
T {128 k} 2050 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RH3 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l11 lab=foot_hi}
C {lab_pin.sym} 0 330 0 1 {name=l12 lab=vss}
T {2 k foot} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RHF w=0.5e-6 l=163e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l13 lab=fb_hi}
C {lab_pin.sym} 400 330 0 1 {name=l14 lab=foot_hi}
T {84 k, 10 mV hysteresis} 450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RL1 w=0.5e-6 l=256.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 800 330 0 1 {name=l16 lab=th_lo}
T {130 k, 0.35 vdd} 850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RL2 w=0.5e-6 l=132.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 1 {name=l17 lab=th_lo}
C {lab_pin.sym} 1200 330 0 1 {name=l18 lab=foot_lo}
T {68 k} 1250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RL3 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l19 lab=foot_lo}
C {lab_pin.sym} 1600 330 0 1 {name=l20 lab=vss}
T {2 k foot} 1650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RLF w=0.5e-6 l=280e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 1 {name=l21 lab=fb_lo}
C {lab_pin.sym} 2000 330 0 1 {name=l22 lab=foot_lo}
T {144 k, 10 mV hysteresis} 2050 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CTH model=cap_cmim w=8e-6 l=8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 570 0 1 {name=l23 lab=th_hi}
C {lab_pin.sym} 0 630 0 1 {name=l24 lab=vss}
T {100 fF against supply spikes} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CTL model=cap_cmim w=8e-6 l=8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 570 0 1 {name=l25 lab=th_lo}
C {lab_pin.sym} 400 630 0 1 {name=l26 lab=vss}
T {100 fF against supply spikes} 450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MB0 l=1u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=2.2p ad=1.9p ps=16.4u pd=13.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 570 0 1 {name=l27 lab=ibias}
C {lab_pin.sym} 780 600 0 1 {name=l28 lab=ibias}
C {lab_pin.sym} 820 630 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l30 lab=vss}
T {50 uA, ten 5 uA units} 870 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MB1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 570 0 1 {name=l31 lab=hi_tail}
C {lab_pin.sym} 1180 600 0 1 {name=l32 lab=ibias}
C {lab_pin.sym} 1220 630 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l34 lab=vss}
T {one unit, 5 uA} 1270 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MB2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 570 0 1 {name=l35 lab=pbias}
C {lab_pin.sym} 1580 600 0 1 {name=l36 lab=ibias}
C {lab_pin.sym} 1620 630 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l38 lab=vss}
T {one unit, 5 uA} 1670 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 570 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1980 600 0 1 {name=l40 lab=pbias}
C {lab_pin.sym} 2020 630 0 1 {name=l41 lab=pbias}
C {lab_pin.sym} 2020 600 0 1 {name=l42 lab=vdd}
T {5 uA, low Vdsat} 2070 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MB4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -20 900 0 1 {name=l44 lab=pbias}
C {lab_pin.sym} 20 930 0 1 {name=l45 lab=lo_tail}
C {lab_pin.sym} 20 900 0 1 {name=l46 lab=vdd}
T {5 uA tail, 0.2 V headroom at 0.42 V} 70 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MH1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 870 0 1 {name=l47 lab=ha}
C {lab_pin.sym} 380 900 0 1 {name=l48 lab=vf}
C {lab_pin.sym} 420 930 0 1 {name=l49 lab=hi_tail}
C {lab_pin.sym} 420 900 0 1 {name=l50 lab=vss}
T {weak inversion, 2.5 uA} 470 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MH2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 870 0 1 {name=l51 lab=hb}
C {lab_pin.sym} 780 900 0 1 {name=l52 lab=th_hi}
C {lab_pin.sym} 820 930 0 1 {name=l53 lab=hi_tail}
C {lab_pin.sym} 820 900 0 1 {name=l54 lab=vss}
T {weak inversion, 2.5 uA} 870 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MHA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 870 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1180 900 0 1 {name=l56 lab=ha}
C {lab_pin.sym} 1220 930 0 1 {name=l57 lab=ha}
C {lab_pin.sym} 1220 900 0 1 {name=l58 lab=vdd}
T {diode load} 1270 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MHB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 870 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 900 0 1 {name=l60 lab=hb}
C {lab_pin.sym} 1620 930 0 1 {name=l61 lab=hb}
C {lab_pin.sym} 1620 900 0 1 {name=l62 lab=vdd}
T {diode load} 1670 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MHC l=1u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.238p ad=0.238p ps=2.08u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 870 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1980 900 0 1 {name=l64 lab=hb}
C {lab_pin.sym} 2020 930 0 1 {name=l65 lab=ha}
C {lab_pin.sym} 2020 900 0 1 {name=l66 lab=vdd}
T {0.7 x diode: gain, no latch} 2070 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MHD l=1u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.238p ad=0.238p ps=2.08u pd=2.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -20 1200 0 1 {name=l68 lab=ha}
C {lab_pin.sym} 20 1230 0 1 {name=l69 lab=hb}
C {lab_pin.sym} 20 1200 0 1 {name=l70 lab=vdd}
T {0.7 x diode: gain, no latch} 70 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MHE l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1170 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 380 1200 0 1 {name=l72 lab=ha}
C {lab_pin.sym} 420 1230 0 1 {name=l73 lab=hx}
C {lab_pin.sym} 420 1200 0 1 {name=l74 lab=vdd}
T {copies the ha diode} 470 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MHF l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1170 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 780 1200 0 1 {name=l76 lab=hb}
C {lab_pin.sym} 820 1230 0 1 {name=l77 lab=ho}
C {lab_pin.sym} 820 1200 0 1 {name=l78 lab=vdd}
T {copies the hb diode} 870 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MHG l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1170 0 1 {name=l79 lab=hx}
C {lab_pin.sym} 1180 1200 0 1 {name=l80 lab=hx}
C {lab_pin.sym} 1220 1230 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l82 lab=vss}
T {mirror input} 1270 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MHH l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1170 0 1 {name=l83 lab=ho}
C {lab_pin.sym} 1580 1200 0 1 {name=l84 lab=hx}
C {lab_pin.sym} 1620 1230 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l86 lab=vss}
T {mirror output} 1670 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1170 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1980 1200 0 1 {name=l88 lab=ho}
C {lab_pin.sym} 2020 1230 0 1 {name=l89 lab=vc_hi}
C {lab_pin.sym} 2020 1200 0 1 {name=l90 lab=vdd}
T {output inverter} 2070 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1470 0 1 {name=l91 lab=vc_hi}
C {lab_pin.sym} -20 1500 0 1 {name=l92 lab=ho}
C {lab_pin.sym} 20 1530 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l94 lab=vss}
T {output inverter} 70 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=ML1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1470 0 1 {name=l95 lab=lo_tail}
C {lab_pin.sym} 380 1500 0 1 {name=l96 lab=vf}
C {lab_pin.sym} 420 1530 0 1 {name=l97 lab=la}
C {lab_pin.sym} 420 1500 0 1 {name=l98 lab=vdd}
T {weak inversion, 2.5 uA} 470 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=ML2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1470 0 1 {name=l99 lab=lo_tail}
C {lab_pin.sym} 780 1500 0 1 {name=l100 lab=th_lo}
C {lab_pin.sym} 820 1530 0 1 {name=l101 lab=lb}
C {lab_pin.sym} 820 1500 0 1 {name=l102 lab=vdd}
T {weak inversion, 2.5 uA} 870 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MLA l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1470 0 1 {name=l103 lab=la}
C {lab_pin.sym} 1180 1500 0 1 {name=l104 lab=la}
C {lab_pin.sym} 1220 1530 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l106 lab=vss}
T {diode load} 1270 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MLB l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1470 0 1 {name=l107 lab=lb}
C {lab_pin.sym} 1580 1500 0 1 {name=l108 lab=lb}
C {lab_pin.sym} 1620 1530 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=l110 lab=vss}
T {diode load} 1670 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MLC l=1u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.119p ad=0.119p ps=1.38u pd=1.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1470 0 1 {name=l111 lab=la}
C {lab_pin.sym} 1980 1500 0 1 {name=l112 lab=lb}
C {lab_pin.sym} 2020 1530 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l114 lab=vss}
T {0.7 x diode: gain, no latch} 2070 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MLD l=1u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.119p ad=0.119p ps=1.38u pd=1.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1770 0 1 {name=l115 lab=lb}
C {lab_pin.sym} -20 1800 0 1 {name=l116 lab=la}
C {lab_pin.sym} 20 1830 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l118 lab=vss}
T {0.7 x diode: gain, no latch} 70 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MLE l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1770 0 1 {name=l119 lab=lx}
C {lab_pin.sym} 380 1800 0 1 {name=l120 lab=lb}
C {lab_pin.sym} 420 1830 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l122 lab=vss}
T {copies the lb diode} 470 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MLF l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1770 0 1 {name=l123 lab=lo_n}
C {lab_pin.sym} 780 1800 0 1 {name=l124 lab=la}
C {lab_pin.sym} 820 1830 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l126 lab=vss}
T {copies the la diode} 870 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MLG l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1770 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1180 1800 0 1 {name=l128 lab=lx}
C {lab_pin.sym} 1220 1830 0 1 {name=l129 lab=lx}
C {lab_pin.sym} 1220 1800 0 1 {name=l130 lab=vdd}
T {mirror input} 1270 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MLH l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1770 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1580 1800 0 1 {name=l132 lab=lx}
C {lab_pin.sym} 1620 1830 0 1 {name=l133 lab=lo_n}
C {lab_pin.sym} 1620 1800 0 1 {name=l134 lab=vdd}
T {mirror output} 1670 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1770 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1980 1800 0 1 {name=l136 lab=lo_n}
C {lab_pin.sym} 2020 1830 0 1 {name=l137 lab=vc_lo}
C {lab_pin.sym} 2020 1800 0 1 {name=l138 lab=vdd}
T {output inverter} 2070 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2070 0 1 {name=l139 lab=vc_lo}
C {lab_pin.sym} -20 2100 0 1 {name=l140 lab=lo_n}
C {lab_pin.sym} 20 2130 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l142 lab=vss}
T {output inverter} 70 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MHFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 2070 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 380 2100 0 1 {name=l144 lab=vc_hi}
C {lab_pin.sym} 420 2130 0 1 {name=l145 lab=fb_hi}
C {lab_pin.sym} 420 2100 0 1 {name=l146 lab=vdd}
T {drives the hysteresis resistor} 470 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MHFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 2070 0 1 {name=l147 lab=fb_hi}
C {lab_pin.sym} 780 2100 0 1 {name=l148 lab=vc_hi}
C {lab_pin.sym} 820 2130 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 820 2100 0 1 {name=l150 lab=vss}
T {drives the hysteresis resistor} 870 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MLFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 2070 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1180 2100 0 1 {name=l152 lab=lo_n}
C {lab_pin.sym} 1220 2130 0 1 {name=l153 lab=fb_lo}
C {lab_pin.sym} 1220 2100 0 1 {name=l154 lab=vdd}
T {drives the hysteresis resistor} 1270 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MLFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2070 0 1 {name=l155 lab=fb_lo}
C {lab_pin.sym} 1580 2100 0 1 {name=l156 lab=lo_n}
C {lab_pin.sym} 1620 2130 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1620 2100 0 1 {name=l158 lab=vss}
T {drives the hysteresis resistor} 1670 2040 0 0 0.2 0.2 {}
C {capa.sym} 2000 2100 0 0 {name=Cwire_vc_hi m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 2070 0 1 {name=l159 lab=vc_hi}
C {lab_pin.sym} 2000 2130 0 1 {name=l160 lab=vss}
T {route to the logic} 2050 2040 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=Cwire_vc_lo m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2370 0 1 {name=l161 lab=vc_lo}
C {lab_pin.sym} 0 2430 0 1 {name=l162 lab=vss}
T {route to the logic} 50 2340 0 0 0.2 0.2 {}
T {Each comparator pushes a small current into the foot of its own divider, so the hysteresis is a resistor ratio times vdd} 1200 0 0 0 0.2 0.2 {}
