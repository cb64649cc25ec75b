v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vco_reg: holds the core's tail node vt at a replica of the core's stack. The core's PMOS tail MPT is the pass device
and its gate tg the output; CT in the core is the output capacitor. The error amplifier is one common-gate PMOS (MS)
with its source on vt: vt up, MS conducts more, tg rises, MPT passes less. tg is the dominant pole (CC and MPT's gate
to vdd, so that the pass device's Vsg holds under supply ripple); vt's pole (core, MS and CT) lies above the loop's
unity gain. The reference vr is the core's stack in 1/24 (about 68 uA here for 1.6 mA a side), filtered at 105 kHz
for its noise, bypassed while startup is high. The PMOS pairs' well is forward-biased about 0.4 V below vt.} -600 -800 0 0 0.25 0.25 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vt}
C {opin.sym} -600 -370 0 0 {name=p2 lab=tg}
C {opin.sym} -600 -340 0 0 {name=p3 lab=well}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=ibias}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=startup}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MNR l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 170 0 0 {name=l1 lab=nr}
C {lab_pin.sym} -420 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -380 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -380 200 0 0 {name=l4 lab=vss}
T {MNR: 2 x the core's 50 uA diode (4/1), 2 um fingers as it: 100 uA for the reference; at 1.5 x (about 43 uA in
the replica) slow's start-up margin was 1.99 against 2.29} -360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=MPRD l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=5.16p ad=4.56p ps=33.16u pd=28.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -70 0 0 {name=l5 lab=nr}
C {lab_pin.sym} -420 -100 0 0 {name=l6 lab=nr}
C {lab_pin.sym} -380 -130 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -380 -100 0 0 {name=l8 lab=vdd}
T {MPRD: diode for MPRS, 2 uA a square, near weak inversion, so that MPRS saturates at about 0.1 V} -360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=MPRS l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=5.16p ad=4.56p ps=33.16u pd=28.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -70 0 0 {name=l9 lab=vr}
C {lab_pin.sym} -120 -100 0 0 {name=l10 lab=nr}
C {lab_pin.sym} -80 -130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -80 -100 0 0 {name=l12 lab=vdd}
T {MPRS: 100 uA into vr; about 0.1 V of Vds saturates it, so where the replica would rise above the supply (ss, -40 C)
it leaves triode and vr stays about 0.1 V under vdd, the pass device out of dropout} -60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPRP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -70 0 0 {name=l13 lab=xr}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=xr}
C {lab_pin.sym} 220 -130 0 0 {name=l15 lab=vr}
C {lab_pin.sym} 220 -100 0 0 {name=l16 lab=well}
T {MPRP: the PMOS pair MP1 in 1/24, 2 um fingers as it, its well on the pairs' forward-biased well} 240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNRN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=xr}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=xr}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=vss}
T {MNRN: the NMOS pair MN1 in 1/24; with MPRP, vr is the core's Vgs + Vsg at about 1.6 mA a side before the swing} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MSR l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -70 0 0 {name=l21 lab=vg}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=vg}
C {lab_pin.sym} 520 -130 0 0 {name=l23 lab=vr}
C {lab_pin.sym} 520 -100 0 0 {name=l24 lab=vr}
T {MSR: MS in 1/8 with 1/8 of MNS's current, the same density, so vg = vr - Vsg(MS) and vt settles on vr} 540 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNSR l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 170 0 0 {name=l25 lab=vg}
C {lab_pin.sym} 480 200 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 520 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l28 lab=vss}
T {MNSR: MNS in 1/8 (about 32 uA), so the replica keeps about 68 uA of MPRS's 100} 540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=RF w=0.5e-6 l=774.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 0 {name=l29 lab=vg}
C {lab_pin.sym} 800 -70 0 0 {name=l30 lab=vgf}
T {RF: 400 kOhm: above its corner a filter's own noise falls as 1/sqrt(R); at 100 kOhm it was the largest
source at vt at 1 MHz (14.5 of 21 nV/rtHz at tt), at 400 kOhm 7.9} 820 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 -100 0 0 {name=CF model=cap_cmim w=50e-6 l=50e-6 spiceprefix=X m=1}
C {lab_pin.sym} 950 -130 0 0 {name=l31 lab=vgf}
C {lab_pin.sym} 950 -70 0 0 {name=l32 lab=vss}
T {CF: 3.8 pF to vss, as the stack is referred to vss: 105 kHz with RF, so the reference's own noise at 1 MHz is
down 20 dB and a 25 MHz ripple on vr down 47 dB} 970 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNBY l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=vg}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=startup}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=vgf}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {MNBY: shorts RF while startup is high, so vgf follows the reference within nanoseconds; no DC across it when it opens} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MPBY l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 230 0 0 {name=l37 lab=vg}
C {lab_pin.sym} 1080 200 0 0 {name=l38 lab=startup_n}
C {lab_pin.sym} 1120 170 0 0 {name=l39 lab=vgf}
C {lab_pin.sym} 1120 200 0 0 {name=l40 lab=vdd}
T {MPBY: as MNBY, for vgf near 0.5 V where MNBY alone is weak} 1140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPSI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 530 0 0 {name=l41 lab=startup_n}
C {lab_pin.sym} 780 500 0 0 {name=l42 lab=startup}
C {lab_pin.sym} 820 470 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 500 0 0 {name=l44 lab=vdd}
T {MPSI: startup_n for the bypass gates, DC only} 840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNSI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 670 0 0 {name=l45 lab=startup_n}
C {lab_pin.sym} 780 700 0 0 {name=l46 lab=startup}
C {lab_pin.sym} 820 730 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l48 lab=vss}
T {MNSI: as MPSI} 840 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MS l=0.5u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X as=31.9p ad=30.4p ps=182.8u pd=172.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -70 0 0 {name=l49 lab=tg}
C {lab_pin.sym} 1480 -100 0 0 {name=l50 lab=vgf}
C {lab_pin.sym} 1520 -130 0 0 {name=l51 lab=vt}
C {lab_pin.sym} 1520 -100 0 0 {name=l52 lab=vt}
T {MS: the error amplifier, common gate with its source on vt; 5 um fingers, wide for 3.1 mS at 260 uA (12 mS/mA,
at 40/0.5 it took 0.76 V of Vsg and gave 1.2 mS); 0.5 um long: longer, its gate capacitance on vt cost the loop
its phase margin; its own well on vt} 1540 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNS l=2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=6.68p ad=6.08p ps=42.68u pd=38.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=tg}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vss}
T {MNS: MS's load, 260 uA from the 50 uA diode (W/L 4 x MNB's); 2 um long, since tg follows vdd at the ripple and
its output conductance turns that into an error at MS; at start-up, with vt low and MS off, it pulls tg down and
the pass device fully on} 1540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1800 -130 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1800 -70 0 0 {name=l58 lab=tg}
T {CC: 0.5 pF to vdd beside MPT's own gate: the loop's dominant pole at tg} 1820 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MW l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 530 0 0 {name=l59 lab=well}
C {lab_pin.sym} 1480 500 0 0 {name=l60 lab=well}
C {lab_pin.sym} 1520 470 0 0 {name=l61 lab=vt}
C {lab_pin.sym} 1520 500 0 0 {name=l62 lab=vt}
T {MW: diode at 5 uA: the well sits one PMOS threshold under vt, which falls as it warms, so the well's forward
current stays under about 1 uA a pair device at 125 C} 1540 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MNW l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 770 0 0 {name=l63 lab=well}
C {lab_pin.sym} 1480 800 0 0 {name=l64 lab=ibias}
C {lab_pin.sym} 1520 830 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l66 lab=vss}
T {MNW: 0.1 x the 50 uA diode: 5 uA} 1540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=CW model=cap_cmim w=25e-6 l=25e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1800 470 0 0 {name=l67 lab=vt}
C {lab_pin.sym} 1800 530 0 0 {name=l68 lab=well}
T {CW: 1 pF, the well follows vt at the oscillation and at the ripple} 1820 490 0 0 0.2 0.2 {}
