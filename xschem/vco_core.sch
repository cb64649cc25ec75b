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
T {MNB: 50 uA diode, long for matching; vco_reg mirrors its reference, load and well currents from it} -360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPT l=0.2u w=480u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X as=93p ad=91.2p ps=523u pd=510.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -270 0 0 {name=l22 lab=vt}
C {lab_pin.sym} 280 -300 0 0 {name=l23 lab=tg}
C {lab_pin.sym} 320 -330 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l25 lab=vdd}
T {MPT: the regulator's pass device, 6 um fingers; W/L 2400 drops 40 mV at 3 mA with tg at vss, so a pass in triode
still leaves the stack the supply} 340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CT model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l26 lab=vt}
C {lab_pin.sym} 600 -270 0 0 {name=l27 lab=vss}
T {CT: 2 pF, the regulator's output capacitor, 7 Ohm at 12 GHz} 620 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X as=37.08p ad=36.48p ps=233.1u pd=228.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 30 0 0 {name=l28 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 320 -30 0 0 {name=l30 lab=vt}
C {lab_pin.sym} 320 0 0 0 {name=l31 lab=well}
T {MP1: low Vsg so the core starts at ss, -40 C, 1.14 V; well forward-biased about 0.4 V under vt (vco_reg)} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=0.13u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X as=37.08p ad=36.48p ps=233.1u pd=228.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 30 0 0 {name=l32 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 620 -30 0 0 {name=l34 lab=vt}
C {lab_pin.sym} 620 0 0 0 {name=l35 lab=well}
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
C {vco_reg.sym} -200 -500 0 0 {name=xreg}
C {lab_pin.sym} -80 -560 0 1 {name=l61 lab=vt}
C {lab_pin.sym} -80 -520 0 1 {name=l62 lab=tg}
C {lab_pin.sym} -80 -480 0 1 {name=l63 lab=well}
C {lab_pin.sym} -320 -560 0 0 {name=l64 lab=ibias}
C {lab_pin.sym} -320 -520 0 0 {name=l65 lab=startup}
C {lab_pin.sym} -320 -480 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} -320 -440 0 0 {name=l67 lab=vss}
T {xreg: holds vt at a replica of the stack through MPT (the pass device) and forward-biases the PMOS pairs' well;
startup shorts its reference filter as it shorted the tail's gate filter before} -300 -640 0 0 0.2 0.2 {}
