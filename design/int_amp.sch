v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=EN_A}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=IB}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=INN}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=DISABLE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN_A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {EN_A inverter} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=EN_A}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=DISABLE}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=ENABLE}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=DISABLE}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VSSA}
T {second inverter} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=DISABLE}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=ENABLE}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=ENABLE}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=IB}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VDDA}
T {off: IB to VDDA} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=LOAD}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=DISABLE}
C {devices/lab_pin.sym} 20 290 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 lab=VSSA}
T {off: LOAD to VSSA} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l25 lab=STAGE1}
C {devices/lab_pin.sym} 400 260 0 0 {name=l26 lab=DISABLE}
C {devices/lab_pin.sym} 440 290 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 440 260 0 1 {name=l28 lab=VSSA}
T {off: STAGE1 to VSSA} 360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=M8 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 820 260 0 0 {name=l30 lab=IB}
C {devices/lab_pin.sym} 860 290 0 1 {name=l31 lab=IB}
C {devices/lab_pin.sym} 860 260 0 1 {name=l32 lab=VDDA}
T {W/L 5/1: 10 uA reference diode, IB
at VDDA - 1.23 V} 780 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=M9 L=1 W=200 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l34 lab=IB}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l36 lab=VDDA}
T {40 units: tail 380 uA} 1200 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=M10 L=1 W=95 nf=19 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l38 lab=IB}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l40 lab=VDDA}
T {19 units: 183 uA, sources 150 uA} 1620 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M11 L=1 W=800 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 lab=INN}
C {devices/lab_pin.sym} 20 550 0 1 {name=l43 lab=LOAD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 lab=VDDA}
T {lvt W/L 800/1: gm 2.9 mS, 1.9 pF on
IN. Bulk at VDDA lifts the source to
0.95 V, which the loads need} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 520 0 0 {name=M12 L=1 W=800 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l45 lab=TAIL}
C {devices/lab_pin.sym} 400 520 0 0 {name=l46 lab=INP}
C {devices/lab_pin.sym} 440 550 0 1 {name=l47 lab=STAGE1}
C {devices/lab_pin.sym} 440 520 0 1 {name=l48 lab=VDDA}
T {matched to M11} 360 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 520 0 0 {name=M13 L=4 W=72 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 1 {name=l49 lab=LOAD}
C {devices/lab_pin.sym} 820 520 0 0 {name=l50 lab=LOAD}
C {devices/lab_pin.sym} 860 550 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 860 520 0 1 {name=l52 lab=VSSA}
T {lvt W/L 72/4: gm 1.2 mS at Vgs 0.72
V, the most overdrive the pair
leaves room for} 780 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 520 0 0 {name=M14 L=4 W=72 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l53 lab=STAGE1}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l54 lab=LOAD}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=M15 L=3 W=128 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l58 lab=STAGE1}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l60 lab=VSSA}
T {W/L 128/3: Vdsat 0.17 V under the
0.25 V rest} 1620 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R1 W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 750 0 1 {name=l61 lab=STAGE1}
C {devices/lab_pin.sym} 0 810 0 1 {name=l62 lab=MILLER}
C {devices/lab_pin.sym} -20 780 0 0 {name=l63 lab=VSSA}
T {1.7 kohm, well above 1/gm2 so that
the zero stays left while a 0.4 pC
step starves M15} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 780 0 0 {name=C1 W=35.21 L=35.21 model=cap_mim_m3_1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 1 {name=l64 lab=MILLER}
C {devices/lab_pin.sym} 420 810 0 1 {name=l65 lab=OUT}
T {2.5 pF: GBW 140 MHz} 360 830 0 0 0.2 0.2 {}
