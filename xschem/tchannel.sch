v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tchannel_sch.py from lonbar.blocks.tchannel; edit the generator, not this file.} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIN
l=0.35u
w=60u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=GI}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNDBIN
l=0.35u
w=30u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l6 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPIN
l=0.35u
w=120u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l10 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPDBIN
l=0.35u
w=60u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=GI}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l14 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNDAOUT
l=0.35u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l17 sig_type=std_logic lab=GOB}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l18 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNOUT
l=0.35u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l21 sig_type=std_logic lab=GO}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l22 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MNDBOUT
l=0.35u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l25 sig_type=std_logic lab=GOB}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l26 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MPDAOUT
l=0.35u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l29 sig_type=std_logic lab=GO}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l30 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l31 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPOUT
l=0.35u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 200 0 0 {name=l33 sig_type=std_logic lab=GOB}
C {devices/lab_pin.sym} 20 170 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MPDBOUT
l=0.35u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 200 0 0 {name=l37 sig_type=std_logic lab=GO}
C {devices/lab_pin.sym} 280 170 0 1 {name=l38 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 230 0 1 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNSH
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 200 0 0 {name=l41 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 540 170 0 1 {name=l42 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 540 230 0 1 {name=l43 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 540 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MPSH
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 200 0 0 {name=l45 sig_type=std_logic lab=GSB}
C {devices/lab_pin.sym} 800 170 0 1 {name=l46 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 800 230 0 1 {name=l47 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 800 200 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNIPRE
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l49 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l50 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MPIPRE
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l53 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l55 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MNIGO
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l57 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l58 sig_type=std_logic lab=GO}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=MPIGO
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l61 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l63 sig_type=std_logic lab=GO}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNIDLY
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 400 0 0 {name=l65 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l66 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MPIDLY
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 400 0 0 {name=l69 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 280 370 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 430 0 1 {name=l71 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 280 400 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MNIPRI
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 400 0 0 {name=l73 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 540 370 0 1 {name=l74 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 540 430 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 400 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MPIPRI
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 400 0 0 {name=l77 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 800 370 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 430 0 1 {name=l79 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 800 400 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MNIGI
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l81 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l82 sig_type=std_logic lab=GI}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MPIGI
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l85 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l87 sig_type=std_logic lab=GI}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MNIPREB
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l89 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l90 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 400 0 0 {name=MPIPREB
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l93 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1840 370 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 430 0 1 {name=l95 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNIGOB
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 600 0 0 {name=l97 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 20 570 0 1 {name=l98 sig_type=std_logic lab=GOB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MPIGOB
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 600 0 0 {name=l101 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 280 570 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 630 0 1 {name=l103 sig_type=std_logic lab=GOB}
C {devices/lab_pin.sym} 280 600 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNIDLYB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 600 0 0 {name=l105 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 540 570 0 1 {name=l106 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 540 630 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 600 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MPIDLYB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 600 0 0 {name=l109 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 800 570 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 630 0 1 {name=l111 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 800 600 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MNIPRIB
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l113 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l114 sig_type=std_logic lab=n3b}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MPIPRIB
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l117 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l119 sig_type=std_logic lab=n3b}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MNIGIB
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l121 sig_type=std_logic lab=n3b}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l122 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 600 0 0 {name=MPIGIB
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l125 sig_type=std_logic lab=n3b}
C {devices/lab_pin.sym} 1840 570 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l127 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 1840 600 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNISH0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 800 0 0 {name=l129 sig_type=std_logic lab=HB}
C {devices/lab_pin.sym} 20 770 0 1 {name=l130 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MPISH0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 800 0 0 {name=l133 sig_type=std_logic lab=HB}
C {devices/lab_pin.sym} 280 770 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 830 0 1 {name=l135 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 280 800 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MNISH1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 800 0 0 {name=l137 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 540 770 0 1 {name=l138 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 540 830 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 800 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MPISH1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 800 0 0 {name=l141 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 800 770 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 830 0 1 {name=l143 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 800 800 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MNISH2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l145 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l146 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MPISH2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l149 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l151 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MNISH0B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l153 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l154 sig_type=std_logic lab=h1b}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 800 0 0 {name=MPISH0B
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l157 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1840 770 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 830 0 1 {name=l159 sig_type=std_logic lab=h1b}
C {devices/lab_pin.sym} 1840 800 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNISH1B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l161 sig_type=std_logic lab=h1b}
C {devices/lab_pin.sym} 20 970 0 1 {name=l162 sig_type=std_logic lab=h2b}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MPISH1B
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l165 sig_type=std_logic lab=h1b}
C {devices/lab_pin.sym} 280 970 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l167 sig_type=std_logic lab=h2b}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MNISH2B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l169 sig_type=std_logic lab=h2b}
C {devices/lab_pin.sym} 540 970 0 1 {name=l170 sig_type=std_logic lab=GSB}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=MPISH2B
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l173 sig_type=std_logic lab=h2b}
C {devices/lab_pin.sym} 800 970 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l175 sig_type=std_logic lab=GSB}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -300 0 0 1 {name=p1 lab=IN}
C {devices/iopin.sym} -300 40 0 1 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 80 0 1 {name=p3 lab=MID}
C {devices/iopin.sym} -300 120 0 1 {name=p4 lab=VCM}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=S}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=SB}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=H}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=HB}
C {devices/iopin.sym} -300 320 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} -300 360 0 1 {name=p10 lab=VSS}
