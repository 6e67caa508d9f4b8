v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {write select: latching level shifter, loads wsel while g is high} 0 -680 0 0 0.3 0.3 {}
T {read select level shifter} 0 100 0 0 0.3 0.3 {}
T {write gates} 1400 -680 0 0 0.3 0.3 {}
T {read gates} 1950 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MWIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vddl}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=wsel}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=wselb}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vddl}
T {wsel inverter at vddl: drives one LS input} -40 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MWIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=wselb}
C {lab_pin.sym} -20 -240 0 0 {name=l6 lab=wsel}
C {lab_pin.sym} 20 -210 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -240 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -240 0 0 {name=MWS l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=selb}
C {lab_pin.sym} 280 -240 0 0 {name=l10 lab=wsel}
C {lab_pin.sym} 320 -210 0 1 {name=l11 lab=f}
C {lab_pin.sym} 320 -240 0 1 {name=l12 lab=vss}
T {8u at a 1.08 V gate: beats the 0.4u/0.6u cross pMOS at sf and flips within 0.5 ns of g} 260 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -240 0 0 {name=MWR l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l13 lab=sel}
C {lab_pin.sym} 580 -240 0 0 {name=l14 lab=wselb}
C {lab_pin.sym} 620 -210 0 1 {name=l15 lab=f}
C {lab_pin.sym} 620 -240 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -80 0 0 {name=MG l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -110 0 1 {name=l17 lab=f}
C {lab_pin.sym} 430 -80 0 0 {name=l18 lab=g}
C {lab_pin.sym} 470 -50 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 470 -80 0 1 {name=l20 lab=vss}
T {foot: loads only while g is high} 410 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -560 0 0 {name=MLP1 l=0.6u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -590 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -560 0 0 {name=l22 lab=selb}
C {lab_pin.sym} 620 -530 0 1 {name=l23 lab=sel}
C {lab_pin.sym} 620 -560 0 1 {name=l24 lab=vdd}
T {weak cross pMOS: the lv-gated pull-downs must win} 560 -635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -400 0 0 {name=MLN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -430 0 1 {name=l25 lab=sel}
C {lab_pin.sym} 730 -400 0 0 {name=l26 lab=selb}
C {lab_pin.sym} 770 -370 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 770 -400 0 1 {name=l28 lab=vss}
T {cross nMOS keep the held state static} 710 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -560 0 0 {name=MLP2 l=0.6u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -590 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 280 -560 0 0 {name=l30 lab=sel}
C {lab_pin.sym} 320 -530 0 1 {name=l31 lab=selb}
C {lab_pin.sym} 320 -560 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -400 0 0 {name=MLN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -430 0 1 {name=l33 lab=selb}
C {lab_pin.sym} 130 -400 0 0 {name=l34 lab=sel}
C {lab_pin.sym} 170 -370 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 170 -400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -240 0 0 {name=MCLR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l37 lab=sel}
C {lab_pin.sym} 880 -240 0 0 {name=l38 lab=rs}
C {lab_pin.sym} 920 -210 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 -240 0 1 {name=l40 lab=vss}
T {rsel clears sel: a read-selected cell is never written} 860 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -400 0 0 {name=MENP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1080 -400 0 0 {name=l42 lab=sel}
C {lab_pin.sym} 1120 -370 0 1 {name=l43 lab=enb}
C {lab_pin.sym} 1120 -400 0 1 {name=l44 lab=vdd}
T {small: keeps the latch node light} 1060 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -240 0 0 {name=MENN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l45 lab=enb}
C {lab_pin.sym} 1080 -240 0 0 {name=l46 lab=sel}
C {lab_pin.sym} 1120 -210 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 -240 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MRIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l49 lab=vddl}
C {lab_pin.sym} -20 200 0 0 {name=l50 lab=rsel}
C {lab_pin.sym} 20 230 0 1 {name=l51 lab=rselb}
C {lab_pin.sym} 20 200 0 1 {name=l52 lab=vddl}
T {rsel inverter at vddl} -40 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l53 lab=rselb}
C {lab_pin.sym} -20 360 0 0 {name=l54 lab=rsel}
C {lab_pin.sym} 20 390 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 360 0 0 {name=MRS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l57 lab=rsb}
C {lab_pin.sym} 280 360 0 0 {name=l58 lab=rsel}
C {lab_pin.sym} 320 390 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 320 360 0 1 {name=l60 lab=vss}
T {4u: under 1 ns at sf} 260 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 360 0 0 {name=MRR l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l61 lab=rs}
C {lab_pin.sym} 580 360 0 0 {name=l62 lab=rselb}
C {lab_pin.sym} 620 390 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 620 360 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MRP1 l=0.6u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l66 lab=rsb}
C {lab_pin.sym} 620 230 0 1 {name=l67 lab=rs}
C {lab_pin.sym} 620 200 0 1 {name=l68 lab=vdd}
T {weak cross pMOS} 560 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MRP2 l=0.6u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l70 lab=rs}
C {lab_pin.sym} 320 230 0 1 {name=l71 lab=rsb}
C {lab_pin.sym} 320 200 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -560 0 0 {name=MBP1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -590 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1380 -560 0 0 {name=l74 lab=pbb}
C {lab_pin.sym} 1420 -530 0 1 {name=l75 lab=wbm}
C {lab_pin.sym} 1420 -560 0 1 {name=l76 lab=vdd}
T {wb = nor(pbb, enb): series 6u pMOS give a 0.25 ns edge on the 14u bottom switch at fs} 1360 -635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MBP2 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l77 lab=wbm}
C {lab_pin.sym} 1380 -400 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 1420 -370 0 1 {name=l79 lab=wb}
C {lab_pin.sym} 1420 -400 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -240 0 0 {name=MBN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l81 lab=wb}
C {lab_pin.sym} 1380 -240 0 0 {name=l82 lab=pbb}
C {lab_pin.sym} 1420 -210 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1420 -240 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 -240 0 0 {name=MBN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -270 0 1 {name=l85 lab=wb}
C {lab_pin.sym} 1630 -240 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 1670 -210 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1670 -240 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 40 0 0 {name=MYP1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1380 40 0 0 {name=l90 lab=ptb}
C {lab_pin.sym} 1420 70 0 1 {name=l91 lab=ym}
C {lab_pin.sym} 1420 40 0 1 {name=l92 lab=vdd}
T {y = nor(ptb, enb): 6u so that wt follows pt within 0.6 ns} 1360 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MYP2 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l93 lab=ym}
C {lab_pin.sym} 1380 200 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 1420 230 0 1 {name=l95 lab=y}
C {lab_pin.sym} 1420 200 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 360 0 0 {name=MYN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l97 lab=y}
C {lab_pin.sym} 1380 360 0 0 {name=l98 lab=ptb}
C {lab_pin.sym} 1420 390 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1420 360 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 360 0 0 {name=MYN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 330 0 1 {name=l101 lab=y}
C {lab_pin.sym} 1630 360 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 1670 390 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1670 360 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 40 0 0 {name=MTBP l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 10 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1930 40 0 0 {name=l106 lab=y}
C {lab_pin.sym} 1970 70 0 1 {name=l107 lab=wtb}
C {lab_pin.sym} 1970 40 0 1 {name=l108 lab=vdd}
T {wtb driver: 0.45 pF of top-switch pMOS gate, edge under 0.35 ns at fs} 1910 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 200 0 0 {name=MTBN l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 170 0 1 {name=l109 lab=wtb}
C {lab_pin.sym} 1930 200 0 0 {name=l110 lab=y}
C {lab_pin.sym} 1970 230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1970 200 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 40 0 0 {name=MTP l=0.4u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 10 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2230 40 0 0 {name=l114 lab=wtb}
C {lab_pin.sym} 2270 70 0 1 {name=l115 lab=wt}
C {lab_pin.sym} 2270 40 0 1 {name=l116 lab=vdd}
T {wt driver: 0.25 pF of top-switch nMOS gate} 2210 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 200 0 0 {name=MTN l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 170 0 1 {name=l117 lab=wt}
C {lab_pin.sym} 2230 200 0 0 {name=l118 lab=wtb}
C {lab_pin.sym} 2270 230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2270 200 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -560 0 0 {name=MDP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -590 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1930 -560 0 0 {name=l122 lab=phr}
C {lab_pin.sym} 1970 -530 0 1 {name=l123 lab=rdb}
C {lab_pin.sym} 1970 -560 0 1 {name=l124 lab=vdd}
T {rdb = nand(phr, rs) drives the 12u read pMOS} 1910 -635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -560 0 0 {name=MDP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -590 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2180 -560 0 0 {name=l126 lab=rs}
C {lab_pin.sym} 2220 -530 0 1 {name=l127 lab=rdb}
C {lab_pin.sym} 2220 -560 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 -400 0 0 {name=MDN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 -430 0 1 {name=l129 lab=rdb}
C {lab_pin.sym} 1930 -400 0 0 {name=l130 lab=phr}
C {lab_pin.sym} 1970 -370 0 1 {name=l131 lab=rdm}
C {lab_pin.sym} 1970 -400 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 -240 0 0 {name=MDN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 -270 0 1 {name=l133 lab=rdm}
C {lab_pin.sym} 1930 -240 0 0 {name=l134 lab=rs}
C {lab_pin.sym} 1970 -210 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1970 -240 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 -400 0 0 {name=MDRP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -430 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2430 -400 0 0 {name=l138 lab=rdb}
C {lab_pin.sym} 2470 -370 0 1 {name=l139 lab=rd}
C {lab_pin.sym} 2470 -400 0 1 {name=l140 lab=vdd}
T {rd driver: two 6u read nMOS} 2410 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 -240 0 0 {name=MDRN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -270 0 1 {name=l141 lab=rd}
C {lab_pin.sym} 2430 -240 0 0 {name=l142 lab=rdb}
C {lab_pin.sym} 2470 -210 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2470 -240 0 1 {name=l144 lab=vss}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=wsel}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=rsel}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=pb}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=pbb}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=pt}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=ptb}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=g}
C {ipin.sym} -400 -380 0 0 {name=p9 lab=phr}
C {ipin.sym} -400 -340 0 0 {name=p10 lab=phrb}
C {opin.sym} -400 -300 0 0 {name=p11 lab=wb}
C {opin.sym} -400 -260 0 0 {name=p12 lab=wt}
C {opin.sym} -400 -220 0 0 {name=p13 lab=wtb}
C {opin.sym} -400 -180 0 0 {name=p14 lab=rd}
C {opin.sym} -400 -140 0 0 {name=p15 lab=rdb}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p17 lab=vddl}
C {iopin.sym} -400 -20 0 0 {name=p18 lab=vss}
T {pb, pt and phrb are not used here: the gates take pbb, ptb, g and phr} -560 40 0 0 0.2 0.2 {}
