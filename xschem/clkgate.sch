v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {ipin.sym} -200 20 0 0 {name=p5 lab=restart}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
T {Clock of the divider's last stage: in inverted, held high while restart is high} -200 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 40 0 0 {name=Mclock_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=out}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vdd}
T {rise matched to the NMOS stack's fall} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 40 0 0 {name=Mclock_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 10 0 1 {name=l5 lab=out}
C {lab_pin.sym} 420 40 0 0 {name=l6 lab=in}
C {lab_pin.sym} 460 70 0 1 {name=l7 lab=stack}
C {lab_pin.sym} 460 40 0 1 {name=l8 lab=vss}
T {2 um in a stack of two: drives the TSPC clock (3 um PMOS, 2.4 um NMOS) in about 25 ps} 400 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 40 0 0 {name=Mgate_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 10 0 1 {name=l9 lab=stack}
C {lab_pin.sym} 760 40 0 0 {name=l10 lab=restart_b}
C {lab_pin.sym} 800 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 800 40 0 1 {name=l12 lab=vss}
T {on but for restart, the stack's lower device} 740 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 40 0 0 {name=Mgate_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 10 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1100 40 0 0 {name=l14 lab=restart_b}
C {lab_pin.sym} 1140 70 0 1 {name=l15 lab=out}
C {lab_pin.sym} 1140 40 0 1 {name=l16 lab=vdd}
T {holds out high while restart is high} 1080 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=Minvert_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=restart}
C {lab_pin.sym} 120 330 0 1 {name=l19 lab=restart_b}
C {lab_pin.sym} 120 300 0 1 {name=l20 lab=vdd}
T {restart's own inverter, as in each TSPC stage} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 300 0 0 {name=Minvert_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.18u pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 270 0 1 {name=l21 lab=restart_b}
C {lab_pin.sym} 420 300 0 0 {name=l22 lab=restart}
C {lab_pin.sym} 460 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 460 300 0 1 {name=l24 lab=vss}
T {a light load on the logic's line} 400 350 0 0 0.2 0.2 {}
C {capa.sym} 800 300 0 0 {name=Cwire_out value=2f m=1}
C {lab_pin.sym} 800 270 0 1 {name=l25 lab=out}
C {lab_pin.sym} 800 330 0 1 {name=l26 lab=vss}
T {beside the last stage} 760 350 0 0 0.2 0.2 {}
C {capa.sym} 1120 300 0 0 {name=Cwire_restart value=1f m=1}
C {lab_pin.sym} 1120 270 0 1 {name=l27 lab=restart}
C {lab_pin.sym} 1120 330 0 1 {name=l28 lab=vss}
T {local} 1080 350 0 0 0.2 0.2 {}
T {A TSPC stage holds its output under restart only with its clock high, so the gate holds this clock high while restart is high.
With restart low it inverts: the last stage toggles on by16's falling edge, the chain still divides by 32, and after a restart (every
output held high) the first rising fb edge comes on the 12th by2 edge instead of the 16th, eight input cycles sooner, which takes up
most of the time by which the release lags its reference edge} -200 450 0 0 0.25 0.25 {}
