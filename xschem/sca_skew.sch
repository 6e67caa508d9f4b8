v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {level shifters (vddl to vdd)} -100 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p1 lab=clk_l}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=p3 lab=vddl}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vddl}
T {input complement at vddl} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=p5 lab=clk_l}
C {lab_pin.sym} 400 0 0 0 {name=p6 lab=clk}
C {lab_pin.sym} 440 30 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=p8 lab=vss}
T {input complement at vddl} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=p9 lab=clk_hb}
C {lab_pin.sym} 820 0 0 0 {name=p10 lab=clk}
C {lab_pin.sym} 860 30 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=p12 lab=vss}
T {wide: must overpower M5 from 1.08 V at sf} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=p13 lab=clk_h}
C {lab_pin.sym} 1240 0 0 0 {name=p14 lab=clk_l}
C {lab_pin.sym} 1280 30 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=p16 lab=vss}
T {wide: must overpower M6 from 1.08 V at sf} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=p17 lab=clk_hb}
C {lab_pin.sym} 1660 0 0 0 {name=p18 lab=clk_h}
C {lab_pin.sym} 1700 -30 0 0 {name=p19 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=p20 lab=vdd}
T {weak cross-coupled load} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=p21 lab=clk_h}
C {lab_pin.sym} 2080 0 0 0 {name=p22 lab=clk_hb}
C {lab_pin.sym} 2120 -30 0 0 {name=p23 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=p24 lab=vdd}
T {weak cross-coupled load} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=p25 lab=rst_l}
C {lab_pin.sym} -20 320 0 0 {name=p26 lab=ro_rst}
C {lab_pin.sym} 20 290 0 0 {name=p27 lab=vddl}
C {lab_pin.sym} 20 320 0 0 {name=p28 lab=vddl}
T {input complement at vddl} 40 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=p29 lab=rst_l}
C {lab_pin.sym} 400 320 0 0 {name=p30 lab=ro_rst}
C {lab_pin.sym} 440 350 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 440 320 0 0 {name=p32 lab=vss}
T {input complement at vddl} 460 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 320 0 0 {name=M9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=p33 lab=rst_hb}
C {lab_pin.sym} 820 320 0 0 {name=p34 lab=ro_rst}
C {lab_pin.sym} 860 350 0 0 {name=p35 lab=vss}
C {lab_pin.sym} 860 320 0 0 {name=p36 lab=vss}
T {wide: must overpower M11 from 1.08 V at sf} 880 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 320 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=p37 lab=rst_h}
C {lab_pin.sym} 1240 320 0 0 {name=p38 lab=rst_l}
C {lab_pin.sym} 1280 350 0 0 {name=p39 lab=vss}
C {lab_pin.sym} 1280 320 0 0 {name=p40 lab=vss}
T {wide: must overpower M12 from 1.08 V at sf} 1300 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 320 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 350 0 0 {name=p41 lab=rst_hb}
C {lab_pin.sym} 1660 320 0 0 {name=p42 lab=rst_h}
C {lab_pin.sym} 1700 290 0 0 {name=p43 lab=vdd}
C {lab_pin.sym} 1700 320 0 0 {name=p44 lab=vdd}
T {weak cross-coupled load} 1720 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 320 0 0 {name=M12 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 350 0 0 {name=p45 lab=rst_h}
C {lab_pin.sym} 2080 320 0 0 {name=p46 lab=rst_hb}
C {lab_pin.sym} 2120 290 0 0 {name=p47 lab=vdd}
C {lab_pin.sym} 2120 320 0 0 {name=p48 lab=vdd}
T {weak cross-coupled load} 2140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=p49 lab=pd_l}
C {lab_pin.sym} -20 640 0 0 {name=p50 lab=pd}
C {lab_pin.sym} 20 610 0 0 {name=p51 lab=vddl}
C {lab_pin.sym} 20 640 0 0 {name=p52 lab=vddl}
T {input complement at vddl} 40 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=p53 lab=pd_l}
C {lab_pin.sym} 400 640 0 0 {name=p54 lab=pd}
C {lab_pin.sym} 440 670 0 0 {name=p55 lab=vss}
C {lab_pin.sym} 440 640 0 0 {name=p56 lab=vss}
T {input complement at vddl} 460 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=M15 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=p57 lab=pdh_b}
C {lab_pin.sym} 820 640 0 0 {name=p58 lab=pd}
C {lab_pin.sym} 860 670 0 0 {name=p59 lab=vss}
C {lab_pin.sym} 860 640 0 0 {name=p60 lab=vss}
T {wide: must overpower M17 from 1.08 V at sf} 880 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=M16 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=p61 lab=pdh}
C {lab_pin.sym} 1240 640 0 0 {name=p62 lab=pd_l}
C {lab_pin.sym} 1280 670 0 0 {name=p63 lab=vss}
C {lab_pin.sym} 1280 640 0 0 {name=p64 lab=vss}
T {wide: must overpower M18 from 1.08 V at sf} 1300 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 640 0 0 {name=M17 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=p65 lab=pdh_b}
C {lab_pin.sym} 1660 640 0 0 {name=p66 lab=pdh}
C {lab_pin.sym} 1700 610 0 0 {name=p67 lab=vdd}
C {lab_pin.sym} 1700 640 0 0 {name=p68 lab=vdd}
T {weak cross-coupled load} 1720 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 640 0 0 {name=M18 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=p69 lab=pdh}
C {lab_pin.sym} 2080 640 0 0 {name=p70 lab=pdh_b}
C {lab_pin.sym} 2120 610 0 0 {name=p71 lab=vdd}
C {lab_pin.sym} 2120 640 0 0 {name=p72 lab=vdd}
T {weak cross-coupled load} 2140 685 0 0 0.2 0.2 {}
T {clock at vdd} -100 1130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=M19 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=p73 lab=ck}
C {lab_pin.sym} -20 1280 0 0 {name=p74 lab=clk_hb}
C {lab_pin.sym} 20 1250 0 0 {name=p75 lab=vdd}
C {lab_pin.sym} 20 1280 0 0 {name=p76 lab=vdd}
T {clock at vdd; rises on the fast LS edge} 40 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1280 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 0 {name=p77 lab=ck}
C {lab_pin.sym} 400 1280 0 0 {name=p78 lab=clk_hb}
C {lab_pin.sym} 440 1310 0 0 {name=p79 lab=vss}
C {lab_pin.sym} 440 1280 0 0 {name=p80 lab=vss}
T {clock at vdd} 460 1325 0 0 0.2 0.2 {}
T {bias from ib} -100 1770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=M21 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=p81 lab=ib}
C {lab_pin.sym} -20 1920 0 0 {name=p82 lab=ib}
C {lab_pin.sym} 20 1890 0 0 {name=p83 lab=vdd}
C {lab_pin.sym} 20 1920 0 0 {name=p84 lab=vdd}
T {input diode, 10 uA from sca_bias; Vsg < 1.2 V} 40 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1920 0 0 {name=M22 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1950 0 0 {name=p85 lab=vbn}
C {lab_pin.sym} 400 1920 0 0 {name=p86 lab=ib}
C {lab_pin.sym} 440 1890 0 0 {name=p87 lab=vdd}
C {lab_pin.sym} 440 1920 0 0 {name=p88 lab=vdd}
T {1:1 copy for the nMOS bias} 460 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1920 0 0 {name=M23 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1890 0 0 {name=p89 lab=vbn}
C {lab_pin.sym} 820 1920 0 0 {name=p90 lab=vbn}
C {lab_pin.sym} 860 1950 0 0 {name=p91 lab=vss}
C {lab_pin.sym} 860 1920 0 0 {name=p92 lab=vss}
T {nMOS bias diode, 10 uA} 880 1965 0 0 0.2 0.2 {}
T {gap: R C ramp, t_gap} -100 2410 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2560 0 0 {name=R1 w=0.5u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2530 0 0 {name=p93 lab=vdd}
C {lab_pin.sym} 0 2590 0 0 {name=p94 lab=gap_s}
T {about 13 kOhm: R C sets t_gap, free of the bias current} 40 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2560 0 0 {name=M24 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2590 0 0 {name=p95 lab=gap_r}
C {lab_pin.sym} 400 2560 0 0 {name=p96 lab=clk_hb}
C {lab_pin.sym} 440 2530 0 0 {name=p97 lab=gap_s}
C {lab_pin.sym} 440 2560 0 0 {name=p98 lab=vdd}
T {wide: its resistance small against R1} 460 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2560 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2530 0 0 {name=p99 lab=gap_r}
C {lab_pin.sym} 820 2560 0 0 {name=p100 lab=clk_hb}
C {lab_pin.sym} 860 2590 0 0 {name=p101 lab=vss}
C {lab_pin.sym} 860 2560 0 0 {name=p102 lab=vss}
T {resets the ramp while clk is low} 880 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2560 0 0 {name=M26 l=5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2590 0 0 {name=p103 lab=vdd}
C {lab_pin.sym} 1240 2560 0 0 {name=p104 lab=gap_r}
C {lab_pin.sym} 1280 2530 0 0 {name=p105 lab=vdd}
C {lab_pin.sym} 1280 2560 0 0 {name=p106 lab=vdd}
T {gate capacitor, about 0.1 pF, inverted over the ramp} 1300 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2560 0 0 {name=M27 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2590 0 0 {name=p107 lab=gap_b}
C {lab_pin.sym} 1660 2560 0 0 {name=p108 lab=gap_r}
C {lab_pin.sym} 1700 2530 0 0 {name=p109 lab=vdd}
C {lab_pin.sym} 1700 2560 0 0 {name=p110 lab=vdd}
T {strong pMOS: high threshold offsets supply} 1720 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2560 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2530 0 0 {name=p111 lab=gap_b}
C {lab_pin.sym} 2080 2560 0 0 {name=p112 lab=gap_r}
C {lab_pin.sym} 2120 2590 0 0 {name=p113 lab=vss}
C {lab_pin.sym} 2120 2560 0 0 {name=p114 lab=vss}
T {weak nMOS: high threshold} 2140 2605 0 0 0.2 0.2 {}
T {pb_pre = not (ck and gap_b or pdh)} -100 3050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=M29 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=p115 lab=pb_pre}
C {lab_pin.sym} -20 3200 0 0 {name=p116 lab=ck}
C {lab_pin.sym} 20 3230 0 0 {name=p117 lab=aoi_n}
C {lab_pin.sym} 20 3200 0 0 {name=p118 lab=vss}
T {ck and gap_b: pb low from clk up to t_gap} 40 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3200 0 0 {name=M30 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3170 0 0 {name=p119 lab=aoi_n}
C {lab_pin.sym} 400 3200 0 0 {name=p120 lab=gap_b}
C {lab_pin.sym} 440 3230 0 0 {name=p121 lab=vss}
C {lab_pin.sym} 440 3200 0 0 {name=p122 lab=vss}
T {series pair, 2x} 460 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3200 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3170 0 0 {name=p123 lab=pb_pre}
C {lab_pin.sym} 820 3200 0 0 {name=p124 lab=pdh}
C {lab_pin.sym} 860 3230 0 0 {name=p125 lab=vss}
C {lab_pin.sym} 860 3200 0 0 {name=p126 lab=vss}
T {SLEEP: pb held low} 880 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3200 0 0 {name=M32 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3230 0 0 {name=p127 lab=aoi_p}
C {lab_pin.sym} 1240 3200 0 0 {name=p128 lab=ck}
C {lab_pin.sym} 1280 3170 0 0 {name=p129 lab=vdd}
C {lab_pin.sym} 1280 3200 0 0 {name=p130 lab=vdd}
T {pull-up} 1300 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3200 0 0 {name=M33 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3230 0 0 {name=p131 lab=aoi_p}
C {lab_pin.sym} 1660 3200 0 0 {name=p132 lab=gap_b}
C {lab_pin.sym} 1700 3170 0 0 {name=p133 lab=vdd}
C {lab_pin.sym} 1700 3200 0 0 {name=p134 lab=vdd}
T {pull-up; its edge ends the gap} 1720 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3200 0 0 {name=M34 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3230 0 0 {name=p135 lab=pb_pre}
C {lab_pin.sym} 2080 3200 0 0 {name=p136 lab=pdh}
C {lab_pin.sym} 2120 3170 0 0 {name=p137 lab=aoi_p}
C {lab_pin.sym} 2120 3200 0 0 {name=p138 lab=vdd}
T {pull-up, off in SLEEP} 2140 3245 0 0 0.2 0.2 {}
T {skew: current-starved line, t_skew} -100 3690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3840 0 0 {name=M35 l=1u w=28u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=p139 lab=sk1_p}
C {lab_pin.sym} -20 3840 0 0 {name=p140 lab=ib}
C {lab_pin.sym} 20 3810 0 0 {name=p141 lab=vdd}
C {lab_pin.sym} 20 3840 0 0 {name=p142 lab=vdd}
T {starving source, 3.5 x ib} 40 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3840 0 0 {name=M36 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3870 0 0 {name=p143 lab=sk1}
C {lab_pin.sym} 400 3840 0 0 {name=p144 lab=pbb}
C {lab_pin.sym} 440 3810 0 0 {name=p145 lab=sk1_p}
C {lab_pin.sym} 440 3840 0 0 {name=p146 lab=vdd}
T {small switch: little load on pbb and sk1} 460 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3840 0 0 {name=M37 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3810 0 0 {name=p147 lab=sk1}
C {lab_pin.sym} 820 3840 0 0 {name=p148 lab=pbb}
C {lab_pin.sym} 860 3870 0 0 {name=p149 lab=sk1_n}
C {lab_pin.sym} 860 3840 0 0 {name=p150 lab=vss}
T {small switch} 880 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3840 0 0 {name=M38 l=1u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3810 0 0 {name=p151 lab=sk1_n}
C {lab_pin.sym} 1240 3840 0 0 {name=p152 lab=vbn}
C {lab_pin.sym} 1280 3870 0 0 {name=p153 lab=vss}
C {lab_pin.sym} 1280 3840 0 0 {name=p154 lab=vss}
T {starving sink, 3.5 x ib} 1300 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3840 0 0 {name=M39 l=1u w=28u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3870 0 0 {name=p155 lab=sk2_p}
C {lab_pin.sym} 1660 3840 0 0 {name=p156 lab=ib}
C {lab_pin.sym} 1700 3810 0 0 {name=p157 lab=vdd}
C {lab_pin.sym} 1700 3840 0 0 {name=p158 lab=vdd}
T {second stage: each pt edge gets one up and one down ramp} 1720 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3840 0 0 {name=M40 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3870 0 0 {name=p159 lab=sk2}
C {lab_pin.sym} 2080 3840 0 0 {name=p160 lab=sk1}
C {lab_pin.sym} 2120 3810 0 0 {name=p161 lab=sk2_p}
C {lab_pin.sym} 2120 3840 0 0 {name=p162 lab=vdd}
T {small switch} 2140 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4160 0 0 {name=M41 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=p163 lab=sk2}
C {lab_pin.sym} -20 4160 0 0 {name=p164 lab=sk1}
C {lab_pin.sym} 20 4190 0 0 {name=p165 lab=sk2_n}
C {lab_pin.sym} 20 4160 0 0 {name=p166 lab=vss}
T {small switch} 40 4205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4160 0 0 {name=M42 l=1u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4130 0 0 {name=p167 lab=sk2_n}
C {lab_pin.sym} 400 4160 0 0 {name=p168 lab=vbn}
C {lab_pin.sym} 440 4190 0 0 {name=p169 lab=vss}
C {lab_pin.sym} 440 4160 0 0 {name=p170 lab=vss}
T {starving sink, 3.5 x ib} 460 4205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4160 0 0 {name=M43 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4190 0 0 {name=p171 lab=pt_pre}
C {lab_pin.sym} 820 4160 0 0 {name=p172 lab=sk2}
C {lab_pin.sym} 860 4130 0 0 {name=p173 lab=vdd}
C {lab_pin.sym} 860 4160 0 0 {name=p174 lab=vdd}
T {restores the edge; small to keep sk2 light} 880 4205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4160 0 0 {name=M44 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4130 0 0 {name=p175 lab=pt_pre}
C {lab_pin.sym} 1240 4160 0 0 {name=p176 lab=sk2}
C {lab_pin.sym} 1280 4190 0 0 {name=p177 lab=vss}
C {lab_pin.sym} 1280 4160 0 0 {name=p178 lab=vss}
T {restores the edge} 1300 4205 0 0 0.2 0.2 {}
T {drivers} -100 4650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4800 0 0 {name=M45 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4830 0 0 {name=p179 lab=pbb}
C {lab_pin.sym} -20 4800 0 0 {name=p180 lab=pb_pre}
C {lab_pin.sym} 20 4770 0 0 {name=p181 lab=vdd}
C {lab_pin.sym} 20 4800 0 0 {name=p182 lab=vdd}
T {0.2 pF in about 0.3 ns} 40 4845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4800 0 0 {name=M46 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4770 0 0 {name=p183 lab=pbb}
C {lab_pin.sym} 400 4800 0 0 {name=p184 lab=pb_pre}
C {lab_pin.sym} 440 4830 0 0 {name=p185 lab=vss}
C {lab_pin.sym} 440 4800 0 0 {name=p186 lab=vss}
T {0.2 pF in about 0.3 ns} 460 4845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4800 0 0 {name=M47 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4830 0 0 {name=p187 lab=pb}
C {lab_pin.sym} 820 4800 0 0 {name=p188 lab=pbb}
C {lab_pin.sym} 860 4770 0 0 {name=p189 lab=vdd}
C {lab_pin.sym} 860 4800 0 0 {name=p190 lab=vdd}
T {0.2 pF} 880 4845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4800 0 0 {name=M48 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4770 0 0 {name=p191 lab=pb}
C {lab_pin.sym} 1240 4800 0 0 {name=p192 lab=pbb}
C {lab_pin.sym} 1280 4830 0 0 {name=p193 lab=vss}
C {lab_pin.sym} 1280 4800 0 0 {name=p194 lab=vss}
T {0.2 pF; pb falling is the sampling instant} 1300 4845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4800 0 0 {name=M49 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4830 0 0 {name=p195 lab=ptb}
C {lab_pin.sym} 1660 4800 0 0 {name=p196 lab=pt_pre}
C {lab_pin.sym} 1700 4770 0 0 {name=p197 lab=vdd}
C {lab_pin.sym} 1700 4800 0 0 {name=p198 lab=vdd}
T {0.2 pF, same as pbb} 1720 4845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4800 0 0 {name=M50 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4770 0 0 {name=p199 lab=ptb}
C {lab_pin.sym} 2080 4800 0 0 {name=p200 lab=pt_pre}
C {lab_pin.sym} 2120 4830 0 0 {name=p201 lab=vss}
C {lab_pin.sym} 2120 4800 0 0 {name=p202 lab=vss}
T {0.2 pF, same as pbb} 2140 4845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5120 0 0 {name=M51 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5150 0 0 {name=p203 lab=pt}
C {lab_pin.sym} -20 5120 0 0 {name=p204 lab=ptb}
C {lab_pin.sym} 20 5090 0 0 {name=p205 lab=vdd}
C {lab_pin.sym} 20 5120 0 0 {name=p206 lab=vdd}
T {0.2 pF, same as pb} 40 5165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 5120 0 0 {name=M52 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 5090 0 0 {name=p207 lab=pt}
C {lab_pin.sym} 400 5120 0 0 {name=p208 lab=ptb}
C {lab_pin.sym} 440 5150 0 0 {name=p209 lab=vss}
C {lab_pin.sym} 440 5120 0 0 {name=p210 lab=vss}
T {0.2 pF, same as pb} 460 5165 0 0 0.2 0.2 {}
T {g} -100 5610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5760 0 0 {name=M53 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5790 0 0 {name=p211 lab=g_p}
C {lab_pin.sym} -20 5760 0 0 {name=p212 lab=pb_pre}
C {lab_pin.sym} 20 5730 0 0 {name=p213 lab=vdd}
C {lab_pin.sym} 20 5760 0 0 {name=p214 lab=vdd}
T {g = nor: modest pull-up, rises after pt falls} 40 5805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 5760 0 0 {name=M54 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5790 0 0 {name=p215 lab=g}
C {lab_pin.sym} 400 5760 0 0 {name=p216 lab=pt_pre}
C {lab_pin.sym} 440 5730 0 0 {name=p217 lab=g_p}
C {lab_pin.sym} 440 5760 0 0 {name=p218 lab=vdd}
T {series pull-up into 0.2 pF} 460 5805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 5760 0 0 {name=M55 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5730 0 0 {name=p219 lab=g}
C {lab_pin.sym} 820 5760 0 0 {name=p220 lab=pb_pre}
C {lab_pin.sym} 860 5790 0 0 {name=p221 lab=vss}
C {lab_pin.sym} 860 5760 0 0 {name=p222 lab=vss}
T {strong: g falls before pb rises} 880 5805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 5760 0 0 {name=M56 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 5730 0 0 {name=p223 lab=g}
C {lab_pin.sym} 1240 5760 0 0 {name=p224 lab=pt_pre}
C {lab_pin.sym} 1280 5790 0 0 {name=p225 lab=vss}
C {lab_pin.sym} 1280 5760 0 0 {name=p226 lab=vss}
T {strong pull-down} 1300 5805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 5760 0 0 {name=M57 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5790 0 0 {name=p227 lab=gb}
C {lab_pin.sym} 1660 5760 0 0 {name=p228 lab=g}
C {lab_pin.sym} 1700 5730 0 0 {name=p229 lab=vdd}
C {lab_pin.sym} 1700 5760 0 0 {name=p230 lab=vdd}
T {0.2 pF} 1720 5805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 5760 0 0 {name=M58 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 5730 0 0 {name=p231 lab=gb}
C {lab_pin.sym} 2080 5760 0 0 {name=p232 lab=g}
C {lab_pin.sym} 2120 5790 0 0 {name=p233 lab=vss}
C {lab_pin.sym} 2120 5760 0 0 {name=p234 lab=vss}
T {0.2 pF} 2140 5805 0 0 0.2 0.2 {}
T {phx and phr, break-before-make} -100 6250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 6400 0 0 {name=M59 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6430 0 0 {name=p235 lab=phx_s}
C {lab_pin.sym} -20 6400 0 0 {name=p236 lab=ib}
C {lab_pin.sym} 20 6370 0 0 {name=p237 lab=vdd}
C {lab_pin.sym} 20 6400 0 0 {name=p238 lab=vdd}
T {starved pull-up, 0.4 x ib: phx rises at least 1 ns after phr falls} 40 6445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 6400 0 0 {name=M60 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 6430 0 0 {name=p239 lab=phx_p}
C {lab_pin.sym} 400 6400 0 0 {name=p240 lab=rst_hb}
C {lab_pin.sym} 440 6370 0 0 {name=p241 lab=phx_s}
C {lab_pin.sym} 440 6400 0 0 {name=p242 lab=vdd}
T {nor of rst_hb and phr} 460 6445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 6400 0 0 {name=M61 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 6430 0 0 {name=p243 lab=phx_pre}
C {lab_pin.sym} 820 6400 0 0 {name=p244 lab=phr}
C {lab_pin.sym} 860 6370 0 0 {name=p245 lab=phx_p}
C {lab_pin.sym} 860 6400 0 0 {name=p246 lab=vdd}
T {waits for phr} 880 6445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 6400 0 0 {name=M62 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 6370 0 0 {name=p247 lab=phx_pre}
C {lab_pin.sym} 1240 6400 0 0 {name=p248 lab=rst_hb}
C {lab_pin.sym} 1280 6430 0 0 {name=p249 lab=vss}
C {lab_pin.sym} 1280 6400 0 0 {name=p250 lab=vss}
T {fast turn-off} 1300 6445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 6400 0 0 {name=M63 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 6370 0 0 {name=p251 lab=phx_pre}
C {lab_pin.sym} 1660 6400 0 0 {name=p252 lab=phr}
C {lab_pin.sym} 1700 6430 0 0 {name=p253 lab=vss}
C {lab_pin.sym} 1700 6400 0 0 {name=p254 lab=vss}
T {fast turn-off} 1720 6445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 6400 0 0 {name=M64 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 6430 0 0 {name=p255 lab=phxb}
C {lab_pin.sym} 2080 6400 0 0 {name=p256 lab=phx_pre}
C {lab_pin.sym} 2120 6370 0 0 {name=p257 lab=vdd}
C {lab_pin.sym} 2120 6400 0 0 {name=p258 lab=vdd}
T {20 fF load} 2140 6445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6720 0 0 {name=M65 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6690 0 0 {name=p259 lab=phxb}
C {lab_pin.sym} -20 6720 0 0 {name=p260 lab=phx_pre}
C {lab_pin.sym} 20 6750 0 0 {name=p261 lab=vss}
C {lab_pin.sym} 20 6720 0 0 {name=p262 lab=vss}
T {20 fF load} 40 6765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 6720 0 0 {name=M66 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 6750 0 0 {name=p263 lab=phx}
C {lab_pin.sym} 400 6720 0 0 {name=p264 lab=phxb}
C {lab_pin.sym} 440 6690 0 0 {name=p265 lab=vdd}
C {lab_pin.sym} 440 6720 0 0 {name=p266 lab=vdd}
T {20 fF plus feedback gates} 460 6765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 6720 0 0 {name=M67 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 6690 0 0 {name=p267 lab=phx}
C {lab_pin.sym} 820 6720 0 0 {name=p268 lab=phxb}
C {lab_pin.sym} 860 6750 0 0 {name=p269 lab=vss}
C {lab_pin.sym} 860 6720 0 0 {name=p270 lab=vss}
T {20 fF plus feedback gates} 880 6765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 6720 0 0 {name=M68 l=1u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 6750 0 0 {name=p271 lab=phr_s}
C {lab_pin.sym} 1240 6720 0 0 {name=p272 lab=ib}
C {lab_pin.sym} 1280 6690 0 0 {name=p273 lab=vdd}
C {lab_pin.sym} 1280 6720 0 0 {name=p274 lab=vdd}
T {starved pull-up, 1.5 x ib} 1300 6765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 6720 0 0 {name=M69 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 6750 0 0 {name=p275 lab=phr_p1}
C {lab_pin.sym} 1660 6720 0 0 {name=p276 lab=rst_h}
C {lab_pin.sym} 1700 6690 0 0 {name=p277 lab=phr_s}
C {lab_pin.sym} 1700 6720 0 0 {name=p278 lab=vdd}
T {nor of rst_h, phx and pdh} 1720 6765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 6720 0 0 {name=M70 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 6750 0 0 {name=p279 lab=phr_p2}
C {lab_pin.sym} 2080 6720 0 0 {name=p280 lab=phx}
C {lab_pin.sym} 2120 6690 0 0 {name=p281 lab=phr_p1}
C {lab_pin.sym} 2120 6720 0 0 {name=p282 lab=vdd}
T {waits for phx} 2140 6765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 7040 0 0 {name=M71 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7070 0 0 {name=p283 lab=phr_pre}
C {lab_pin.sym} -20 7040 0 0 {name=p284 lab=pdh}
C {lab_pin.sym} 20 7010 0 0 {name=p285 lab=phr_p2}
C {lab_pin.sym} 20 7040 0 0 {name=p286 lab=vdd}
T {SLEEP: phr held low} 40 7085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 7040 0 0 {name=M72 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 7010 0 0 {name=p287 lab=phr_pre}
C {lab_pin.sym} 400 7040 0 0 {name=p288 lab=rst_h}
C {lab_pin.sym} 440 7070 0 0 {name=p289 lab=vss}
C {lab_pin.sym} 440 7040 0 0 {name=p290 lab=vss}
T {fast turn-off} 460 7085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 7040 0 0 {name=M73 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 7010 0 0 {name=p291 lab=phr_pre}
C {lab_pin.sym} 820 7040 0 0 {name=p292 lab=phx}
C {lab_pin.sym} 860 7070 0 0 {name=p293 lab=vss}
C {lab_pin.sym} 860 7040 0 0 {name=p294 lab=vss}
T {fast turn-off} 880 7085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 7040 0 0 {name=M74 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 7010 0 0 {name=p295 lab=phr_pre}
C {lab_pin.sym} 1240 7040 0 0 {name=p296 lab=pdh}
C {lab_pin.sym} 1280 7070 0 0 {name=p297 lab=vss}
C {lab_pin.sym} 1280 7040 0 0 {name=p298 lab=vss}
T {SLEEP} 1300 7085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 7040 0 0 {name=M75 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 7070 0 0 {name=p299 lab=phrb}
C {lab_pin.sym} 1660 7040 0 0 {name=p300 lab=phr_pre}
C {lab_pin.sym} 1700 7010 0 0 {name=p301 lab=vdd}
C {lab_pin.sym} 1700 7040 0 0 {name=p302 lab=vdd}
T {0.2 pF} 1720 7085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 7040 0 0 {name=M76 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 7010 0 0 {name=p303 lab=phrb}
C {lab_pin.sym} 2080 7040 0 0 {name=p304 lab=phr_pre}
C {lab_pin.sym} 2120 7070 0 0 {name=p305 lab=vss}
C {lab_pin.sym} 2120 7040 0 0 {name=p306 lab=vss}
T {0.2 pF} 2140 7085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 7360 0 0 {name=M77 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7390 0 0 {name=p307 lab=phr}
C {lab_pin.sym} -20 7360 0 0 {name=p308 lab=phrb}
C {lab_pin.sym} 20 7330 0 0 {name=p309 lab=vdd}
C {lab_pin.sym} 20 7360 0 0 {name=p310 lab=vdd}
T {0.2 pF} 40 7405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 7360 0 0 {name=M78 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 7330 0 0 {name=p311 lab=phr}
C {lab_pin.sym} 400 7360 0 0 {name=p312 lab=phrb}
C {lab_pin.sym} 440 7390 0 0 {name=p313 lab=vss}
C {lab_pin.sym} 440 7360 0 0 {name=p314 lab=vss}
T {0.2 pF} 460 7405 0 0 0.2 0.2 {}
C {ipin.sym} 0 8000 0 0 {name=p315 lab=clk}
C {ipin.sym} 160 8000 0 0 {name=p316 lab=ro_rst}
C {ipin.sym} 320 8000 0 0 {name=p317 lab=pd}
C {ipin.sym} 480 8000 0 0 {name=p318 lab=ib}
C {opin.sym} 640 8000 0 0 {name=p319 lab=pb}
C {opin.sym} 800 8000 0 0 {name=p320 lab=pbb}
C {opin.sym} 960 8000 0 0 {name=p321 lab=pt}
C {opin.sym} 1120 8000 0 0 {name=p322 lab=ptb}
C {opin.sym} 1280 8000 0 0 {name=p323 lab=g}
C {opin.sym} 1440 8000 0 0 {name=p324 lab=gb}
C {opin.sym} 1600 8000 0 0 {name=p325 lab=phx}
C {opin.sym} 1760 8000 0 0 {name=p326 lab=phxb}
C {opin.sym} 1920 8000 0 0 {name=p327 lab=phr}
C {opin.sym} 2080 8000 0 0 {name=p328 lab=phrb}
C {opin.sym} 2240 8000 0 0 {name=p329 lab=pdh}
C {iopin.sym} 2400 8000 0 0 {name=p330 lab=vdd}
C {iopin.sym} 2560 8000 0 0 {name=p331 lab=vddl}
C {iopin.sym} 2720 8000 0 0 {name=p332 lab=vss}
