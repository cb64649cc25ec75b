v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=outp}
C {opin.sym} -600 -370 0 0 {name=p2 lab=outn}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=ibias}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=startup}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MNB l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 170 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -420 200 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} -380 230 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -380 200 0 0 {name=l9 lab=vss}
T {MNB: 50 uA diode, long for matching} -360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MNM l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 170 0 0 {name=l10 lab=pd}
C {lab_pin.sym} -220 200 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} -180 230 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -180 200 0 0 {name=l13 lab=vss}
T {MNM: copies 50 uA, same as MNB} -160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPD l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -70 0 0 {name=l14 lab=pd}
C {lab_pin.sym} -220 -100 0 0 {name=l15 lab=pd}
C {lab_pin.sym} -180 -130 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -180 -100 0 0 {name=l17 lab=vdd}
T {MPD: tail reference, 6 um fingers as MPT} -160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RF w=0.5u l=48.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 0 -70 0 0 {name=l19 lab=tg}
T {RF: 25 kOhm gate filter} 20 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 -100 0 0 {name=CF model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 150 -130 0 0 {name=l20 lab=tg}
C {lab_pin.sym} 150 -70 0 0 {name=l21 lab=vdd}
T {CF: 3.8 pF to vdd, 1.7 MHz with RF} 170 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPT l=0.3u w=720u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X as=138.6p ad=136.8p ps=778.2u pd=765.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -270 0 0 {name=l22 lab=vt}
C {lab_pin.sym} 280 -300 0 0 {name=l23 lab=tg}
C {lab_pin.sym} 320 -330 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l25 lab=vdd}
T {MPT: 60 x MPD for 3 mA} 340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CT model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l26 lab=vt}
C {lab_pin.sym} 600 -270 0 0 {name=l27 lab=vss}
T {CT: 2 pF tail filter, 7 Ohm at 12 GHz} 620 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X as=37.08p ad=36.48p ps=233.1u pd=228.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 30 0 0 {name=l28 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 320 -30 0 0 {name=l30 lab=vt}
C {lab_pin.sym} 320 0 0 0 {name=l31 lab=vt}
T {MP1: low Vsg so the core starts at ss, -40 C, 1.14 V; well on vt} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=0.13u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X as=37.08p ad=36.48p ps=233.1u pd=228.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 30 0 0 {name=l32 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 620 -30 0 0 {name=l34 lab=vt}
C {lab_pin.sym} 620 0 0 0 {name=l35 lab=vt}
T {MP2: as MP1} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN1 l=0.13u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X as=14.28p ad=13.68p ps=90.28u pd=85.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 270 0 0 {name=l36 lab=outp}
C {lab_pin.sym} 280 300 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 320 330 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l39 lab=vss}
T {MN1: low Vgs so the core starts at ss, -40 C, 1.14 V} 340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN2 l=0.13u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X as=14.28p ad=13.68p ps=90.28u pd=85.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 270 0 0 {name=l40 lab=outn}
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 620 330 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l43 lab=vss}
T {MN2: as MN1} 640 280 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=Cwire_outp m=1 value=8f}
C {lab_pin.sym} 900 -30 0 0 {name=l44 lab=outp}
C {lab_pin.sym} 900 30 0 0 {name=l45 lab=vss}
T {Cwire_outp: 100 um tank strap} 920 -10 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=Cwire_outn m=1 value=8f}
C {lab_pin.sym} 1000 -30 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 1000 30 0 0 {name=l47 lab=vss}
T {Cwire_outn: 100 um tank strap} 1020 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 500 0 0 {name=MPSI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 470 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -380 500 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -460 500 0 0 {name=l50 lab=startup}
N -460 500 -420 500 {lab=startup}
T {MPSI: startup_n for the bypass gates, DC only} -360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 650 0 0 {name=MNSI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 680 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -380 650 0 1 {name=l52 lab=vss}
C {lab_pin.sym} -460 650 0 0 {name=l53 lab=startup}
N -460 650 -420 650 {lab=startup}
N -380 530 -380 575 {lab=startup_n}
N -380 575 -380 620 {lab=startup_n}
C {lab_pin.sym} -380 575 0 1 {name=l54 lab=startup_n}
T {MNSI: as MPSI} -360 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MNBY l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 500 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 50 500 0 0 {name=l56 lab=startup}
N 50 500 80 500 {lab=startup}
T {MNBY: shorts RF while startup is high, so tg settles within 20 ns of the swing; no DC across it when it opens} 140 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPBY l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 500 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 250 500 0 0 {name=l58 lab=startup_n}
N 250 500 280 500 {lab=startup_n}
T {MPBY: as MNBY, for tg near 0.65 V where MNBY alone is weak} 340 520 0 0 0.2 0.2 {}
N 120 470 120 440 {lab=pd}
N 120 440 320 440 {lab=pd}
N 320 440 320 470 {lab=pd}
C {lab_pin.sym} 120 440 0 0 {name=l59 lab=pd}
N 120 530 120 560 {lab=tg}
N 120 560 320 560 {lab=tg}
N 320 560 320 530 {lab=tg}
C {lab_pin.sym} 120 560 0 0 {name=l60 lab=tg}
