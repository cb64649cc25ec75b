v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter with preset and mode capacitor} 40 60 0 0 0.4 0.4 {}
C {iopin.sym} 40 200 0 0 {name=p1 lab=vctrl}
C {ipin.sym} 40 230 0 0 {name=p2 lab=preset}
C {ipin.sym} 40 260 0 0 {name=p3 lab=fallback}
C {iopin.sym} 40 290 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 320 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=Rzero w=1e-6 l=92.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 200 230 0 1 {name=l2 lab=zero}
T {24 kOhm: with the pump at 1.5 times its old unit, the loop near 2.8 MHz, zero and pole in their old ratios to it (LR-18)} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 200 0 0 {name=Czero model=cap_cmim w=101.9e-6 l=101.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l3 lab=zero}
C {lab_pin.sym} 540 230 0 1 {name=l4 lab=vss}
T {15.6 pF: C1/C2 about 20 over the 0.77 pF on vctrl in both modes, 60 deg or more at fast} 600 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 200 0 0 {name=Cpole model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 170 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 880 230 0 1 {name=l6 lab=vss}
T {40 fF, the loads on vctrl already exceed 0.36 pF} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1220 200 0 0 {name=Cmode model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l7 lab=vctrl}
C {lab_pin.sym} 1220 230 0 1 {name=l8 lab=mode}
T {0.50 pF, what fallback adds on vctrl with the extracted segment lines (LR-9); its bottom plate is the switched end} 1280 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=Mmode_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.2p ad=0.6p ps=9.2u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 170 0 1 {name=l9 lab=mode}
C {lab_pin.sym} 1540 200 0 0 {name=l10 lab=fallback_b}
C {lab_pin.sym} 1580 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l12 lab=vss}
T {grounds Cmode's bottom plate in normal mode with the whole supply on its gate, near 0.2 kOhm at slow-cold, pole above 1 GHz; a switch at vctrl had 0.6 V of gate drive and no conduction there} 1620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=Mfallbackn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 390 0 1 {name=l17 lab=fallback_b}
C {lab_pin.sym} 180 420 0 0 {name=l18 lab=fallback}
C {lab_pin.sym} 220 450 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 420 0 1 {name=l20 lab=vss}
T {local inverter, static} 260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 420 0 0 {name=Mfallbackp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 450 0 1 {name=l21 lab=fallback_b}
C {lab_pin.sym} 520 420 0 0 {name=l22 lab=fallback}
C {lab_pin.sym} 560 390 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 560 420 0 1 {name=l24 lab=vdd}
T {local inverter, static} 600 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 420 0 0 {name=Mpreset_top l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 450 0 1 {name=l25 lab=divider_top}
C {lab_pin.sym} 860 420 0 0 {name=l26 lab=preset_b}
C {lab_pin.sym} 900 390 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 900 420 0 1 {name=l28 lab=vdd}
T {cuts the divider when preset is low} 940 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 420 0 0 {name=Rtop w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 390 0 1 {name=l29 lab=divider_top}
C {lab_pin.sym} 1220 450 0 1 {name=l30 lab=tap}
T {10 kOhm, 60 uA while preset} 1280 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 420 0 0 {name=Rbottom w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 390 0 1 {name=l31 lab=tap}
C {lab_pin.sym} 1560 450 0 1 {name=l32 lab=divider_bottom}
T {10 kOhm, 60 uA while preset} 1620 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 420 0 0 {name=Mpreset_bottom l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 390 0 1 {name=l33 lab=divider_bottom}
C {lab_pin.sym} 1880 420 0 0 {name=l34 lab=preset}
C {lab_pin.sym} 1920 450 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1920 420 0 1 {name=l36 lab=vss}
T {drop matches the top switch} 1960 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=Mpreset_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 610 0 1 {name=l37 lab=vctrl}
C {lab_pin.sym} 180 640 0 0 {name=l38 lab=preset}
C {lab_pin.sym} 220 670 0 1 {name=l39 lab=tap}
C {lab_pin.sym} 220 640 0 1 {name=l40 lab=vss}
T {1 kOhm into the 5 kOhm tap} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 640 0 0 {name=Mpreset_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 560 670 0 1 {name=l41 lab=vctrl}
C {lab_pin.sym} 520 640 0 0 {name=l42 lab=preset_b}
C {lab_pin.sym} 560 610 0 1 {name=l43 lab=tap}
C {lab_pin.sym} 560 640 0 1 {name=l44 lab=vdd}
T {1 kOhm into the 5 kOhm tap} 600 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 640 0 0 {name=Mpresetn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 610 0 1 {name=l45 lab=preset_b}
C {lab_pin.sym} 860 640 0 0 {name=l46 lab=preset}
C {lab_pin.sym} 900 670 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 900 640 0 1 {name=l48 lab=vss}
T {local inverter, static} 940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 640 0 0 {name=Mpresetp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1240 670 0 1 {name=l49 lab=preset_b}
C {lab_pin.sym} 1200 640 0 0 {name=l50 lab=preset}
C {lab_pin.sym} 1240 610 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1240 640 0 1 {name=l52 lab=vdd}
T {local inverter, static} 1280 580 0 0 0.2 0.2 {}
C {capa.sym} 1560 640 0 0 {name=Cwire_vctrl m=1 value=10f}
C {lab_pin.sym} 1560 610 0 1 {name=l53 lab=vctrl}
C {lab_pin.sym} 1560 670 0 1 {name=l54 lab=vss}
T {estimated route} 1620 580 0 0 0.2 0.2 {}
C {capa.sym} 1900 640 0 0 {name=Cwire_zero m=1 value=5f}
C {lab_pin.sym} 1900 610 0 1 {name=l55 lab=zero}
C {lab_pin.sym} 1900 670 0 1 {name=l56 lab=vss}
T {estimated route} 1960 580 0 0 0.2 0.2 {}
C {capa.sym} 200 860 0 0 {name=Cwire_tap m=1 value=2f}
C {lab_pin.sym} 200 830 0 1 {name=l57 lab=tap}
C {lab_pin.sym} 200 890 0 1 {name=l58 lab=vss}
T {estimated route} 260 800 0 0 0.2 0.2 {}
