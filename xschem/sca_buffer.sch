v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {sca_buffer: pMOS-input Miller OTA at unity gain, wfb is the (-) input (tied to wbus above); pd high is SLEEP} -200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MB l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=p2 lab=ib}
C {lab_pin.sym} 20 -270 0 0 {name=p3 lab=ib}
C {lab_pin.sym} 20 -300 0 0 {name=p4 lab=vdd}
T {bias diode: sca_bias sinks 10 uA here; in SLEEP MPU lifts ib to vdd} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M5 l=0.5u w=296u ng=74 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=p6 lab=ib}
C {lab_pin.sym} 420 -270 0 0 {name=p7 lab=tail}
C {lab_pin.sym} 420 -300 0 0 {name=p8 lab=vdd}
T {tail 74x MB (0.74 mA tt): slew I/Cc 0.3 V/ns; 64x read the 1 V pulse's peak 4.0 mV low at ss on the drawn bus (write_pulse), 74x 3.6 mV} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M1 l=0.7u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=p9 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=p10 lab=wfb}
C {lab_pin.sym} 220 30 0 0 {name=p11 lab=mirror}
C {lab_pin.sym} 220 0 0 0 {name=p12 lab=tail}
T {(-) input; 200u: near moderate inversion, so tail current buys slew more than GBW; well on tail for headroom at 1.6 V in} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M2 l=0.7u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p13 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=p14 lab=vin}
C {lab_pin.sym} 620 30 0 0 {name=p15 lab=stage1}
C {lab_pin.sym} 620 0 0 0 {name=p16 lab=tail}
T {(+) input; L 0.7u keeps gds low at 0.6 V in, where Vsd is only 0.5 V} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M3 l=1.4u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=p17 lab=mirror}
C {lab_pin.sym} 180 300 0 0 {name=p18 lab=mirror}
C {lab_pin.sym} 220 330 0 0 {name=p19 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=p20 lab=vss}
T {mirror diode; L 1.4u doubles rds for A0 (+4 dB), its pole still far above GBW} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M4 l=1.4u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=p21 lab=stage1}
C {lab_pin.sym} 580 300 0 0 {name=p22 lab=mirror}
C {lab_pin.sym} 620 330 0 0 {name=p23 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=p24 lab=vss}
T {mirror output} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M6 l=0.45u w=60u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=p25 lab=wbus}
C {lab_pin.sym} 980 300 0 0 {name=p26 lab=stage1}
C {lab_pin.sym} 1020 330 0 0 {name=p27 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=p28 lab=vss}
T {second stage, 0.56 mA: min L for least Cgs on stage1 (PM); W puts stage1 near mirror} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=M7 l=0.5u w=224u ng=56 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=p29 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=p30 lab=pgate}
C {lab_pin.sym} 1020 -270 0 0 {name=p31 lab=wbus}
C {lab_pin.sym} 1020 -300 0 0 {name=p32 lab=vdd}
T {pull-up 56x MB (0.56 mA tt): second pole for PM at the higher GBW; class-AB through Cb} 1040 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=Cc model=cap_cmim w=41.0e-6 l=41.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=p33 lab=comp}
C {lab_pin.sym} 800 130 0 0 {name=p34 lab=stage1}
T {Miller 2.5 pF: on the drawn bus with a 64x tail the 1 V pulse's peak read 4.0 mV low at ss (5.5 with 2.8 pF); 2.34 pF would take the noise at ff past 200 uV and PM at ff under 60} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=Rz w=1e-6 l=1.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 0 {name=p35 lab=wbus}
C {lab_pin.sym} 800 -70 0 0 {name=p36 lab=comp}
T {about 0.3 kOhm, near 1/gm2 of the smaller output stage; its noise goes as kT Rz gm2/CL; 1.05 sq keeps PM at ff above 60.5 deg with 2.5 pF and the 74x tail} 840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=Cb model=cap_cmim w=20.2e-6 l=20.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=p37 lab=pgate}
C {lab_pin.sym} 1400 30 0 0 {name=p38 lab=stage1}
T {0.6 pF: most of the stage1 swing reaches pgate; 0.84 pF (scaled with M7) took the bus 0.61 us to wake at ss} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=Rb w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -330 0 0 {name=p39 lab=ib}
C {lab_pin.sym} 1400 -270 0 0 {name=p40 lab=pgate}
T {about 100 kOhm, 0.1 us with Cb and M7: shorter leaves a slow settling tail (0.33 mV at 50 ns), and it sets the wake-up} 1440 -350 0 0 0.2 0.2 {}
T {power-down: pd high (SLEEP) turns every current path off; all nodes held} -200 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPI l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p50 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=p51 lab=pd}
C {lab_pin.sym} 20 630 0 0 {name=p52 lab=pdb}
C {lab_pin.sym} 20 600 0 0 {name=p53 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=p54 lab=pdb}
C {lab_pin.sym} -20 800 0 0 {name=p55 lab=pd}
C {lab_pin.sym} 20 830 0 0 {name=p56 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=p57 lab=vss}
T {pdb for the pull-up; it loads pd with 2 fF} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPU l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=p58 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=p59 lab=pdb}
C {lab_pin.sym} 420 630 0 0 {name=p60 lab=ib}
C {lab_pin.sym} 420 600 0 0 {name=p61 lab=vdd}
T {SLEEP: ib to vdd, so MB, M5 and (through Rb) M7 are off; sca_bias sinks nothing then} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MPS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=p62 lab=stage1}
C {lab_pin.sym} 780 600 0 0 {name=p63 lab=pd}
C {lab_pin.sym} 820 630 0 0 {name=p64 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=p65 lab=vss}
T {SLEEP: stage1 to vss, M6 off} 840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MPW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=p66 lab=wbus}
C {lab_pin.sym} 1180 600 0 0 {name=p67 lab=pd}
C {lab_pin.sym} 1220 630 0 0 {name=p68 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=p69 lab=vss}
T {SLEEP: wbus to vss (2 fF on the bus); tail and mirror then rest near 0.4 V on leakage} 1240 550 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p41 lab=vin}
C {iopin.sym} -600 -360 0 0 {name=p42 lab=wbus}
C {ipin.sym} -600 -320 0 0 {name=p46 lab=wfb}
C {iopin.sym} -600 -280 0 0 {name=p43 lab=ib}
C {ipin.sym} -600 -260 0 0 {name=p47 lab=pd}
C {iopin.sym} -600 -240 0 0 {name=p44 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p45 lab=vss}
