v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {CML output buffer} -400 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CACP model=cap_cmim w=12e-6 l=12e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=gatep}
T {220 fF, about four times the gate} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CACN model=cap_cmim w=12e-6 l=12e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=gaten}
T {220 fF, about four times the gate} 450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RGP w=0.5e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l5 lab=vcm}
C {lab_pin.sym} 800 30 0 1 {name=l6 lab=gatep}
T {20 k, corner far below 6 GHz} 850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RGN w=0.5e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l7 lab=vcm}
C {lab_pin.sym} 1200 30 0 1 {name=l8 lab=gaten}
T {20 k, corner far below 6 GHz} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RB1 w=0.5e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1600 30 0 1 {name=l10 lab=vcm}
T {30 k, sets 3/4 of vdd} 1650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RB2 w=0.5e-6 l=174.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 2000 30 0 1 {name=l12 lab=vss}
T {90 k, 0.9 V keeps the tail saturated} 2050 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CB model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 270 0 1 {name=l13 lab=vcm}
C {lab_pin.sym} 0 330 0 1 {name=l14 lab=vss}
T {1 pF, quiet bias for both sides} 50 240 0 0 0.2 0.2 {}
C {capa.sym} 400 300 0 0 {name=Cwire_inp m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 270 0 1 {name=l15 lab=inp}
C {lab_pin.sym} 400 330 0 1 {name=l16 lab=vss}
T {route from the tank} 450 240 0 0 0.2 0.2 {}
C {capa.sym} 800 300 0 0 {name=Cwire_inn m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 270 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 800 330 0 1 {name=l18 lab=vss}
T {route from the tank} 850 240 0 0 0.2 0.2 {}
C {capa.sym} 1200 300 0 0 {name=Cwire_gatep m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 270 0 1 {name=l19 lab=gatep}
C {lab_pin.sym} 1200 330 0 1 {name=l20 lab=vss}
T {coupling cap bottom plate} 1250 240 0 0 0.2 0.2 {}
C {capa.sym} 1600 300 0 0 {name=Cwire_gaten m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 270 0 1 {name=l21 lab=gaten}
C {lab_pin.sym} 1600 330 0 1 {name=l22 lab=vss}
T {coupling cap bottom plate} 1650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M1 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=6.68p ad=6.08p ps=42.68u pd=38.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 270 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 1980 300 0 1 {name=l24 lab=gatep}
C {lab_pin.sym} 2020 330 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 2020 300 0 1 {name=l26 lab=vss}
T {32 um: 53 fF on the tank} 2070 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=6.68p ad=6.08p ps=42.68u pd=38.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 1 {name=l27 lab=outp}
C {lab_pin.sym} -20 600 0 1 {name=l28 lab=gaten}
C {lab_pin.sym} 20 630 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l30 lab=vss}
T {32 um: 53 fF on the tank} 70 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RLP w=8e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 400 630 0 1 {name=l32 lab=outp}
T {93 ohm, 0.5 V swing per side} 450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RLN w=8e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 800 630 0 1 {name=l34 lab=outn}
T {93 ohm, 0.5 V swing per side} 850 540 0 0 0.2 0.2 {}
C {capa.sym} 1200 600 0 0 {name=Cwire_outp m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 570 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 1200 630 0 1 {name=l36 lab=vss}
T {output route} 1250 540 0 0 0.2 0.2 {}
C {capa.sym} 1600 600 0 0 {name=Cwire_outn m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 570 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 1600 630 0 1 {name=l38 lab=vss}
T {output route} 1650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MD l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 570 0 1 {name=l39 lab=ibias}
C {lab_pin.sym} 1980 600 0 1 {name=l40 lab=ibias}
C {lab_pin.sym} 2020 630 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l42 lab=vss}
T {50 uA reference} 2070 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MT l=0.3u w=480u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X as=92.4p ad=91.2p ps=534.2u pd=525.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 1 {name=l43 lab=tail}
C {lab_pin.sym} -20 900 0 1 {name=l44 lab=ibias}
C {lab_pin.sym} 20 930 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l46 lab=vss}
T {120 units of MD, 6 mA when saturated} 70 840 0 0 0.2 0.2 {}
C {capa.sym} 400 900 0 0 {name=Cwire_tail m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 870 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 400 930 0 1 {name=l48 lab=vss}
T {pair source run} 450 840 0 0 0.2 0.2 {}
