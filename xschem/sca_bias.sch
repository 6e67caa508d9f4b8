v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {beta multiplier} -100 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=nd}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=nd}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vss}
T {diode, 10 uA at tt; 4 um long: 16 um2 of gate, so its 1/f noise, copied 24 times by the readout's tail, stays under the noise row (R19)} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=p5 lab=pg}
C {lab_pin.sym} 400 0 0 0 {name=p6 lab=nd}
C {lab_pin.sym} 440 30 0 0 {name=p7 lab=ns}
C {lab_pin.sym} 440 0 0 0 {name=p8 lab=vss}
T {K = 4 (four M1 widths at the same 4 um length): gm1 = 1/R} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R1 w=0.5u l=37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=p9 lab=ns}
C {lab_pin.sym} 840 30 0 0 {name=p10 lab=vss}
T {about 19 kOhm: 10 uA at tt} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=p11 lab=nd}
C {lab_pin.sym} 1240 0 0 0 {name=p12 lab=pg}
C {lab_pin.sym} 1280 -30 0 0 {name=p13 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=p14 lab=vdd}
T {1:1 with M4; 4 um long against supply pull and for low 1/f noise} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=p15 lab=pg}
C {lab_pin.sym} 1660 0 0 0 {name=p16 lab=pg}
C {lab_pin.sym} 1700 -30 0 0 {name=p17 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=p18 lab=vdd}
T {pMOS mirror diode} 1720 45 0 0 0.2 0.2 {}
T {sinks} -100 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=p19 lab=ib_buf}
C {lab_pin.sym} -20 640 0 0 {name=p20 lab=nd}
C {lab_pin.sym} 20 670 0 0 {name=p21 lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=p22 lab=vss}
T {copy of M1 (4/4 um): 10 uA sink for the buffer} 40 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 640 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=p23 lab=ib_ro}
C {lab_pin.sym} 400 640 0 0 {name=p24 lab=nd}
C {lab_pin.sym} 440 670 0 0 {name=p25 lab=vss}
C {lab_pin.sym} 440 640 0 0 {name=p26 lab=vss}
T {copy of M1 (4/4 um): 10 uA sink for the readout} 460 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=p27 lab=ib_skew}
C {lab_pin.sym} 820 640 0 0 {name=p28 lab=nd}
C {lab_pin.sym} 860 670 0 0 {name=p29 lab=vss}
C {lab_pin.sym} 860 640 0 0 {name=p30 lab=vss}
T {copy of M1 (4/4 um): 10 uA sink for the phase generator} 880 685 0 0 0.2 0.2 {}
T {start-up and power-down} -100 1130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=M8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=p31 lab=st}
C {lab_pin.sym} -20 1280 0 0 {name=p32 lab=pdh}
C {lab_pin.sym} 20 1250 0 0 {name=p33 lab=vdd}
C {lab_pin.sym} 20 1280 0 0 {name=p34 lab=vdd}
T {weak pull-up, about 1 uA; off in SLEEP} 40 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1280 0 0 {name=M9 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 0 {name=p35 lab=st}
C {lab_pin.sym} 400 1280 0 0 {name=p36 lab=nd}
C {lab_pin.sym} 440 1310 0 0 {name=p37 lab=vss}
C {lab_pin.sym} 440 1280 0 0 {name=p38 lab=vss}
T {copy of M1 outpulls M8 once the loop conducts} 460 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1280 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1250 0 0 {name=p39 lab=pg}
C {lab_pin.sym} 820 1280 0 0 {name=p40 lab=st}
C {lab_pin.sym} 860 1310 0 0 {name=p41 lab=vss}
C {lab_pin.sym} 860 1280 0 0 {name=p42 lab=vss}
T {kick: pulls pg down while st is high} 880 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1280 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 0 {name=p43 lab=nd}
C {lab_pin.sym} 1240 1280 0 0 {name=p44 lab=pdh}
C {lab_pin.sym} 1280 1310 0 0 {name=p45 lab=vss}
C {lab_pin.sym} 1280 1280 0 0 {name=p46 lab=vss}
T {SLEEP: nd to vss, zero current} 1300 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1280 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 0 {name=p47 lab=st}
C {lab_pin.sym} 1660 1280 0 0 {name=p48 lab=pdh}
C {lab_pin.sym} 1700 1310 0 0 {name=p49 lab=vss}
C {lab_pin.sym} 1700 1280 0 0 {name=p50 lab=vss}
T {SLEEP: start-up held off} 1720 1325 0 0 0.2 0.2 {}
C {ipin.sym} 0 1920 0 0 {name=p51 lab=pdh}
C {opin.sym} 160 1920 0 0 {name=p52 lab=ib_buf}
C {opin.sym} 320 1920 0 0 {name=p53 lab=ib_ro}
C {opin.sym} 480 1920 0 0 {name=p54 lab=ib_skew}
C {iopin.sym} 640 1920 0 0 {name=p55 lab=vdd}
C {iopin.sym} 800 1920 0 0 {name=p56 lab=vss}
