v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {Reference receiver} -400 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {fanout 3.5 to the second stage} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {fanout 3.5 to the second stage} 470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=0.13u w=35u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X as=7.4p ad=7.4p ps=42.96u pd=42.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=mid}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=out}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {edges under 50 ps into pfd and divider} 870 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X as=2.96p ad=2.96p ps=18.96u pd=18.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1180 0 0 1 {name=l14 lab=mid}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {edges under 50 ps into pfd and divider} 1270 -60 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cwire_mid m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 1600 30 0 1 {name=l18 lab=vss}
T {local} 1650 -60 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=Cwire_out m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 -30 0 1 {name=l19 lab=out}
C {lab_pin.sym} 2000 30 0 1 {name=l20 lab=vss}
T {route to pfd and divider} 2050 -60 0 0 0.2 0.2 {}
