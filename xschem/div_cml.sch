v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=outp}
C {opin.sym} -200 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
T {CML master-slave divide-by-2} -200 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=Mdiode l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vss}
T {one tail finger, takes the 50 uA} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 40 0 0 {name=Mtail_master l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X as=11.24p ad=10.64p ps=15.24u pd=10.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 10 0 1 {name=l5 lab=tail_master}
C {lab_pin.sym} 420 40 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 460 70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 460 40 0 1 {name=l8 lab=vss}
T {28 fingers, 1 mA even near triode at slow} 400 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 40 0 0 {name=Mtail_slave l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X as=11.24p ad=10.64p ps=15.24u pd=10.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 10 0 1 {name=l9 lab=tail_slave}
C {lab_pin.sym} 760 40 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 800 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 800 40 0 1 {name=l12 lab=vss}
T {28 fingers, 1 mA even near triode at slow} 740 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 40 0 0 {name=Cin_p model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 10 0 1 {name=l13 lab=inp}
C {lab_pin.sym} 1120 70 0 1 {name=l14 lab=clk_p}
T {150 fF, about 4x the clock gate} 1080 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 40 0 0 {name=Cin_n model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 10 0 1 {name=l15 lab=inn}
C {lab_pin.sym} 1460 70 0 1 {name=l16 lab=clk_n}
T {150 fF, about 4x the clock gate} 1420 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 260 0 0 {name=Rin_p w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 230 0 1 {name=l17 lab=clk_p}
C {lab_pin.sym} 100 290 0 1 {name=l18 lab=vbias}
T {10 kOhm, 100 MHz corner, light tank load} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 260 0 0 {name=Rin_n w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 230 0 1 {name=l19 lab=clk_n}
C {lab_pin.sym} 440 290 0 1 {name=l20 lab=vbias}
T {10 kOhm, 100 MHz corner, light tank load} 400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=Rtop w=0.5e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 290 0 1 {name=l22 lab=vbias}
T {with Rbot sets 0.75 V at 35 uA} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 260 0 0 {name=Rbot w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 230 0 1 {name=l23 lab=vbias}
C {lab_pin.sym} 1120 290 0 1 {name=l24 lab=vss}
T {with Rtop sets 0.75 V at 35 uA} 1080 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 260 0 0 {name=Cbias model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l25 lab=vbias}
C {lab_pin.sym} 1460 290 0 1 {name=l26 lab=vss}
T {150 fF, holds vbias against clock feedthrough} 1420 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=Mclock_master l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=4.4p ad=3.8p ps=8.4u pd=3.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 450 0 1 {name=l27 lab=track_master}
C {lab_pin.sym} 80 480 0 0 {name=l28 lab=clk_p}
C {lab_pin.sym} 120 510 0 1 {name=l29 lab=tail_master}
C {lab_pin.sym} 120 480 0 1 {name=l30 lab=vss}
T {steers 1 mA on 0.25 V of gate swing} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 480 0 0 {name=Mhold_master l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=4.4p ad=3.8p ps=8.4u pd=3.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 450 0 1 {name=l31 lab=hold_master}
C {lab_pin.sym} 420 480 0 0 {name=l32 lab=clk_n}
C {lab_pin.sym} 460 510 0 1 {name=l33 lab=tail_master}
C {lab_pin.sym} 460 480 0 1 {name=l34 lab=vss}
T {steers 1 mA on 0.25 V of gate swing} 400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=Msense_master_p l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=6.12u pd=1.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 450 0 1 {name=l35 lab=master_n}
C {lab_pin.sym} 760 480 0 0 {name=l36 lab=outn}
C {lab_pin.sym} 800 510 0 1 {name=l37 lab=track_master}
C {lab_pin.sym} 800 480 0 1 {name=l38 lab=vss}
T {gain 1.5 in track} 740 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 480 0 0 {name=Msense_master_n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=6.12u pd=1.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 450 0 1 {name=l39 lab=master_p}
C {lab_pin.sym} 1100 480 0 0 {name=l40 lab=outp}
C {lab_pin.sym} 1140 510 0 1 {name=l41 lab=track_master}
C {lab_pin.sym} 1140 480 0 1 {name=l42 lab=vss}
T {gain 1.5 in track} 1080 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 480 0 0 {name=Mcross_master_p l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.18p ad=2.28p ps=8.12u pd=1.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 450 0 1 {name=l43 lab=master_n}
C {lab_pin.sym} 1440 480 0 0 {name=l44 lab=master_p}
C {lab_pin.sym} 1480 510 0 1 {name=l45 lab=hold_master}
C {lab_pin.sym} 1480 480 0 1 {name=l46 lab=vss}
T {loop gain above 1 in hold at slow} 1420 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=Mcross_master_n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.18p ad=2.28p ps=8.12u pd=1.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 670 0 1 {name=l47 lab=master_p}
C {lab_pin.sym} 80 700 0 0 {name=l48 lab=master_n}
C {lab_pin.sym} 120 730 0 1 {name=l49 lab=hold_master}
C {lab_pin.sym} 120 700 0 1 {name=l50 lab=vss}
T {loop gain above 1 in hold at slow} 60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 700 0 0 {name=Rload_master_p w=2e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 670 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 440 730 0 1 {name=l52 lab=master_p}
T {490 Ohm, 0.45 V swing at 1 mA} 400 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 700 0 0 {name=Rload_master_n w=2e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 670 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 780 730 0 1 {name=l54 lab=master_n}
T {490 Ohm, 0.45 V swing at 1 mA} 740 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 700 0 0 {name=Mclock_slave l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=4.4p ad=3.8p ps=8.4u pd=3.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 670 0 1 {name=l55 lab=track_slave}
C {lab_pin.sym} 1100 700 0 0 {name=l56 lab=clk_n}
C {lab_pin.sym} 1140 730 0 1 {name=l57 lab=tail_slave}
C {lab_pin.sym} 1140 700 0 1 {name=l58 lab=vss}
T {steers 1 mA on 0.25 V of gate swing} 1080 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 700 0 0 {name=Mhold_slave l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=4.4p ad=3.8p ps=8.4u pd=3.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 670 0 1 {name=l59 lab=hold_slave}
C {lab_pin.sym} 1440 700 0 0 {name=l60 lab=clk_p}
C {lab_pin.sym} 1480 730 0 1 {name=l61 lab=tail_slave}
C {lab_pin.sym} 1480 700 0 1 {name=l62 lab=vss}
T {steers 1 mA on 0.25 V of gate swing} 1420 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 920 0 0 {name=Msense_slave_p l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=6.12u pd=1.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 890 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 80 920 0 0 {name=l64 lab=master_p}
C {lab_pin.sym} 120 950 0 1 {name=l65 lab=track_slave}
C {lab_pin.sym} 120 920 0 1 {name=l66 lab=vss}
T {gain 1.5 in track} 60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 920 0 0 {name=Msense_slave_n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=6.12u pd=1.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 890 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 420 920 0 0 {name=l68 lab=master_n}
C {lab_pin.sym} 460 950 0 1 {name=l69 lab=track_slave}
C {lab_pin.sym} 460 920 0 1 {name=l70 lab=vss}
T {gain 1.5 in track} 400 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 920 0 0 {name=Mcross_slave_p l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.18p ad=2.28p ps=8.12u pd=1.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 890 0 1 {name=l71 lab=outn}
C {lab_pin.sym} 760 920 0 0 {name=l72 lab=outp}
C {lab_pin.sym} 800 950 0 1 {name=l73 lab=hold_slave}
C {lab_pin.sym} 800 920 0 1 {name=l74 lab=vss}
T {loop gain above 1 in hold at slow} 740 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 920 0 0 {name=Mcross_slave_n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.18p ad=2.28p ps=8.12u pd=1.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 890 0 1 {name=l75 lab=outp}
C {lab_pin.sym} 1100 920 0 0 {name=l76 lab=outn}
C {lab_pin.sym} 1140 950 0 1 {name=l77 lab=hold_slave}
C {lab_pin.sym} 1140 920 0 1 {name=l78 lab=vss}
T {loop gain above 1 in hold at slow} 1080 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 920 0 0 {name=Rload_slave_p w=2e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 890 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1460 950 0 1 {name=l80 lab=outp}
T {490 Ohm, 0.45 V swing at 1 mA} 1420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1140 0 0 {name=Rload_slave_n w=2e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1110 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 100 1170 0 1 {name=l82 lab=outn}
T {490 Ohm, 0.45 V swing at 1 mA} 60 1190 0 0 0.2 0.2 {}
C {capa.sym} 440 1140 0 0 {name=Cwire_clk_p value=3f m=1}
C {lab_pin.sym} 440 1110 0 1 {name=l83 lab=clk_p}
C {lab_pin.sym} 440 1170 0 1 {name=l84 lab=vss}
T {30 um from the coupling cap} 400 1190 0 0 0.2 0.2 {}
C {capa.sym} 780 1140 0 0 {name=Cwire_clk_n value=3f m=1}
C {lab_pin.sym} 780 1110 0 1 {name=l85 lab=clk_n}
C {lab_pin.sym} 780 1170 0 1 {name=l86 lab=vss}
T {30 um from the coupling cap} 740 1190 0 0 0.2 0.2 {}
C {capa.sym} 1120 1140 0 0 {name=Cwire_master_p value=4f m=1}
C {lab_pin.sym} 1120 1110 0 1 {name=l87 lab=master_p}
C {lab_pin.sym} 1120 1170 0 1 {name=l88 lab=vss}
T {40 um between the latches} 1080 1190 0 0 0.2 0.2 {}
C {capa.sym} 1460 1140 0 0 {name=Cwire_master_n value=4f m=1}
C {lab_pin.sym} 1460 1110 0 1 {name=l89 lab=master_n}
C {lab_pin.sym} 1460 1170 0 1 {name=l90 lab=vss}
T {40 um between the latches} 1420 1190 0 0 0.2 0.2 {}
C {capa.sym} 100 1360 0 0 {name=Cwire_outp value=4f m=1}
C {lab_pin.sym} 100 1330 0 1 {name=l91 lab=outp}
C {lab_pin.sym} 100 1390 0 1 {name=l92 lab=vss}
T {40 um to the converter} 60 1410 0 0 0.2 0.2 {}
C {capa.sym} 440 1360 0 0 {name=Cwire_outn value=4f m=1}
C {lab_pin.sym} 440 1330 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 440 1390 0 1 {name=l94 lab=vss}
T {40 um to the converter} 400 1410 0 0 0.2 0.2 {}
