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
T {Each PMOS gate is AC-coupled and held at pbias, each NMOS gate at its own drain level.
At slow-cold the two thresholds add up to nearly vdd, so one shared gate bias starves both devices.
The amp_n side only loads inn as the amp_p side loads inp.} 300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=Mdiode l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vss}
T {terminates the 50 uA} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 40 0 0 {name=Mbias_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 10 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 420 40 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 460 70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 460 40 0 1 {name=l8 lab=vss}
T {1:1 copy into the PMOS diode} 400 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 40 0 0 {name=Mbias_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 760 40 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 800 70 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} 800 40 0 1 {name=l12 lab=vdd}
T {sets the PMOS gate bias of each stage} 740 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 40 0 0 {name=Mamp_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=5.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 10 0 1 {name=l13 lab=amp_p}
C {lab_pin.sym} 1100 40 0 0 {name=l14 lab=gate_p}
C {lab_pin.sym} 1140 70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1140 40 0 1 {name=l16 lab=vss}
T {same density as Mdrive_n, 50 uA/um} 1080 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 40 0 0 {name=Mpush_p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=9.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 10 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1440 40 0 0 {name=l18 lab=push_p}
C {lab_pin.sym} 1480 70 0 1 {name=l19 lab=amp_p}
C {lab_pin.sym} 1480 40 0 1 {name=l20 lab=vdd}
T {4x Mbias_p: 200 uA at rest} 1420 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=Mamp_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=5.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 230 0 1 {name=l21 lab=amp_n}
C {lab_pin.sym} 80 260 0 0 {name=l22 lab=gate_n}
C {lab_pin.sym} 120 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 260 0 1 {name=l24 lab=vss}
T {same density as Mdrive_n, 50 uA/um} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 260 0 0 {name=Mpush_n l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=9.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 420 260 0 0 {name=l26 lab=push_n}
C {lab_pin.sym} 460 290 0 1 {name=l27 lab=amp_n}
C {lab_pin.sym} 460 260 0 1 {name=l28 lab=vdd}
T {4x Mbias_p: 200 uA at rest} 400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=Mdrive_n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=4.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 230 0 1 {name=l29 lab=drive}
C {lab_pin.sym} 760 260 0 0 {name=l30 lab=amp_p}
C {lab_pin.sym} 800 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 800 260 0 1 {name=l32 lab=vss}
T {3/4 of Mamp_p: 150 uA at rest} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 260 0 0 {name=Mdrive_p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=1.14p ps=7.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1100 260 0 0 {name=l34 lab=drive_gate}
C {lab_pin.sym} 1140 290 0 1 {name=l35 lab=drive}
C {lab_pin.sym} 1140 260 0 1 {name=l36 lab=vdd}
T {3x Mbias_p: 150 uA, equal to Mdrive_n} 1080 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=Mout_n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=4.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 230 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1440 260 0 0 {name=l38 lab=drive}
C {lab_pin.sym} 1480 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1480 260 0 1 {name=l40 lab=vss}
T {drives 5.4 um of divider clock gates} 1420 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=Mout_p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=1.14p ps=7.36u pd=0.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 450 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 80 480 0 0 {name=l42 lab=drive}
C {lab_pin.sym} 120 510 0 1 {name=l43 lab=out}
C {lab_pin.sym} 120 480 0 1 {name=l44 lab=vdd}
T {drives 5.4 um of divider clock gates} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 480 0 0 {name=Ccouple_p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 450 0 1 {name=l45 lab=inp}
C {lab_pin.sym} 440 510 0 1 {name=l46 lab=gate_p}
T {96 fF, 2.4 ns with Rfeedback} 400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 480 0 0 {name=Ccouple_n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 450 0 1 {name=l47 lab=inn}
C {lab_pin.sym} 780 510 0 1 {name=l48 lab=gate_n}
T {96 fF, 2.4 ns with Rfeedback} 740 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 480 0 0 {name=Rfeedback_p w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 450 0 1 {name=l49 lab=gate_p}
C {lab_pin.sym} 1120 510 0 1 {name=l50 lab=amp_p}
T {25 kOhm, gate at the stage's own level} 1080 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 480 0 0 {name=Rfeedback_n w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 450 0 1 {name=l51 lab=gate_n}
C {lab_pin.sym} 1460 510 0 1 {name=l52 lab=amp_n}
T {25 kOhm, gate at the stage's own level} 1420 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 700 0 0 {name=Cpush_p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 1 {name=l53 lab=inp}
C {lab_pin.sym} 100 730 0 1 {name=l54 lab=push_p}
T {96 fF, same as Ccouple} 60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 700 0 0 {name=Cpush_n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 670 0 1 {name=l55 lab=inn}
C {lab_pin.sym} 440 730 0 1 {name=l56 lab=push_n}
T {96 fF, same as Ccouple} 400 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 700 0 0 {name=Rpush_p w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 670 0 1 {name=l57 lab=push_p}
C {lab_pin.sym} 780 730 0 1 {name=l58 lab=pbias}
T {25 kOhm, gate held at pbias} 740 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 700 0 0 {name=Rpush_n w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 670 0 1 {name=l59 lab=push_n}
C {lab_pin.sym} 1120 730 0 1 {name=l60 lab=pbias}
T {25 kOhm, gate held at pbias} 1080 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 700 0 0 {name=Cdrive model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 670 0 1 {name=l61 lab=amp_p}
C {lab_pin.sym} 1460 730 0 1 {name=l62 lab=drive_gate}
T {54 fF, 2.7 ns with Rdrive} 1420 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 920 0 0 {name=Rdrive w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 890 0 1 {name=l63 lab=drive_gate}
C {lab_pin.sym} 100 950 0 1 {name=l64 lab=pbias}
T {50 kOhm, light load on amp_p} 60 970 0 0 0.2 0.2 {}
C {capa.sym} 440 920 0 0 {name=Cwire_pbias value=3f m=1}
C {lab_pin.sym} 440 890 0 1 {name=l65 lab=pbias}
C {lab_pin.sym} 440 950 0 1 {name=l66 lab=vss}
T {30 um to five gates} 400 970 0 0 0.2 0.2 {}
C {capa.sym} 780 920 0 0 {name=Cwire_gate_p value=2f m=1}
C {lab_pin.sym} 780 890 0 1 {name=l67 lab=gate_p}
C {lab_pin.sym} 780 950 0 1 {name=l68 lab=vss}
T {short, next to the coupling cap} 740 970 0 0 0.2 0.2 {}
C {capa.sym} 1120 920 0 0 {name=Cwire_gate_n value=2f m=1}
C {lab_pin.sym} 1120 890 0 1 {name=l69 lab=gate_n}
C {lab_pin.sym} 1120 950 0 1 {name=l70 lab=vss}
T {short, next to the coupling cap} 1080 970 0 0 0.2 0.2 {}
C {capa.sym} 1460 920 0 0 {name=Cwire_push_p value=2f m=1}
C {lab_pin.sym} 1460 890 0 1 {name=l71 lab=push_p}
C {lab_pin.sym} 1460 950 0 1 {name=l72 lab=vss}
T {short, next to the coupling cap} 1420 970 0 0 0.2 0.2 {}
C {capa.sym} 100 1140 0 0 {name=Cwire_push_n value=2f m=1}
C {lab_pin.sym} 100 1110 0 1 {name=l73 lab=push_n}
C {lab_pin.sym} 100 1170 0 1 {name=l74 lab=vss}
T {short, next to the coupling cap} 60 1190 0 0 0.2 0.2 {}
C {capa.sym} 440 1140 0 0 {name=Cwire_amp_p value=2f m=1}
C {lab_pin.sym} 440 1110 0 1 {name=l75 lab=amp_p}
C {lab_pin.sym} 440 1170 0 1 {name=l76 lab=vss}
T {20 um} 400 1190 0 0 0.2 0.2 {}
C {capa.sym} 780 1140 0 0 {name=Cwire_amp_n value=2f m=1}
C {lab_pin.sym} 780 1110 0 1 {name=l77 lab=amp_n}
C {lab_pin.sym} 780 1170 0 1 {name=l78 lab=vss}
T {20 um} 740 1190 0 0 0.2 0.2 {}
C {capa.sym} 1120 1140 0 0 {name=Cwire_drive_gate value=1f m=1}
C {lab_pin.sym} 1120 1110 0 1 {name=l79 lab=drive_gate}
C {lab_pin.sym} 1120 1170 0 1 {name=l80 lab=vss}
T {short, next to the coupling cap} 1080 1190 0 0 0.2 0.2 {}
C {capa.sym} 1460 1140 0 0 {name=Cwire_drive value=2f m=1}
C {lab_pin.sym} 1460 1110 0 1 {name=l81 lab=drive}
C {lab_pin.sym} 1460 1170 0 1 {name=l82 lab=vss}
T {20 um} 1420 1190 0 0 0.2 0.2 {}
C {capa.sym} 100 1360 0 0 {name=Cwire_out value=2f m=1}
C {lab_pin.sym} 100 1330 0 1 {name=l83 lab=out}
C {lab_pin.sym} 100 1390 0 1 {name=l84 lab=vss}
T {20 um to the first divider stage} 60 1410 0 0 0.2 0.2 {}
