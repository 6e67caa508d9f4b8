v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {write select: level shifter that loads wsel only while g is high} -40 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MWS l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=selb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=wsel}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=fs}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {10u at a 1.08 V gate, with its foot, beats the weak pMOS at sf} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MGS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=fs}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=g}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {foot} 380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MWR l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=fr}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vddl}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=wsel}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {common gate: pulls sel down while wsel is low} 800 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MGR l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=sel}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=g}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=fr}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {foot} 1220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MLS l=0.6u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=selb}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=sel}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
T {weak cross pMOS} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MLB l=0.6u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=sel}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=selb}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {weak cross pMOS} 2060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 0 0 0 {name=MCLR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l25 lab=sel}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=rs}
C {lab_pin.sym} 2540 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l28 lab=vss}
T {rsel clears sel: a read-selected cell is never written} 2480 45 0 0 0.2 0.2 {}
T {write enable} -40 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MENP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 20 350 0 1 {name=l31 lab=en}
C {lab_pin.sym} 20 320 0 1 {name=l32 lab=vdd}
T {en: the wtb pass gate} -40 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 320 0 0 {name=MENN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l33 lab=en}
C {lab_pin.sym} 400 320 0 0 {name=l34 lab=selb}
C {lab_pin.sym} 440 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 440 320 0 1 {name=l36 lab=vss}
T {read select level shifter} -40 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MRS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l37 lab=rsb}
C {lab_pin.sym} -20 640 0 0 {name=l38 lab=rsel}
C {lab_pin.sym} 20 670 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l40 lab=vss}
T {4u: under 1 ns at sf} -40 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 640 0 0 {name=MRR l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l41 lab=rs}
C {lab_pin.sym} 400 640 0 0 {name=l42 lab=vddl}
C {lab_pin.sym} 440 670 0 1 {name=l43 lab=rsel}
C {lab_pin.sym} 440 640 0 1 {name=l44 lab=vss}
T {common gate} 380 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=MRP1 l=0.6u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 820 640 0 0 {name=l46 lab=rsb}
C {lab_pin.sym} 860 670 0 1 {name=l47 lab=rs}
C {lab_pin.sym} 860 640 0 1 {name=l48 lab=vdd}
T {weak cross pMOS} 800 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 640 0 0 {name=MRP2 l=0.6u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1240 640 0 0 {name=l50 lab=rs}
C {lab_pin.sym} 1280 670 0 1 {name=l51 lab=rsb}
C {lab_pin.sym} 1280 640 0 1 {name=l52 lab=vdd}
T {write gates} -40 870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MTBN l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l53 lab=ptb}
C {lab_pin.sym} -20 960 0 0 {name=l54 lab=en}
C {lab_pin.sym} 20 990 0 1 {name=l55 lab=wtb}
C {lab_pin.sym} 20 960 0 1 {name=l56 lab=vss}
T {pass from ptb: 0.5 pF of top-switch pMOS and wt inverter} -40 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 960 0 0 {name=MTBP l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 930 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 400 960 0 0 {name=l58 lab=pt}
C {lab_pin.sym} 440 990 0 1 {name=l59 lab=wtb}
C {lab_pin.sym} 440 960 0 1 {name=l60 lab=vdd}
T {takes wtb from the pass's vdd - Vt to vdd as pt falls} 380 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 960 0 0 {name=MTP l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 820 960 0 0 {name=l62 lab=wtb}
C {lab_pin.sym} 860 990 0 1 {name=l63 lab=wt}
C {lab_pin.sym} 860 960 0 1 {name=l64 lab=vdd}
T {wt after wtb: the nMOS opens last; 8u for 0.25 pF on the closing edge} 800 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 960 0 0 {name=MTN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l65 lab=wt}
C {lab_pin.sym} 1240 960 0 0 {name=l66 lab=wtb}
C {lab_pin.sym} 1280 990 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1280 960 0 1 {name=l68 lab=vss}
T {strong: wt falls in under 0.1 ns, so the top nMOS splits its charge evenly at every level} 1220 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 960 0 0 {name=MBP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l69 lab=pb}
C {lab_pin.sym} 1660 960 0 0 {name=l70 lab=wtb}
C {lab_pin.sym} 1700 990 0 1 {name=l71 lab=wb}
C {lab_pin.sym} 1700 960 0 1 {name=l72 lab=vdd}
T {pass from pb while wtb is low} 1640 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 960 0 0 {name=MBN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l73 lab=wb}
C {lab_pin.sym} 2080 960 0 0 {name=l74 lab=pbb}
C {lab_pin.sym} 2120 990 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2120 960 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 960 0 0 {name=MTBK l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 930 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2500 960 0 0 {name=l94 lab=en}
C {lab_pin.sym} 2540 990 0 1 {name=l95 lab=wtb}
C {lab_pin.sym} 2540 960 0 1 {name=l96 lab=vdd}
T {keeps a deselected cell's wtb at vdd while pt is high, from any start} 2480 1005 0 0 0.2 0.2 {}
T {read gates} -40 1190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=MDP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l77 lab=phr}
C {lab_pin.sym} -20 1280 0 0 {name=l78 lab=rsb}
C {lab_pin.sym} 20 1310 0 1 {name=l79 lab=rd}
C {lab_pin.sym} 20 1280 0 1 {name=l80 lab=vdd}
T {pass from phr: two 6u read nMOS} -40 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1280 0 0 {name=MDN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l81 lab=rd}
C {lab_pin.sym} 400 1280 0 0 {name=l82 lab=phrb}
C {lab_pin.sym} 440 1310 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 440 1280 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1280 0 0 {name=MRDP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1250 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 820 1280 0 0 {name=l86 lab=rd}
C {lab_pin.sym} 860 1310 0 1 {name=l87 lab=rdb}
C {lab_pin.sym} 860 1280 0 1 {name=l88 lab=vdd}
T {rdb: the 12u read pMOS} 800 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1280 0 0 {name=MRDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l89 lab=rdb}
C {lab_pin.sym} 1240 1280 0 0 {name=l90 lab=rd}
C {lab_pin.sym} 1280 1310 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1280 1280 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1280 0 0 {name=MDK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l97 lab=rd}
C {lab_pin.sym} 1660 1280 0 0 {name=l98 lab=rsb}
C {lab_pin.sym} 1700 1310 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1700 1280 0 1 {name=l100 lab=vss}
T {holds an unread cell's rd low while phr is high: left floating it follows rout and kicks rinv, a read gain error} 1640 1325 0 0 0.2 0.2 {}
C {ipin.sym} -400 1700 0 0 {name=p1 lab=wsel}
C {ipin.sym} -240 1700 0 0 {name=p2 lab=rsel}
C {ipin.sym} -80 1700 0 0 {name=p3 lab=pb}
C {ipin.sym} 80 1700 0 0 {name=p4 lab=pbb}
C {ipin.sym} 240 1700 0 0 {name=p5 lab=pt}
C {ipin.sym} 400 1700 0 0 {name=p6 lab=ptb}
C {ipin.sym} 560 1700 0 0 {name=p7 lab=g}
C {ipin.sym} 720 1700 0 0 {name=p8 lab=phr}
C {ipin.sym} 880 1700 0 0 {name=p9 lab=phrb}
C {opin.sym} 1040 1700 0 0 {name=p10 lab=wb}
C {opin.sym} 1200 1700 0 0 {name=p11 lab=wt}
C {opin.sym} 1360 1700 0 0 {name=p12 lab=wtb}
C {opin.sym} 1520 1700 0 0 {name=p13 lab=rd}
C {opin.sym} 1680 1700 0 0 {name=p14 lab=rdb}
C {iopin.sym} 1840 1700 0 0 {name=p15 lab=vdd}
C {iopin.sym} 2000 1700 0 0 {name=p16 lab=vddl}
C {iopin.sym} 2160 1700 0 0 {name=p17 lab=vss}
