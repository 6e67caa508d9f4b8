v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {sca_readout: pMOS-input Miller OTA, (+) vrefr, (-) rinv, reset switch rfb-rinv (rfb tied to rout above)} -200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MB l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=p2 lab=ib}
C {lab_pin.sym} 20 -270 0 0 {name=p3 lab=ib}
C {lab_pin.sym} 20 -300 0 0 {name=p4 lab=vdd}
T {bias diode: sca_bias sinks 10 uA here; in SLEEP MPB holds it at vdd} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M5 l=0.5u w=96u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=p6 lab=ib}
C {lab_pin.sym} 420 -270 0 0 {name=p7 lab=tail}
C {lab_pin.sym} 420 -300 0 0 {name=p8 lab=vdd}
T {tail 24x MB (0.24 mA tt): the larger Cc needs it, or a read from a rail misses by 30 mV at ss} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M1 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=p9 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=p10 lab=rinv}
C {lab_pin.sym} 220 30 0 0 {name=p11 lab=mirror}
C {lab_pin.sym} 220 0 0 0 {name=p12 lab=tail}
T {(-) input; its Cgs adds to the 0.3 pF on rinv, so kept small for beta} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M2 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p13 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=p14 lab=vrefr}
C {lab_pin.sym} 620 30 0 0 {name=p15 lab=stage1}
C {lab_pin.sym} 620 0 0 0 {name=p16 lab=tail}
T {(+) input on vrefr; well on tail like the buffer} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M3 l=1.5u w=43.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=p17 lab=mirror}
C {lab_pin.sym} 180 300 0 0 {name=p18 lab=mirror}
C {lab_pin.sym} 220 330 0 0 {name=p19 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=p20 lab=vss}
T {mirror diode; L 1.5u for first-stage gain (input fixed at 1.1 V); W 1.2x with the tail, so stage1 = mirror as before} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M4 l=1.5u w=43.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=p21 lab=stage1}
C {lab_pin.sym} 580 300 0 0 {name=p22 lab=mirror}
C {lab_pin.sym} 620 330 0 0 {name=p23 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=p24 lab=vss}
T {mirror output} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M6 l=1u w=75u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=p25 lab=rout}
C {lab_pin.sym} 980 300 0 0 {name=p26 lab=stage1}
C {lab_pin.sym} 1020 330 0 0 {name=p27 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=p28 lab=vss}
T {second stage; W set for stage1 = mirror at tt, ss and ff within 2 mV} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=M7 l=0.5u w=120u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=p29 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=p30 lab=pgate}
C {lab_pin.sym} 1020 -270 0 0 {name=p31 lab=rout}
C {lab_pin.sym} 1020 -300 0 0 {name=p32 lab=vdd}
T {pull-up 30x MB; gate driven from stage1 through Cb (class-AB)} 1040 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=Cc model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=p33 lab=comp}
C {lab_pin.sym} 800 130 0 0 {name=p34 lab=stage1}
T {Miller 4.0 pF: read bandwidth for the noise row with the bias block's own noise (R19); flip-around unity gain 27.5 MHz at ss} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=Rz w=1e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 0 {name=p35 lab=rout}
C {lab_pin.sym} 800 -70 0 0 {name=p36 lab=comp}
T {about 0.4 kOhm: its noise, about kT Rz gm2/CL, was 61 uV at 0.9 kOhm; PM in reset 70.7 deg at ff with Cc 4 pF} 840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=Cb model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=p37 lab=pgate}
C {lab_pin.sym} 1400 30 0 0 {name=p38 lab=stage1}
T {1.9 pF coupling to M7 gate} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=Rb w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -330 0 0 {name=p39 lab=ib}
C {lab_pin.sym} 1400 -270 0 0 {name=p40 lab=pgate}
T {about 50 kOhm: pgate rests at the MB bias} 1440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MR l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=p41 lab=rfb}
C {lab_pin.sym} 1780 0 0 0 {name=p42 lab=phx}
C {lab_pin.sym} 1820 30 0 0 {name=p43 lab=rinv}
C {lab_pin.sym} 1820 0 0 0 {name=p44 lab=vss}
T {reset switch, nMOS: both ends sit near vrefr (1.1 V) when it opens, Vgs 1.9 V at ss} 1840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=p45 lab=rinv}
C {lab_pin.sym} 1780 300 0 0 {name=p46 lab=phxb}
C {lab_pin.sym} 1820 330 0 0 {name=p47 lab=rinv}
C {lab_pin.sym} 1820 300 0 0 {name=p48 lab=vss}
T {half-size dummy on rinv, driven by phxb: takes back the reset charge} 1840 250 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p49 lab=rinv}
C {opin.sym} -600 -360 0 0 {name=p50 lab=rout}
C {iopin.sym} -600 -320 0 0 {name=p57 lab=rfb}
C {ipin.sym} -600 -280 0 0 {name=p51 lab=vrefr}
C {ipin.sym} -600 -240 0 0 {name=p52 lab=phx}
C {ipin.sym} -600 -200 0 0 {name=p53 lab=phxb}
T {power-down: pd high (SLEEP) holds every node, so that only leakage flows} -200 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPI l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=PMPIs lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=PMPIg lab=pd}
C {lab_pin.sym} 20 830 0 0 {name=PMPId lab=pdb}
C {lab_pin.sym} 20 800 0 0 {name=PMPIb lab=vdd}
T {pd inverter} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=PMNId lab=pdb}
C {lab_pin.sym} -20 1000 0 0 {name=PMNIg lab=pd}
C {lab_pin.sym} 20 1030 0 0 {name=PMNIs lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=PMNIb lab=vss}
T {} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MPB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=PMPBs lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=PMPBg lab=pdb}
C {lab_pin.sym} 420 830 0 0 {name=PMPBd lab=ib}
C {lab_pin.sym} 420 800 0 0 {name=PMPBb lab=vdd}
T {ib to vdd: MB, tail and pull-up off} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MNS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=PMNSd lab=stage1}
C {lab_pin.sym} 380 1000 0 0 {name=PMNSg lab=pd}
C {lab_pin.sym} 420 1030 0 0 {name=PMNSs lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=PMNSb lab=vss}
T {stage1 to vss: M6 off} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MNM l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=PMNMd lab=mirror}
C {lab_pin.sym} 780 1000 0 0 {name=PMNMg lab=pd}
C {lab_pin.sym} 820 1030 0 0 {name=PMNMs lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=PMNMb lab=vss}
T {mirror to vss} 840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MNT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=PMNTd lab=tail}
C {lab_pin.sym} 1180 1000 0 0 {name=PMNTg lab=pd}
C {lab_pin.sym} 1220 1030 0 0 {name=PMNTs lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=PMNTb lab=vss}
T {tail and input wells to vss: M1, M2 off} 1240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=MNO l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=PMNOd lab=rout}
C {lab_pin.sym} 1580 1000 0 0 {name=PMNOg lab=pd}
C {lab_pin.sym} 1620 1030 0 0 {name=PMNOs lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=PMNOb lab=vss}
T {rout to vss} 1640 950 0 0 0.2 0.2 {}
C {iopin.sym} -600 -160 0 0 {name=p54 lab=ib}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1000 0 0 {name=MNR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=PMNRd lab=rinv}
C {lab_pin.sym} 1980 1000 0 0 {name=PMNRg lab=pd}
C {lab_pin.sym} 2020 1030 0 0 {name=PMNRs lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=PMNRb lab=vss}
T {rinv to vss as well: the reset switch alone would leave it to phx, whose pull-up the bias starves in SLEEP} 2040 950 0 0 0.2 0.2 {}
T {wake: for about 100 ns after pd falls, MW shorts Rb and ib is held by ten times the bias (MBW and RK), so that Cb takes its working charge at once; through Rb from the bias alone it takes over 1 us} -200 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MW l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=PMWs lab=ib}
C {lab_pin.sym} -20 1400 0 0 {name=PMWg lab=swb}
C {lab_pin.sym} 20 1430 0 0 {name=PMWd lab=pgate}
C {lab_pin.sym} 20 1400 0 0 {name=PMWb lab=vdd}
T {on in SLEEP and just after it; Cb would otherwise settle over 1 us} 40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=RW w=0.5e-6 l=178e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1370 0 0 {name=PRW1 lab=pdb}
C {lab_pin.sym} 400 1430 0 0 {name=PRW2 lab=wx}
T {about 100 kOhm rppd (rhigh would spread 2.2x over the corners); with CW, wx crosses the inverter about 100 ns after pd falls} 440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1400 0 0 {name=CW model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=PCW1 lab=wx}
C {lab_pin.sym} 800 1430 0 0 {name=PCW2 lab=vss}
T {1.5 pF} 840 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MWR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=PMWRd lab=wx}
C {lab_pin.sym} 1180 1400 0 0 {name=PMWRg lab=pd}
C {lab_pin.sym} 1220 1430 0 0 {name=PMWRs lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=PMWRb lab=vss}
T {wx to vss at once when pd rises} 1240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=MWP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=PMWP1s lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=PMWP1g lab=wx}
C {lab_pin.sym} 20 1730 0 0 {name=PMWP1d lab=wy}
C {lab_pin.sym} 20 1700 0 0 {name=PMWP1b lab=vdd}
T {weak first inverter: wx ramps slowly} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1900 0 0 {name=MWN1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=PMWN1d lab=wy}
C {lab_pin.sym} -20 1900 0 0 {name=PMWN1g lab=wx}
C {lab_pin.sym} 20 1930 0 0 {name=PMWN1s lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=PMWN1b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1700 0 0 {name=MWP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=PMWP2s lab=vdd}
C {lab_pin.sym} 380 1700 0 0 {name=PMWP2g lab=wy}
C {lab_pin.sym} 420 1730 0 0 {name=PMWP2d lab=swb}
C {lab_pin.sym} 420 1700 0 0 {name=PMWP2b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1900 0 0 {name=MWN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=PMWN2d lab=swb}
C {lab_pin.sym} 380 1900 0 0 {name=PMWN2g lab=wy}
C {lab_pin.sym} 420 1930 0 0 {name=PMWN2s lab=vss}
C {lab_pin.sym} 420 1900 0 0 {name=PMWN2b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1700 0 0 {name=MBW l=0.5u w=36u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=PMBWs lab=vdd}
C {lab_pin.sym} 780 1700 0 0 {name=PMBWg lab=ib}
C {lab_pin.sym} 820 1730 0 0 {name=PMBWd lab=nbw}
C {lab_pin.sym} 820 1700 0 0 {name=PMBWb lab=vdd}
T {9x MB, diode-connected through MBS during the wake pulse} 840 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1900 0 0 {name=MBS l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 0 {name=PMBSs lab=nbw}
C {lab_pin.sym} 780 1900 0 0 {name=PMBSg lab=swb}
C {lab_pin.sym} 820 1930 0 0 {name=PMBSd lab=ib}
C {lab_pin.sym} 820 1900 0 0 {name=PMBSb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1700 0 0 {name=MKS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=PMKSd lab=nk}
C {lab_pin.sym} 1180 1700 0 0 {name=PMKSg lab=kick}
C {lab_pin.sym} 1220 1730 0 0 {name=PMKSs lab=vss}
C {lab_pin.sym} 1220 1700 0 0 {name=PMKSb lab=vss}
T {sink, on during the wake pulse only} 1240 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1900 0 0 {name=RK w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1870 0 0 {name=PRK1 lab=ib}
C {lab_pin.sym} 1200 1930 0 0 {name=PRK2 lab=nk}
T {about 27 kOhm: 90 uA at tt, so that ib sits near its working level with MB and MBW} 1240 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1700 0 0 {name=MKP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1670 0 0 {name=PMKP1s lab=vdd}
C {lab_pin.sym} 1580 1700 0 0 {name=PMKP1g lab=pd}
C {lab_pin.sym} 1620 1730 0 0 {name=PMKP1d lab=nkp}
C {lab_pin.sym} 1620 1700 0 0 {name=PMKP1b lab=vdd}
T {kick = NOR(pd, swb): the pulse alone, not SLEEP} 1640 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1900 0 0 {name=MKP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 0 {name=PMKP2s lab=nkp}
C {lab_pin.sym} 1580 1900 0 0 {name=PMKP2g lab=swb}
C {lab_pin.sym} 1620 1930 0 0 {name=PMKP2d lab=kick}
C {lab_pin.sym} 1620 1900 0 0 {name=PMKP2b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1700 0 0 {name=MKN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 0 {name=PMKN1d lab=kick}
C {lab_pin.sym} 1980 1700 0 0 {name=PMKN1g lab=pd}
C {lab_pin.sym} 2020 1730 0 0 {name=PMKN1s lab=vss}
C {lab_pin.sym} 2020 1700 0 0 {name=PMKN1b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1900 0 0 {name=MKN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 0 {name=PMKN2d lab=kick}
C {lab_pin.sym} 1980 1900 0 0 {name=PMKN2g lab=swb}
C {lab_pin.sym} 2020 1930 0 0 {name=PMKN2s lab=vss}
C {lab_pin.sym} 2020 1900 0 0 {name=PMKN2b lab=vss}
C {ipin.sym} -600 -140 0 0 {name=p58 lab=pd}
C {iopin.sym} -600 -120 0 0 {name=p55 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p56 lab=vss}
T {rail recovery: vout left at a rail with no cell to close the loop (phx low, rinv held off vrefr). After about 55 ns outside a 30 mV window, eq ties stage1 to mirror and rout to vrefr, so Cb, Cc and vout take their working levels before the reset, which then starts as a normal one; phx clears eq at once. About 9 uA at tt.} -200 2200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2500 0 0 {name=MT1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=PMT1t lab=vdd}
C {lab_pin.sym} -20 2500 0 0 {name=PMT1g lab=ib}
C {lab_pin.sym} 20 2530 0 0 {name=PMT1s lab=c1}
C {lab_pin.sym} 20 2500 0 0 {name=PMT1b lab=vdd}
T {window comparator tail, a quarter of MB} 40 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2500 0 0 {name=MP1A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2470 0 0 {name=PMP1At lab=c1}
C {lab_pin.sym} 380 2500 0 0 {name=PMP1Ag lab=rinv}
C {lab_pin.sym} 420 2530 0 0 {name=PMP1As lab=d1}
C {lab_pin.sym} 420 2500 0 0 {name=PMP1Ab lab=c1}
T {small inputs: little added to rinv} 440 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2500 0 0 {name=MP1B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2470 0 0 {name=PMP1Bt lab=c1}
C {lab_pin.sym} 780 2500 0 0 {name=PMP1Bg lab=vrefr}
C {lab_pin.sym} 820 2530 0 0 {name=PMP1Bs lab=o1}
C {lab_pin.sym} 820 2500 0 0 {name=PMP1Bb lab=c1}
T {o1 high when rinv is above vrefr by the window} 840 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2500 0 0 {name=MN1D l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 0 {name=PMN1Dt lab=d1}
C {lab_pin.sym} 1180 2500 0 0 {name=PMN1Dg lab=d1}
C {lab_pin.sym} 1220 2530 0 0 {name=PMN1Ds lab=vss}
C {lab_pin.sym} 1220 2500 0 0 {name=PMN1Db lab=vss}
T {diode} 1240 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2500 0 0 {name=MN1O l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2470 0 0 {name=PMN1Ot lab=o1}
C {lab_pin.sym} 1580 2500 0 0 {name=PMN1Og lab=d1}
C {lab_pin.sym} 1620 2530 0 0 {name=PMN1Os lab=vss}
C {lab_pin.sym} 1620 2500 0 0 {name=PMN1Ob lab=vss}
T {twice the diode: a window of about 30 mV} 1640 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2500 0 0 {name=MT2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2470 0 0 {name=PMT2t lab=vdd}
C {lab_pin.sym} 1980 2500 0 0 {name=PMT2g lab=ib}
C {lab_pin.sym} 2020 2530 0 0 {name=PMT2s lab=c2}
C {lab_pin.sym} 2020 2500 0 0 {name=PMT2b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2500 0 0 {name=MP2A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2470 0 0 {name=PMP2At lab=c2}
C {lab_pin.sym} 2380 2500 0 0 {name=PMP2Ag lab=vrefr}
C {lab_pin.sym} 2420 2530 0 0 {name=PMP2As lab=d2}
C {lab_pin.sym} 2420 2500 0 0 {name=PMP2Ab lab=c2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2500 0 0 {name=MP2B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2470 0 0 {name=PMP2Bt lab=c2}
C {lab_pin.sym} 2780 2500 0 0 {name=PMP2Bg lab=rinv}
C {lab_pin.sym} 2820 2530 0 0 {name=PMP2Bs lab=o2}
C {lab_pin.sym} 2820 2500 0 0 {name=PMP2Bb lab=c2}
T {o2 high when rinv is below vrefr by the window} 2840 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2800 0 0 {name=MN2D l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=PMN2Dt lab=d2}
C {lab_pin.sym} -20 2800 0 0 {name=PMN2Dg lab=d2}
C {lab_pin.sym} 20 2830 0 0 {name=PMN2Ds lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=PMN2Db lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2800 0 0 {name=MN2O l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=PMN2Ot lab=o2}
C {lab_pin.sym} 380 2800 0 0 {name=PMN2Og lab=d2}
C {lab_pin.sym} 420 2830 0 0 {name=PMN2Os lab=vss}
C {lab_pin.sym} 420 2800 0 0 {name=PMN2Ob lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2800 0 0 {name=MO1P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=PMO1Pt lab=o1}
C {lab_pin.sym} 780 2800 0 0 {name=PMO1Pg lab=pd}
C {lab_pin.sym} 820 2830 0 0 {name=PMO1Ps lab=vss}
C {lab_pin.sym} 820 2800 0 0 {name=PMO1Pb lab=vss}
T {SLEEP: comparator outputs low} 840 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2800 0 0 {name=MO2P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=PMO2Pt lab=o2}
C {lab_pin.sym} 1180 2800 0 0 {name=PMO2Pg lab=pd}
C {lab_pin.sym} 1220 2830 0 0 {name=PMO2Ps lab=vss}
C {lab_pin.sym} 1220 2800 0 0 {name=PMO2Pb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2800 0 0 {name=MI5P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 0 {name=PMI5Pt lab=vdd}
C {lab_pin.sym} 1580 2800 0 0 {name=PMI5Pg lab=o1}
C {lab_pin.sym} 1620 2830 0 0 {name=PMI5Ps lab=o1n}
C {lab_pin.sym} 1620 2800 0 0 {name=PMI5Pb lab=vdd}
T {inverters} 1640 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2800 0 0 {name=MI5N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=PMI5Nt lab=o1n}
C {lab_pin.sym} 1980 2800 0 0 {name=PMI5Ng lab=o1}
C {lab_pin.sym} 2020 2830 0 0 {name=PMI5Ns lab=vss}
C {lab_pin.sym} 2020 2800 0 0 {name=PMI5Nb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2800 0 0 {name=MI6P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2770 0 0 {name=PMI6Pt lab=vdd}
C {lab_pin.sym} 2380 2800 0 0 {name=PMI6Pg lab=o2}
C {lab_pin.sym} 2420 2830 0 0 {name=PMI6Ps lab=o2n}
C {lab_pin.sym} 2420 2800 0 0 {name=PMI6Pb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2800 0 0 {name=MI6N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2770 0 0 {name=PMI6Nt lab=o2n}
C {lab_pin.sym} 2780 2800 0 0 {name=PMI6Ng lab=o2}
C {lab_pin.sym} 2820 2830 0 0 {name=PMI6Ns lab=vss}
C {lab_pin.sym} 2820 2800 0 0 {name=PMI6Nb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3100 0 0 {name=MRL l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 0 {name=PMRLt lab=vdd}
C {lab_pin.sym} -20 3100 0 0 {name=PMRLg lab=ib}
C {lab_pin.sym} 20 3130 0 0 {name=PMRLs lab=rl}
C {lab_pin.sym} 20 3100 0 0 {name=PMRLb lab=vdd}
T {2.5 uA into CRL: rl crosses the inverter about 55 ns after rinv leaves the window} 40 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3100 0 0 {name=MRA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3070 0 0 {name=PMRAt lab=rl}
C {lab_pin.sym} 380 3100 0 0 {name=PMRAg lab=o1n}
C {lab_pin.sym} 420 3130 0 0 {name=PMRAs lab=nr}
C {lab_pin.sym} 420 3100 0 0 {name=PMRAb lab=vss}
T {rinv inside the window: rl to vss at once} 440 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3100 0 0 {name=MRB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3070 0 0 {name=PMRBt lab=nr}
C {lab_pin.sym} 780 3100 0 0 {name=PMRBg lab=o2n}
C {lab_pin.sym} 820 3130 0 0 {name=PMRBs lab=vss}
C {lab_pin.sym} 820 3100 0 0 {name=PMRBb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3100 0 0 {name=MRLP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3070 0 0 {name=PMRLPt lab=rl}
C {lab_pin.sym} 1180 3100 0 0 {name=PMRLPg lab=pd}
C {lab_pin.sym} 1220 3130 0 0 {name=PMRLPs lab=vss}
C {lab_pin.sym} 1220 3100 0 0 {name=PMRLPb lab=vss}
T {SLEEP: rl low} 1240 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3100 0 0 {name=MRLX l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3070 0 0 {name=PMRLXt lab=rl}
C {lab_pin.sym} 1580 3100 0 0 {name=PMRLXg lab=phx}
C {lab_pin.sym} 1620 3130 0 0 {name=PMRLXs lab=vss}
C {lab_pin.sym} 1620 3100 0 0 {name=PMRLXb lab=vss}
T {reset clears rl: each read counts from zero; a 0.5 V read step lifts rl 0.1 to 0.33 V} 1640 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3100 0 0 {name=MI4P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3070 0 0 {name=PMI4Pt lab=vdd}
C {lab_pin.sym} 1980 3100 0 0 {name=PMI4Pg lab=rl}
C {lab_pin.sym} 2020 3130 0 0 {name=PMI4Ps lab=rln}
C {lab_pin.sym} 2020 3100 0 0 {name=PMI4Pb lab=vdd}
T {inverter} 2040 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 3100 0 0 {name=MI4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3070 0 0 {name=PMI4Nt lab=rln}
C {lab_pin.sym} 2380 3100 0 0 {name=PMI4Ng lab=rl}
C {lab_pin.sym} 2420 3130 0 0 {name=PMI4Ns lab=vss}
C {lab_pin.sym} 2420 3100 0 0 {name=PMI4Nb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 3100 0 0 {name=MOP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 3070 0 0 {name=PMOP1t lab=vdd}
C {lab_pin.sym} 2780 3100 0 0 {name=PMOP1g lab=rln}
C {lab_pin.sym} 2820 3130 0 0 {name=PMOP1s lab=no}
C {lab_pin.sym} 2820 3100 0 0 {name=PMOP1b lab=vdd}
T {eq = NOR(rln, phx)} 2840 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3400 0 0 {name=MOP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=PMOP2t lab=no}
C {lab_pin.sym} -20 3400 0 0 {name=PMOP2g lab=phx}
C {lab_pin.sym} 20 3430 0 0 {name=PMOP2s lab=eq}
C {lab_pin.sym} 20 3400 0 0 {name=PMOP2b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3400 0 0 {name=MON1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3370 0 0 {name=PMON1t lab=eq}
C {lab_pin.sym} 380 3400 0 0 {name=PMON1g lab=rln}
C {lab_pin.sym} 420 3430 0 0 {name=PMON1s lab=vss}
C {lab_pin.sym} 420 3400 0 0 {name=PMON1b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3400 0 0 {name=MON2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3370 0 0 {name=PMON2t lab=eq}
C {lab_pin.sym} 780 3400 0 0 {name=PMON2g lab=phx}
C {lab_pin.sym} 820 3430 0 0 {name=PMON2s lab=vss}
C {lab_pin.sym} 820 3400 0 0 {name=PMON2b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3400 0 0 {name=MEQ l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 0 {name=PMEQt lab=stage1}
C {lab_pin.sym} 1180 3400 0 0 {name=PMEQg lab=eq}
C {lab_pin.sym} 1220 3430 0 0 {name=PMEQs lab=mirror}
C {lab_pin.sym} 1220 3400 0 0 {name=PMEQb lab=vss}
T {stage1 to mirror: M3 and M4 share the tail, so stage1 sits at its working level and Cb keeps its charge} 1240 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3400 0 0 {name=MPC l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3370 0 0 {name=PMPCt lab=rout}
C {lab_pin.sym} 1580 3400 0 0 {name=PMPCg lab=eq}
C {lab_pin.sym} 1620 3430 0 0 {name=PMPCs lab=vrefr}
C {lab_pin.sym} 1620 3400 0 0 {name=PMPCb lab=vss}
T {rout to vrefr: vout leaves the rail, Cc keeps its charge (2 pF and Cc in a few ns)} 1640 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3400 0 0 {name=CRL model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 3370 0 0 {name=PCRL1 lab=rl}
C {lab_pin.sym} 2000 3430 0 0 {name=PCRL2 lab=vss}
T {96 fF} 2040 3350 0 0 0.2 0.2 {}
