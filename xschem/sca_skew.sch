v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {clock level shifter} -40 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MCS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clk_hb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clk_gs}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {wide: overpowers the weak pMOS from 1.08 V at sf} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MCGS l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=lcg1 lab=clk_gs}
C {lab_pin.sym} -20 140 0 0 {name=lcg2 lab=pdh_b}
C {lab_pin.sym} 20 170 0 1 {name=lcg3 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=lcg4 lab=vss}
T {SLEEP stops the clock here, so nothing at vdd switches while asleep} -40 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MCR l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=clk_gr}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -140 0 0 {name=MCGR l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -170 0 1 {name=lcg5 lab=clk_h}
C {lab_pin.sym} 400 -140 0 0 {name=lcg6 lab=pdh_b}
C {lab_pin.sym} 440 -110 0 1 {name=lcg7 lab=clk_gr}
C {lab_pin.sym} 440 -140 0 1 {name=lcg8 lab=vss}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=clk}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {common gate: pulls clk_h down while clk is low} 380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MCP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=clk_h}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=clk_hb}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {weak cross-coupled load} 800 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MCP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=clk_hb}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=clk_h}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MCKP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=clk_hb}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=ck}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
T {clock at vdd: rises on the fast edge, drives the gap ramp} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MCKN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=ck}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=clk_hb}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {power-down level shifter} -40 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MPS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=pdh_b}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 320 0 0 {name=MPR l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l29 lab=pdh}
C {lab_pin.sym} 400 320 0 0 {name=l30 lab=vddl}
C {lab_pin.sym} 440 350 0 1 {name=l31 lab=pd}
C {lab_pin.sym} 440 320 0 1 {name=l32 lab=vss}
T {common gate} 380 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=MPP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 320 0 0 {name=l34 lab=pdh}
C {lab_pin.sym} 860 350 0 1 {name=l35 lab=pdh_b}
C {lab_pin.sym} 860 320 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 320 0 0 {name=MPP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1240 320 0 0 {name=l38 lab=pdh_b}
C {lab_pin.sym} 1280 350 0 1 {name=l39 lab=pdh}
C {lab_pin.sym} 1280 320 0 1 {name=l40 lab=vdd}
T {bias from ib} -40 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MB1 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 20 670 0 1 {name=l43 lab=ib}
C {lab_pin.sym} 20 640 0 1 {name=l44 lab=vdd}
T {input diode, 10 uA from sca_bias} -40 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=MB2 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 400 640 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 440 670 0 1 {name=l47 lab=vbn}
C {lab_pin.sym} 440 640 0 1 {name=l48 lab=vdd}
T {1:1 copy for the nMOS bias} 380 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 820 640 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 860 670 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 860 640 0 1 {name=l52 lab=vss}
T {nMOS bias diode} 800 685 0 0 0.2 0.2 {}
T {gap: R C ramp from ck, t_gap} -40 870 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RG w=0.5u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 0 990 0 0 {name=l54 lab=gap_r}
T {about 13 kohm: R C sets t_gap, free of the bias current} -40 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 960 0 0 {name=MGC l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 930 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 400 960 0 0 {name=l56 lab=gap_r}
C {lab_pin.sym} 440 990 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 440 960 0 1 {name=l58 lab=vdd}
T {gate capacitor, about 0.1 pF, inverted over the ramp: it follows the MOS corner, not the MIM one} 380 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 960 0 0 {name=MGP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 960 0 0 {name=l60 lab=gap_r}
C {lab_pin.sym} 860 990 0 1 {name=l61 lab=gap_b}
C {lab_pin.sym} 860 960 0 1 {name=l62 lab=vdd}
T {strong pMOS: high threshold offsets supply} 800 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 960 0 0 {name=MGN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l63 lab=gap_b}
C {lab_pin.sym} 1240 960 0 0 {name=l64 lab=gap_r}
C {lab_pin.sym} 1280 990 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1280 960 0 1 {name=l66 lab=vss}
T {weak nMOS} 1220 1005 0 0 0.2 0.2 {}
T {pb_pre = not (ck and gap_b or pdh)} -40 1190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MA1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l67 lab=pb_pre}
C {lab_pin.sym} -20 1280 0 0 {name=l68 lab=ck}
C {lab_pin.sym} 20 1310 0 1 {name=l69 lab=a1}
C {lab_pin.sym} 20 1280 0 1 {name=l70 lab=vss}
T {pb low from clk up to t_gap} -40 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1280 0 0 {name=MA2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l71 lab=a1}
C {lab_pin.sym} 400 1280 0 0 {name=l72 lab=gap_b}
C {lab_pin.sym} 440 1310 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 440 1280 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1280 0 0 {name=MA3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1250 0 1 {name=l75 lab=pb_pre}
C {lab_pin.sym} 820 1280 0 0 {name=l76 lab=pdh}
C {lab_pin.sym} 860 1310 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 860 1280 0 1 {name=l78 lab=vss}
T {SLEEP: pb held low} 800 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1280 0 0 {name=MA4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1240 1280 0 0 {name=l80 lab=ck}
C {lab_pin.sym} 1280 1310 0 1 {name=l81 lab=a2}
C {lab_pin.sym} 1280 1280 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1280 0 0 {name=MA5 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1660 1280 0 0 {name=l84 lab=gap_b}
C {lab_pin.sym} 1700 1310 0 1 {name=l85 lab=a2}
C {lab_pin.sym} 1700 1280 0 1 {name=l86 lab=vdd}
T {its edge ends the gap} 1640 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1280 0 0 {name=MA6 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=l87 lab=a2}
C {lab_pin.sym} 2080 1280 0 0 {name=l88 lab=pdh}
C {lab_pin.sym} 2120 1310 0 1 {name=l89 lab=pb_pre}
C {lab_pin.sym} 2120 1280 0 1 {name=l90 lab=vdd}
T {bottom phase drivers} -40 1510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MBBP l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l92 lab=pb_pre}
C {lab_pin.sym} 20 1630 0 1 {name=l93 lab=pbb}
C {lab_pin.sym} 20 1600 0 1 {name=l94 lab=vdd}
T {pbb: 16 pull-down gates and the skew line} -40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=MBBN l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l95 lab=pbb}
C {lab_pin.sym} 400 1600 0 0 {name=l96 lab=pb_pre}
C {lab_pin.sym} 440 1630 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 440 1600 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=MPBP l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 820 1600 0 0 {name=l100 lab=pbb}
C {lab_pin.sym} 860 1630 0 1 {name=l101 lab=pb}
C {lab_pin.sym} 860 1600 0 1 {name=l102 lab=vdd}
T {pb: 16 passes and one bottom switch} 800 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=MPBN l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l103 lab=pb}
C {lab_pin.sym} 1240 1600 0 0 {name=l104 lab=pbb}
C {lab_pin.sym} 1280 1630 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1280 1600 0 1 {name=l106 lab=vss}
T {pb falling is the sampling instant} 1220 1645 0 0 0.2 0.2 {}
T {skew: current-starved line from pbb, t_skew} -40 1830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MSP l=1u w=28u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -20 1920 0 0 {name=l108 lab=ib}
C {lab_pin.sym} 20 1950 0 1 {name=l109 lab=sp}
C {lab_pin.sym} 20 1920 0 1 {name=l110 lab=vdd}
T {starving source, 3.5 x ib, shared by both stages} -40 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1920 0 0 {name=MS1P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1890 0 1 {name=l111 lab=sp}
C {lab_pin.sym} 400 1920 0 0 {name=l112 lab=pbb}
C {lab_pin.sym} 440 1950 0 1 {name=l113 lab=sk1}
C {lab_pin.sym} 440 1920 0 1 {name=l114 lab=vdd}
T {small switches: little load on the ramps} 380 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1920 0 0 {name=MS1N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1890 0 1 {name=l115 lab=sk1}
C {lab_pin.sym} 820 1920 0 0 {name=l116 lab=pbb}
C {lab_pin.sym} 860 1950 0 1 {name=l117 lab=sn}
C {lab_pin.sym} 860 1920 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1920 0 0 {name=MS2P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=l119 lab=sp}
C {lab_pin.sym} 1240 1920 0 0 {name=l120 lab=sk1}
C {lab_pin.sym} 1280 1950 0 1 {name=l121 lab=sk2}
C {lab_pin.sym} 1280 1920 0 1 {name=l122 lab=vdd}
T {second stage: each ptb edge gets one up and one down ramp} 1220 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1920 0 0 {name=MS2N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 1 {name=l123 lab=sk2}
C {lab_pin.sym} 1660 1920 0 0 {name=l124 lab=sk1}
C {lab_pin.sym} 1700 1950 0 1 {name=l125 lab=sn}
C {lab_pin.sym} 1700 1920 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1920 0 0 {name=MSN l=1u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 1 {name=l127 lab=sn}
C {lab_pin.sym} 2080 1920 0 0 {name=l128 lab=vbn}
C {lab_pin.sym} 2120 1950 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2120 1920 0 1 {name=l130 lab=vss}
T {starving sink, 3.5 x ib} 2060 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 1920 0 0 {name=CS1 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1890 0 0 {name=l131 lab=sk1}
C {lab_pin.sym} 2520 1950 0 0 {name=l132 lab=vss}
T {4 fF: the ramps, not the drivers, set most of t_skew} 2480 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2940 1920 0 0 {name=CS2 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2940 1890 0 0 {name=l133 lab=sk2}
C {lab_pin.sym} 2940 1950 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1920 0 0 {name=MSF l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1890 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 3340 1920 0 0 {name=l136 lab=pdh_b}
C {lab_pin.sym} 3380 1950 0 1 {name=l137 lab=sk2}
C {lab_pin.sym} 3380 1920 0 1 {name=l138 lab=vdd}
T {SLEEP: the line has no bias, so ptb is held high here} 3320 1965 0 0 0.2 0.2 {}
T {top phase drivers} -40 2150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2240 0 0 {name=MT1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l140 lab=sk2}
C {lab_pin.sym} 20 2270 0 1 {name=l141 lab=ptx}
C {lab_pin.sym} 20 2240 0 1 {name=l142 lab=vdd}
T {restores the edge; small to keep sk2 light} -40 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2240 0 0 {name=MT1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2210 0 1 {name=l143 lab=ptx}
C {lab_pin.sym} 400 2240 0 0 {name=l144 lab=sk2}
C {lab_pin.sym} 440 2270 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 440 2240 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2240 0 0 {name=MT2P l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2210 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 820 2240 0 0 {name=l148 lab=ptx}
C {lab_pin.sym} 860 2270 0 1 {name=l149 lab=ptb}
C {lab_pin.sym} 860 2240 0 1 {name=l150 lab=vdd}
T {ptb opens the top switch: one cell's wtb through its pass} 800 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2240 0 0 {name=MT2N l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2210 0 1 {name=l151 lab=ptb}
C {lab_pin.sym} 1240 2240 0 0 {name=l152 lab=ptx}
C {lab_pin.sym} 1280 2270 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1280 2240 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2240 0 0 {name=MT3P l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2210 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1660 2240 0 0 {name=l156 lab=ptb}
C {lab_pin.sym} 1700 2270 0 1 {name=l157 lab=pt}
C {lab_pin.sym} 1700 2240 0 1 {name=l158 lab=vdd}
T {pt after ptb: 16 wtb restore gates and g} 1640 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2240 0 0 {name=MT3N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2210 0 1 {name=l159 lab=pt}
C {lab_pin.sym} 2080 2240 0 0 {name=l160 lab=ptb}
C {lab_pin.sym} 2120 2270 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2120 2240 0 1 {name=l162 lab=vss}
T {g = not (pb_pre or pt): falls before pb rises, rises after the top switch opens} -40 2470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2560 0 0 {name=MGP1 l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} -20 2560 0 0 {name=l164 lab=pb_pre}
C {lab_pin.sym} 20 2590 0 1 {name=l165 lab=gm}
C {lab_pin.sym} 20 2560 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2560 0 0 {name=MGP2 l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2530 0 1 {name=l167 lab=gm}
C {lab_pin.sym} 400 2560 0 0 {name=l168 lab=pt}
C {lab_pin.sym} 440 2590 0 1 {name=l169 lab=g}
C {lab_pin.sym} 440 2560 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2560 0 0 {name=MGN1 l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2530 0 1 {name=l171 lab=g}
C {lab_pin.sym} 820 2560 0 0 {name=l172 lab=pb_pre}
C {lab_pin.sym} 860 2590 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 860 2560 0 1 {name=l174 lab=vss}
T {strong: g falls before pb rises} 800 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2560 0 0 {name=MGN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2530 0 1 {name=l175 lab=g}
C {lab_pin.sym} 1240 2560 0 0 {name=l176 lab=pt}
C {lab_pin.sym} 1280 2590 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1280 2560 0 1 {name=l178 lab=vss}
T {reset level shifter: the rising side charges through R, which makes the break-before-make} -40 2790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2880 0 0 {name=MRS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l179 lab=rst_hb}
C {lab_pin.sym} -20 2880 0 0 {name=l180 lab=ro_rst}
C {lab_pin.sym} 20 2910 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 20 2880 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2880 0 0 {name=MRF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2850 0 1 {name=l183 lab=rst_hb}
C {lab_pin.sym} 400 2880 0 0 {name=l184 lab=pdh}
C {lab_pin.sym} 440 2910 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 440 2880 0 1 {name=l186 lab=vss}
T {SLEEP: read phase off} 380 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2880 0 0 {name=MRR l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2850 0 1 {name=l187 lab=rst_h}
C {lab_pin.sym} 820 2880 0 0 {name=l188 lab=vddl}
C {lab_pin.sym} 860 2910 0 1 {name=l189 lab=ro_rst}
C {lab_pin.sym} 860 2880 0 1 {name=l190 lab=vss}
T {common gate} 800 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2880 0 0 {name=MRP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2850 0 1 {name=l191 lab=rtb}
C {lab_pin.sym} 1240 2880 0 0 {name=l192 lab=rst_h}
C {lab_pin.sym} 1280 2910 0 1 {name=l193 lab=rst_hb}
C {lab_pin.sym} 1280 2880 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2880 0 0 {name=MRP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2850 0 1 {name=l195 lab=rth}
C {lab_pin.sym} 1660 2880 0 0 {name=l196 lab=rst_hb}
C {lab_pin.sym} 1700 2910 0 1 {name=l197 lab=rst_h}
C {lab_pin.sym} 1700 2880 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/rhigh.sym} 2100 2880 0 0 {name=RRB w=0.5u l=80u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2850 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 2100 2910 0 0 {name=l200 lab=rtb}
T {about 240 kohm each: one per side, so the side that falls cannot starve the side that rises} 2060 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2520 2880 0 0 {name=RRH w=0.5u l=80u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 2850 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2520 2910 0 0 {name=l202 lab=rth}
T {reset drive and read phase} -40 3110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MXBP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l204 lab=rst_h}
C {lab_pin.sym} 20 3230 0 1 {name=l205 lab=phxb}
C {lab_pin.sym} 20 3200 0 1 {name=l206 lab=vdd}
T {same input load as the read side} -40 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3200 0 0 {name=MXBN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3170 0 1 {name=l207 lab=phxb}
C {lab_pin.sym} 400 3200 0 0 {name=l208 lab=rst_h}
C {lab_pin.sym} 440 3230 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 440 3200 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3200 0 0 {name=MXP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3170 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 820 3200 0 0 {name=l212 lab=phxb}
C {lab_pin.sym} 860 3230 0 1 {name=l213 lab=phx}
C {lab_pin.sym} 860 3200 0 1 {name=l214 lab=vdd}
T {20 fF of reset switch} 800 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3200 0 0 {name=MXN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3170 0 1 {name=l215 lab=phx}
C {lab_pin.sym} 1240 3200 0 0 {name=l216 lab=phxb}
C {lab_pin.sym} 1280 3230 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1280 3200 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3200 0 0 {name=MRBP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3170 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1660 3200 0 0 {name=l220 lab=rst_hb}
C {lab_pin.sym} 1700 3230 0 1 {name=l221 lab=phrb}
C {lab_pin.sym} 1700 3200 0 1 {name=l222 lab=vdd}
T {phrb: 16 pull-down gates} 1640 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3200 0 0 {name=MRBN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3170 0 1 {name=l223 lab=phrb}
C {lab_pin.sym} 2080 3200 0 0 {name=l224 lab=rst_hb}
C {lab_pin.sym} 2120 3230 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2120 3200 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 3200 0 0 {name=MPRP l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 3170 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2500 3200 0 0 {name=l228 lab=phrb}
C {lab_pin.sym} 2540 3230 0 1 {name=l229 lab=phr}
C {lab_pin.sym} 2540 3200 0 1 {name=l230 lab=vdd}
T {phr: 16 passes and one read gate} 2480 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 3200 0 0 {name=MPRN l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 3170 0 1 {name=l231 lab=phr}
C {lab_pin.sym} 2920 3200 0 0 {name=l232 lab=phrb}
C {lab_pin.sym} 2960 3230 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 2960 3200 0 1 {name=l234 lab=vss}
C {ipin.sym} -400 3620 0 0 {name=p1 lab=clk}
C {ipin.sym} -240 3620 0 0 {name=p2 lab=ro_rst}
C {ipin.sym} -80 3620 0 0 {name=p3 lab=pd}
C {ipin.sym} 80 3620 0 0 {name=p4 lab=ib}
C {opin.sym} 240 3620 0 0 {name=p5 lab=pb}
C {opin.sym} 400 3620 0 0 {name=p6 lab=pbb}
C {opin.sym} 560 3620 0 0 {name=p7 lab=pt}
C {opin.sym} 720 3620 0 0 {name=p8 lab=ptb}
C {opin.sym} 880 3620 0 0 {name=p9 lab=g}
C {opin.sym} 1040 3620 0 0 {name=p10 lab=phx}
C {opin.sym} 1200 3620 0 0 {name=p11 lab=phxb}
C {opin.sym} 1360 3620 0 0 {name=p12 lab=phr}
C {opin.sym} 1520 3620 0 0 {name=p13 lab=phrb}
C {opin.sym} 1680 3620 0 0 {name=p14 lab=pdh}
C {iopin.sym} 1840 3620 0 0 {name=p15 lab=vdd}
C {iopin.sym} 2000 3620 0 0 {name=p16 lab=vddl}
C {iopin.sym} 2160 3620 0 0 {name=p17 lab=vss}
