v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=EN_A}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=RST}
C {devices/iopin.sym} -600 -450 0 0 {name=p6 lab=IB_INT}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=IB_VGA}
C {devices/opin.sym} -600 -390 0 0 {name=p8 lab=VBASE_INT}
C {devices/opin.sym} -600 -360 0 0 {name=p9 lab=VBASE_VGA}
C {devices/opin.sym} -600 -330 0 0 {name=p10 lab=VGATE}
T {enable and reset buffers on VDDA} -60 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENABLE1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum logic: drives switch gates only} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN_A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MENABLE1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum logic: drives switch gates only} 440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=EN_A}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MENABLE2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum logic: drives switch gates only} 840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=EN}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MENABLE2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum logic: drives switch gates only} 1240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=EN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MRESET1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum logic: drives switch gates only} 1640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=RST}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=RSTB}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MRESET1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum logic: drives switch gates only} 2040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=RSTB}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=RST}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MRESET2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum logic: drives switch gates only} 2440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=RSTB}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l27 lab=RSTI}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MRESET2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum logic: drives switch gates only} 2840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l29 lab=RSTI}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=RSTB}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l32 lab=VSSA}
T {reference and mirrors} -60 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MREF L=4 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=IREF}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=IREF}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=VSSA}
T {W/L 8/4: 0.74 V at 10 uA} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MIBINT L=4 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l37 lab=IB_INT}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=IREF}
C {devices/lab_pin.sym} 420 330 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 420 300 0 1 {name=l40 lab=VSSA}
T {10 uA, long L for the 0.4 V higher Vds} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MIBVGA L=4 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l41 lab=IB_VGA}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=IREF}
C {devices/lab_pin.sym} 820 330 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 820 300 0 1 {name=l44 lab=VSSA}
T {10 uA} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MPREF L=4 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l45 lab=PBIAS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=IREF}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l48 lab=VSSA}
T {10 uA into the pfet unit} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPDIODE L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l50 lab=PBIAS}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l51 lab=PBIAS}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l52 lab=VDDA}
T {pfet unit 8/1} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MTAIL L=1 W=160 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l54 lab=PBIAS}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l55 lab=TAIL}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l56 lab=VDDA}
T {20 units: 194 uA tail} 1940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPULL L=1 W=160 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l58 lab=PBIAS}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l59 lab=VBASE_VGA}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l60 lab=VDDA}
T {20 units: 200 uA, sink idle} 2340 350 0 0 0.2 0.2 {}
T {power-down clamps} -60 490 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MOFFREF L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l61 lab=IREF}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=ENB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 20 600 0 1 {name=l64 lab=VSSA}
T {nfet mirror gates off} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MOFFPBIAS L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 380 600 0 0 {name=l66 lab=EN}
C {devices/lab_pin.sym} 420 630 0 1 {name=l67 lab=PBIAS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l68 lab=VDDA}
T {pfet mirror and pull-up gates off} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MOFFSINK L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l69 lab=SINK_GATE}
C {devices/lab_pin.sym} 780 600 0 0 {name=l70 lab=ENB}
C {devices/lab_pin.sym} 820 630 0 1 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 820 600 0 1 {name=l72 lab=VSSA}
T {sink gate off} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MOFFOUT L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l73 lab=VBASE_VGA}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l74 lab=ENB}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l76 lab=VSSA}
T {VBASE_VGA to VSSA} 1140 650 0 0 0.2 0.2 {}
T {VBASE_VGA buffer} -60 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MINP L=1 W=240 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l77 lab=TAIL}
C {devices/lab_pin.sym} -20 900 0 0 {name=l78 lab=VBASE_INT}
C {devices/lab_pin.sym} 20 930 0 1 {name=l79 lab=SINK_GATE}
C {devices/lab_pin.sym} 20 900 0 1 {name=l80 lab=TAIL}
T {1.34 mS at 97 uA, 0.38 mV Vt rms; not lvt, whose mismatch is twice} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MINN L=1 W=240 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l81 lab=TAIL}
C {devices/lab_pin.sym} 380 900 0 0 {name=l82 lab=VBASE_VGA}
C {devices/lab_pin.sym} 420 930 0 1 {name=l83 lab=MIRROR}
C {devices/lab_pin.sym} 420 900 0 1 {name=l84 lab=TAIL}
T {feedback input} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MLOADD L=2 W=50 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l85 lab=MIRROR}
C {devices/lab_pin.sym} 780 900 0 0 {name=l86 lab=MIRROR}
C {devices/lab_pin.sym} 820 930 0 1 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 820 900 0 1 {name=l88 lab=VSSA}
T {Vgs matched to the sink's: no systematic offset} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MLOADO L=2 W=50 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MLOADD: mirror load} 1240 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l89 lab=SINK_GATE}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l90 lab=MIRROR}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l92 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MSINK L=0.5 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l93 lab=VBASE_VGA}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l94 lab=SINK_GATE}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l96 lab=VSSA}
T {2.9 mS at 200 uA, 3.3 times the legs' peak} 1540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=RZERO W=1 L=31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 870 0 1 {name=l97 lab=SINK_GATE}
C {devices/lab_pin.sym} 2000 930 0 1 {name=l98 lab=ZERO}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l99 lab=VSSA}
T {10.2 k: first-stage gain 14 above the zero} 1940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=CZERO model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 870 0 1 {name=l100 lab=ZERO}
C {devices/lab_pin.sym} 2400 930 0 1 {name=l101 lab=VSSA}
T {9.8 pF: zero at 1.6 MHz, full gain at DC} 2340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 900 0 0 {name=CDECOUPLE model=cap_mim_m3_1 W=30 L=30 MF=130 spiceprefix=X}
C {devices/lab_pin.sym} 2800 870 0 1 {name=l102 lab=VBASE_VGA}
C {devices/lab_pin.sym} 2800 930 0 1 {name=l103 lab=VSSA}
T {234 pF: dominant pole, 20 MHz loop} 2740 950 0 0 0.2 0.2 {}
T {VBASE_INT divider and filter} -60 1090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MDIVIDERON L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l104 lab=VDDA}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l105 lab=ENB}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l106 lab=DIVIDER_TOP}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l107 lab=VDDA}
T {string switch} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RDIVIDER1 W=1 L=89.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l108 lab=DIVIDER_TOP}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l109 lab=DIVIDER_A}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l110 lab=VSSA}
T {0.139 VDDA from 100 k: 14 k source} 340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RDIVIDER2 W=1 L=89.6 model=res_high_po spiceprefix=X mult=1}
T {divider unit} 840 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l111 lab=DIVIDER_A}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l112 lab=DIVIDER_B}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l113 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RDIVIDER3 W=1 L=89.6 model=res_high_po spiceprefix=X mult=1}
T {divider unit} 1240 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l114 lab=DIVIDER_B}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l115 lab=DIVIDER_TAP}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l116 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RDIVIDER4 W=1 L=43.25 model=res_high_po spiceprefix=X mult=1}
T {divider bottom: 0.139 VDDA} 1640 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l117 lab=DIVIDER_TAP}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l118 lab=VSSA}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l119 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RFILTER1 W=0.35 L=256 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l120 lab=DIVIDER_TAP}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l121 lab=FILTER_A}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l122 lab=VSSA}
T {1 Mohm in four} 1940 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1200 0 0 {name=RFILTER2 W=0.35 L=256 model=res_high_po spiceprefix=X mult=1}
T {a quarter of the 1 Mohm filter} 2440 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 1170 0 1 {name=l123 lab=FILTER_A}
C {devices/lab_pin.sym} 2400 1230 0 1 {name=l124 lab=FILTER_B}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l125 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2800 1200 0 0 {name=RFILTER3 W=0.35 L=256 model=res_high_po spiceprefix=X mult=1}
T {a quarter of the 1 Mohm filter} 2840 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 1170 0 1 {name=l126 lab=FILTER_B}
C {devices/lab_pin.sym} 2800 1230 0 1 {name=l127 lab=FILTER_C}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l128 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=RFILTER4 W=0.35 L=256 model=res_high_po spiceprefix=X mult=1}
T {a quarter of the 1 Mohm filter} 40 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l129 lab=FILTER_C}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l130 lab=VBASE_INT}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l131 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MBYPASS L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l132 lab=DIVIDER_TAP}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l133 lab=RSTI}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l134 lab=VBASE_INT}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l135 lab=VSSA}
T {minimum size for little injection} 340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=CFILTER model=cap_mim_m3_1 W=50 L=50 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l136 lab=VBASE_INT}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l137 lab=VSSA}
T {10 pF} 740 1550 0 0 0.2 0.2 {}
T {VGATE string} -60 1690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MGATEON L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l138 lab=VDDA}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l139 lab=ENB}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l140 lab=GATE_TOP}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l141 lab=VDDA}
T {string switch} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1800 0 0 {name=RGATETOP W=1 L=189.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1770 0 1 {name=l142 lab=GATE_TOP}
C {devices/lab_pin.sym} 400 1830 0 1 {name=l143 lab=VGATE}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l144 lab=VSSA}
T {tap 0.86 VDDA, set by this length} 340 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1800 0 0 {name=RGATE1 W=1 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l145 lab=VGATE}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l146 lab=GATE_A}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l147 lab=VSSA}
T {six units of 64 k, 4 uA} 740 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=RGATE2 W=1 L=200 model=res_high_po spiceprefix=X mult=1}
T {VGATE string unit} 1240 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l148 lab=GATE_A}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l149 lab=GATE_B}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l150 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1600 1800 0 0 {name=RGATE3 W=1 L=200 model=res_high_po spiceprefix=X mult=1}
T {VGATE string unit} 1640 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 1770 0 1 {name=l151 lab=GATE_B}
C {devices/lab_pin.sym} 1600 1830 0 1 {name=l152 lab=GATE_C}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l153 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 1800 0 0 {name=RGATE4 W=1 L=200 model=res_high_po spiceprefix=X mult=1}
T {VGATE string unit} 2040 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 1770 0 1 {name=l154 lab=GATE_C}
C {devices/lab_pin.sym} 2000 1830 0 1 {name=l155 lab=GATE_D}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l156 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2400 1800 0 0 {name=RGATE5 W=1 L=200 model=res_high_po spiceprefix=X mult=1}
T {VGATE string unit} 2440 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 1770 0 1 {name=l157 lab=GATE_D}
C {devices/lab_pin.sym} 2400 1830 0 1 {name=l158 lab=GATE_E}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l159 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2800 1800 0 0 {name=RGATE6 W=1 L=200 model=res_high_po spiceprefix=X mult=1}
T {VGATE string unit} 2840 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 1770 0 1 {name=l160 lab=GATE_E}
C {devices/lab_pin.sym} 2800 1830 0 1 {name=l161 lab=VSSA}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l162 lab=VSSA}
