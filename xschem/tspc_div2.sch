v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 20 0 0 {name=p5 lab=restart}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
T {TSPC divide-by-2} -200 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 40 0 0 {name=Mdata_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=data_mid}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=state}
C {lab_pin.sym} 120 10 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vdd}
T {2x NMOS, two PMOS in series} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 40 0 0 {name=Mclock_first l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 70 0 1 {name=l5 lab=first}
C {lab_pin.sym} 420 40 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 460 10 0 1 {name=l7 lab=data_mid}
C {lab_pin.sym} 460 40 0 1 {name=l8 lab=vdd}
T {2x NMOS, two PMOS in series} 400 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 40 0 0 {name=Mdata_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 10 0 1 {name=l9 lab=first}
C {lab_pin.sym} 760 40 0 0 {name=l10 lab=state}
C {lab_pin.sym} 800 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 800 40 0 1 {name=l12 lab=vss}
T {single device, 1 um is enough} 740 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 40 0 0 {name=Mprecharge l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 70 0 1 {name=l13 lab=second}
C {lab_pin.sym} 1100 40 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1140 10 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1140 40 0 1 {name=l16 lab=vdd}
T {precharge only, kept small for clock load} 1080 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 40 0 0 {name=Mevaluate l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 10 0 1 {name=l17 lab=second}
C {lab_pin.sym} 1440 40 0 0 {name=l18 lab=first}
C {lab_pin.sym} 1480 70 0 1 {name=l19 lab=evaluate_mid}
C {lab_pin.sym} 1480 40 0 1 {name=l20 lab=vss}
T {stack of two, 5 GHz at slow} 1420 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=Mclock_second l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 230 0 1 {name=l21 lab=evaluate_mid}
C {lab_pin.sym} 80 260 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 120 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 260 0 1 {name=l24 lab=vss}
T {stack of two, 5 GHz at slow} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 260 0 0 {name=Mlatch_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 290 0 1 {name=l25 lab=state}
C {lab_pin.sym} 420 260 0 0 {name=l26 lab=second}
C {lab_pin.sym} 460 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 460 260 0 1 {name=l28 lab=vdd}
T {rise matched to the NMOS stack} 400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=Mlatch_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 230 0 1 {name=l29 lab=state}
C {lab_pin.sym} 760 260 0 0 {name=l30 lab=second}
C {lab_pin.sym} 800 290 0 1 {name=l31 lab=latch_mid}
C {lab_pin.sym} 800 260 0 1 {name=l32 lab=vss}
T {stack of two, 5 GHz at slow} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 260 0 0 {name=Mclock_third l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 230 0 1 {name=l33 lab=latch_mid}
C {lab_pin.sym} 1100 260 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1140 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1140 260 0 1 {name=l36 lab=vss}
T {stack of two, 5 GHz at slow} 1080 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=Mbuffer_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.272p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 230 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1440 260 0 0 {name=l38 lab=state}
C {lab_pin.sym} 1480 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1480 260 0 1 {name=l40 lab=vss}
T {isolates state from the next clock load} 1420 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=Mbuffer_p l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.544p ad=0.544p ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 510 0 1 {name=l41 lab=out}
C {lab_pin.sym} 80 480 0 0 {name=l42 lab=state}
C {lab_pin.sym} 120 450 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 120 480 0 1 {name=l44 lab=vdd}
T {isolates state from the next clock load} 60 530 0 0 0.2 0.2 {}
C {capa.sym} 440 480 0 0 {name=Cwire_first value=1f m=1}
C {lab_pin.sym} 440 450 0 1 {name=l45 lab=first}
C {lab_pin.sym} 440 510 0 1 {name=l46 lab=vss}
T {local} 400 530 0 0 0.2 0.2 {}
C {capa.sym} 780 480 0 0 {name=Cwire_second value=1f m=1}
C {lab_pin.sym} 780 450 0 1 {name=l47 lab=second}
C {lab_pin.sym} 780 510 0 1 {name=l48 lab=vss}
T {local} 740 530 0 0 0.2 0.2 {}
C {capa.sym} 1120 480 0 0 {name=Cwire_state value=1f m=1}
C {lab_pin.sym} 1120 450 0 1 {name=l49 lab=state}
C {lab_pin.sym} 1120 510 0 1 {name=l50 lab=vss}
T {local} 1080 530 0 0 0.2 0.2 {}
C {capa.sym} 1460 480 0 0 {name=Cwire_out value=2f m=1}
C {lab_pin.sym} 1460 450 0 1 {name=l51 lab=out}
C {lab_pin.sym} 1460 510 0 1 {name=l52 lab=vss}
T {20 um to the next stage} 1420 530 0 0 0.2 0.2 {}
T {restart high holds out high; the first rising out edge after release comes on the 16th clk edge of a chain of four} -200 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 700 0 0 {name=Minvert_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 670 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 120 700 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=Minvert_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.18u pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 120 800 0 1 {name=l56 lab=vss}
N 80 700 80 750 {lab=restart}
N 80 750 80 800 {lab=restart}
C {lab_pin.sym} 80 750 0 0 {name=l57 lab=restart}
N 120 730 120 750 {lab=restart_b}
N 120 750 120 770 {lab=restart_b}
N 120 750 400 750 {lab=restart_b}
N 400 700 400 750 {lab=restart_b}
N 400 750 400 800 {lab=restart_b}
N 400 700 420 700 {lab=restart_b}
N 400 800 420 800 {lab=restart_b}
C {lab_pin.sym} 400 750 0 0 {name=l58 lab=restart_b}
T {restart's own inverter, a light load on the logic's line} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 700 0 0 {name=Mdelay_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 670 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 460 700 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 800 0 0 {name=Mdelay_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.18u pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 830 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 460 800 0 1 {name=l62 lab=vss}
N 460 730 460 750 {lab=restart_late}
N 460 750 460 770 {lab=restart_late}
N 460 750 760 750 {lab=restart_late}
C {lab_pin.sym} 460 750 0 1 {name=l90 lab=restart_late}
T {releases first one gate after second, so the two never fight} 380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 750 0 0 {name=Mhold_first l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 720 0 1 {name=l63 lab=first}
C {lab_pin.sym} 800 780 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 800 750 0 1 {name=l65 lab=vss}
T {beats the two 2 um PMOS in series, first under 0.25 V} 740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 750 0 0 {name=Mhold_second l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 750 0 0 {name=l66 lab=restart_b}
C {lab_pin.sym} 1140 720 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1140 750 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1140 780 0 1 {name=l69 lab=second}
T {no fight while first is low, small to keep second fast} 1080 850 0 0 0.2 0.2 {}
C {capa.sym} 100 960 0 0 {name=Cwire_restart value=1f m=1}
C {lab_pin.sym} 100 930 0 1 {name=l70 lab=restart}
C {lab_pin.sym} 100 990 0 1 {name=l71 lab=vss}
T {local} 60 1010 0 0 0.2 0.2 {}
C {capa.sym} 440 960 0 0 {name=Cwire_restart_b value=0.5f m=1}
C {lab_pin.sym} 440 930 0 1 {name=l72 lab=restart_b}
C {lab_pin.sym} 440 990 0 1 {name=l73 lab=vss}
T {local} 400 1010 0 0 0.2 0.2 {}
C {capa.sym} 780 960 0 0 {name=Cwire_restart_late value=0.5f m=1}
C {lab_pin.sym} 780 930 0 1 {name=l74 lab=restart_late}
C {lab_pin.sym} 780 990 0 1 {name=l75 lab=vss}
T {local} 740 1010 0 0 0.2 0.2 {}
