v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {ipin.sym} -200 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {CML to CMOS converter} -200 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=Mdiode l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vss}
T {terminates the 50 uA, the stages self-bias} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 40 0 0 {name=Ccouple_p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 10 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 440 70 0 1 {name=l6 lab=gate_p}
T {96 fF, 4x the amplifier gate} 400 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 40 0 0 {name=Ccouple_n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 10 0 1 {name=l7 lab=inn}
C {lab_pin.sym} 780 70 0 1 {name=l8 lab=gate_n}
T {96 fF, 4x the amplifier gate} 740 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 40 0 0 {name=Rfeedback_p w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 10 0 1 {name=l9 lab=gate_p}
C {lab_pin.sym} 1120 70 0 1 {name=l10 lab=amp_p}
T {25 kOhm, biases the gate at the trip point} 1080 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 40 0 0 {name=Rfeedback_n w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 10 0 1 {name=l11 lab=gate_n}
C {lab_pin.sym} 1460 70 0 1 {name=l12 lab=amp_n}
T {25 kOhm, biases the gate at the trip point} 1420 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=Mamp_p_n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=4.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 230 0 1 {name=l13 lab=amp_p}
C {lab_pin.sym} 80 260 0 0 {name=l14 lab=gate_p}
C {lab_pin.sym} 120 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 260 0 1 {name=l16 lab=vss}
T {gain 3 at 3.6 GHz at slow} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 260 0 0 {name=Mamp_p_p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=1.14p ps=7.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 290 0 1 {name=l17 lab=amp_p}
C {lab_pin.sym} 420 260 0 0 {name=l18 lab=gate_p}
C {lab_pin.sym} 460 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 460 260 0 1 {name=l20 lab=vdd}
T {2x the NMOS, trip near mid-rail} 400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=Mamp_n_n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=4.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 230 0 1 {name=l21 lab=amp_n}
C {lab_pin.sym} 760 260 0 0 {name=l22 lab=gate_n}
C {lab_pin.sym} 800 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 800 260 0 1 {name=l24 lab=vss}
T {gain 3 at 3.6 GHz at slow} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 260 0 0 {name=Mamp_n_p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=1.14p ps=7.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 290 0 1 {name=l25 lab=amp_n}
C {lab_pin.sym} 1100 260 0 0 {name=l26 lab=gate_n}
C {lab_pin.sym} 1140 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1140 260 0 1 {name=l28 lab=vdd}
T {2x the NMOS, trip near mid-rail} 1080 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=Mkeep_p_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 230 0 1 {name=l29 lab=amp_n}
C {lab_pin.sym} 1440 260 0 0 {name=l30 lab=amp_p}
C {lab_pin.sym} 1480 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1480 260 0 1 {name=l32 lab=vss}
T {weak, holds the sides in antiphase} 1420 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=Mkeep_p_p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 510 0 1 {name=l33 lab=amp_n}
C {lab_pin.sym} 80 480 0 0 {name=l34 lab=amp_p}
C {lab_pin.sym} 120 450 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 120 480 0 1 {name=l36 lab=vdd}
T {weak, holds the sides in antiphase} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 480 0 0 {name=Mkeep_n_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 450 0 1 {name=l37 lab=amp_p}
C {lab_pin.sym} 420 480 0 0 {name=l38 lab=amp_n}
C {lab_pin.sym} 460 510 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 460 480 0 1 {name=l40 lab=vss}
T {weak, holds the sides in antiphase} 400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=Mkeep_n_p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 510 0 1 {name=l41 lab=amp_p}
C {lab_pin.sym} 760 480 0 0 {name=l42 lab=amp_n}
C {lab_pin.sym} 800 450 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 800 480 0 1 {name=l44 lab=vdd}
T {weak, holds the sides in antiphase} 740 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 480 0 0 {name=Mdrive_n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=3.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 450 0 1 {name=l45 lab=drive}
C {lab_pin.sym} 1100 480 0 0 {name=l46 lab=amp_p}
C {lab_pin.sym} 1140 510 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1140 480 0 1 {name=l48 lab=vss}
T {fan-out 1.5 from the amplifier} 1080 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 480 0 0 {name=Mdrive_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.76p ps=5.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 510 0 1 {name=l49 lab=drive}
C {lab_pin.sym} 1440 480 0 0 {name=l50 lab=amp_p}
C {lab_pin.sym} 1480 450 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1480 480 0 1 {name=l52 lab=vdd}
T {fan-out 1.5 from the amplifier} 1420 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=Mout_n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=4.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 670 0 1 {name=l53 lab=out}
C {lab_pin.sym} 80 700 0 0 {name=l54 lab=drive}
C {lab_pin.sym} 120 730 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 120 700 0 1 {name=l56 lab=vss}
T {drives 5.4 um of divider clock gates} 60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 700 0 0 {name=Mout_p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=1.14p ps=7.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 730 0 1 {name=l57 lab=out}
C {lab_pin.sym} 420 700 0 0 {name=l58 lab=drive}
C {lab_pin.sym} 460 670 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 460 700 0 1 {name=l60 lab=vdd}
T {drives 5.4 um of divider clock gates} 400 750 0 0 0.2 0.2 {}
C {capa.sym} 780 700 0 0 {name=Cwire_gate_p value=2f m=1}
C {lab_pin.sym} 780 670 0 1 {name=l61 lab=gate_p}
C {lab_pin.sym} 780 730 0 1 {name=l62 lab=vss}
T {short, next to the coupling cap} 740 750 0 0 0.2 0.2 {}
C {capa.sym} 1120 700 0 0 {name=Cwire_gate_n value=2f m=1}
C {lab_pin.sym} 1120 670 0 1 {name=l63 lab=gate_n}
C {lab_pin.sym} 1120 730 0 1 {name=l64 lab=vss}
T {short, next to the coupling cap} 1080 750 0 0 0.2 0.2 {}
C {capa.sym} 1460 700 0 0 {name=Cwire_amp_p value=2f m=1}
C {lab_pin.sym} 1460 670 0 1 {name=l65 lab=amp_p}
C {lab_pin.sym} 1460 730 0 1 {name=l66 lab=vss}
T {20 um} 1420 750 0 0 0.2 0.2 {}
C {capa.sym} 100 920 0 0 {name=Cwire_amp_n value=2f m=1}
C {lab_pin.sym} 100 890 0 1 {name=l67 lab=amp_n}
C {lab_pin.sym} 100 950 0 1 {name=l68 lab=vss}
T {20 um} 60 970 0 0 0.2 0.2 {}
C {capa.sym} 440 920 0 0 {name=Cwire_drive value=2f m=1}
C {lab_pin.sym} 440 890 0 1 {name=l69 lab=drive}
C {lab_pin.sym} 440 950 0 1 {name=l70 lab=vss}
T {20 um} 400 970 0 0 0.2 0.2 {}
C {capa.sym} 780 920 0 0 {name=Cwire_out value=2f m=1}
C {lab_pin.sym} 780 890 0 1 {name=l71 lab=out}
C {lab_pin.sym} 780 950 0 1 {name=l72 lab=vss}
T {20 um to the first divider stage} 740 970 0 0 0.2 0.2 {}
