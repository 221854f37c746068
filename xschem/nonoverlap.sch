v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by nonoverlap_sch.py from lonbar.blocks.nonoverlap; edit the generator, not this file.} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIEN0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=lgMNIEN0 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=ltMNIEN0 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=lbMNIEN0 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=lsMNIEN0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPIEN0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 0 0 0 {name=lgMPIEN0 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 280 -30 0 1 {name=ltMPIEN0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 30 0 1 {name=lbMPIEN0 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 280 0 0 1 {name=lsMPIEN0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNIEN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 200 0 0 {name=lgMNIEN1 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 170 0 1 {name=ltMNIEN1 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 20 230 0 1 {name=lbMNIEN1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=lsMNIEN1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MPIEN1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 200 0 0 {name=lgMPIEN1 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 280 170 0 1 {name=ltMPIEN1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 230 0 1 {name=lbMPIEN1 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 280 200 0 1 {name=lsMPIEN1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNICK0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 400 0 0 {name=lgMNICK0 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 370 0 1 {name=ltMNICK0 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 20 430 0 1 {name=lbMNICK0 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=lsMNICK0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MPICK0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 400 0 0 {name=lgMPICK0 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 280 370 0 1 {name=ltMPICK0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 430 0 1 {name=lbMPICK0 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 280 400 0 1 {name=lsMPICK0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNICK1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 600 0 0 {name=lgMNICK1 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 20 570 0 1 {name=ltMNICK1 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 630 0 1 {name=lbMNICK1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=lsMNICK1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MPICK1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 600 0 0 {name=lgMPICK1 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 280 570 0 1 {name=ltMPICK1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 630 0 1 {name=lbMPICK1 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 600 0 1 {name=lsMPICK1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN0F0N1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 800 0 0 {name=lgMN0F0N1 sig_type=std_logic lab=f0_n2}
C {devices/lab_pin.sym} 20 770 0 1 {name=ltMN0F0N1 sig_type=std_logic lab=f0_n1}
C {devices/lab_pin.sym} 20 830 0 1 {name=lbMN0F0N1 sig_type=std_logic lab=f0n1_n1}
C {devices/lab_pin.sym} 20 800 0 1 {name=lsMN0F0N1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MN1F0N1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 800 0 0 {name=lgMN1F0N1 sig_type=std_logic lab=f0_n4}
C {devices/lab_pin.sym} 280 770 0 1 {name=ltMN1F0N1 sig_type=std_logic lab=f0n1_n1}
C {devices/lab_pin.sym} 280 830 0 1 {name=lbMN1F0N1 sig_type=std_logic lab=f0n1_n2}
C {devices/lab_pin.sym} 280 800 0 1 {name=lsMN1F0N1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MN2F0N1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 800 0 0 {name=lgMN2F0N1 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 540 770 0 1 {name=ltMN2F0N1 sig_type=std_logic lab=f0n1_n2}
C {devices/lab_pin.sym} 540 830 0 1 {name=lbMN2F0N1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 800 0 1 {name=lsMN2F0N1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MP0F0N1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 800 0 0 {name=lgMP0F0N1 sig_type=std_logic lab=f0_n2}
C {devices/lab_pin.sym} 800 770 0 1 {name=ltMP0F0N1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 830 0 1 {name=lbMP0F0N1 sig_type=std_logic lab=f0_n1}
C {devices/lab_pin.sym} 800 800 0 1 {name=lsMP0F0N1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MP1F0N1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 800 0 0 {name=lgMP1F0N1 sig_type=std_logic lab=f0_n4}
C {devices/lab_pin.sym} 1060 770 0 1 {name=ltMP1F0N1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 830 0 1 {name=lbMP1F0N1 sig_type=std_logic lab=f0_n1}
C {devices/lab_pin.sym} 1060 800 0 1 {name=lsMP1F0N1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MP2F0N1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 800 0 0 {name=lgMP2F0N1 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1320 770 0 1 {name=ltMP2F0N1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 830 0 1 {name=lbMP2F0N1 sig_type=std_logic lab=f0_n1}
C {devices/lab_pin.sym} 1320 800 0 1 {name=lsMP2F0N1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN0F0N2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lgMN0F0N2 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 970 0 1 {name=ltMN0F0N2 sig_type=std_logic lab=f0_n2}
C {devices/lab_pin.sym} 20 1030 0 1 {name=lbMN0F0N2 sig_type=std_logic lab=f0n2_n1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=lsMN0F0N2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MN1F0N2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 1000 0 0 {name=lgMN1F0N2 sig_type=std_logic lab=f0_n1}
C {devices/lab_pin.sym} 280 970 0 1 {name=ltMN1F0N2 sig_type=std_logic lab=f0n2_n1}
C {devices/lab_pin.sym} 280 1030 0 1 {name=lbMN1F0N2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1000 0 1 {name=lsMN1F0N2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MP0F0N2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1000 0 0 {name=lgMP0F0N2 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 540 970 0 1 {name=ltMP0F0N2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1030 0 1 {name=lbMP0F0N2 sig_type=std_logic lab=f0_n2}
C {devices/lab_pin.sym} 540 1000 0 1 {name=lsMP0F0N2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=MP1F0N2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 1000 0 0 {name=lgMP1F0N2 sig_type=std_logic lab=f0_n1}
C {devices/lab_pin.sym} 800 970 0 1 {name=ltMP1F0N2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1030 0 1 {name=lbMP1F0N2 sig_type=std_logic lab=f0_n2}
C {devices/lab_pin.sym} 800 1000 0 1 {name=lsMP1F0N2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN0F0N3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lgMN0F0N3 sig_type=std_logic lab=f0_n4}
C {devices/lab_pin.sym} 20 1170 0 1 {name=ltMN0F0N3 sig_type=std_logic lab=f0_n3}
C {devices/lab_pin.sym} 20 1230 0 1 {name=lbMN0F0N3 sig_type=std_logic lab=f0n3_n1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=lsMN0F0N3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MN1F0N3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 1200 0 0 {name=lgMN1F0N3 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 1170 0 1 {name=ltMN1F0N3 sig_type=std_logic lab=f0n3_n1}
C {devices/lab_pin.sym} 280 1230 0 1 {name=lbMN1F0N3 sig_type=std_logic lab=f0n3_n2}
C {devices/lab_pin.sym} 280 1200 0 1 {name=lsMN1F0N3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MN2F0N3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1200 0 0 {name=lgMN2F0N3 sig_type=std_logic lab=f0_n2}
C {devices/lab_pin.sym} 540 1170 0 1 {name=ltMN2F0N3 sig_type=std_logic lab=f0n3_n2}
C {devices/lab_pin.sym} 540 1230 0 1 {name=lbMN2F0N3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1200 0 1 {name=lsMN2F0N3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MP0F0N3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 1200 0 0 {name=lgMP0F0N3 sig_type=std_logic lab=f0_n4}
C {devices/lab_pin.sym} 800 1170 0 1 {name=ltMP0F0N3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1230 0 1 {name=lbMP0F0N3 sig_type=std_logic lab=f0_n3}
C {devices/lab_pin.sym} 800 1200 0 1 {name=lsMP0F0N3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MP1F0N3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=lgMP1F0N3 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=ltMP1F0N3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=lbMP1F0N3 sig_type=std_logic lab=f0_n3}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=lsMP1F0N3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MP2F0N3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=lgMP2F0N3 sig_type=std_logic lab=f0_n2}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=ltMP2F0N3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=lbMP2F0N3 sig_type=std_logic lab=f0_n3}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=lsMP2F0N3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN0F0N4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1400 0 0 {name=lgMN0F0N4 sig_type=std_logic lab=f0_qb}
C {devices/lab_pin.sym} 20 1370 0 1 {name=ltMN0F0N4 sig_type=std_logic lab=f0_n4}
C {devices/lab_pin.sym} 20 1430 0 1 {name=lbMN0F0N4 sig_type=std_logic lab=f0n4_n1}
C {devices/lab_pin.sym} 20 1400 0 1 {name=lsMN0F0N4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MN1F0N4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 1400 0 0 {name=lgMN1F0N4 sig_type=std_logic lab=f0_n3}
C {devices/lab_pin.sym} 280 1370 0 1 {name=ltMN1F0N4 sig_type=std_logic lab=f0n4_n1}
C {devices/lab_pin.sym} 280 1430 0 1 {name=lbMN1F0N4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1400 0 1 {name=lsMN1F0N4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MP0F0N4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1400 0 0 {name=lgMP0F0N4 sig_type=std_logic lab=f0_qb}
C {devices/lab_pin.sym} 540 1370 0 1 {name=ltMP0F0N4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1430 0 1 {name=lbMP0F0N4 sig_type=std_logic lab=f0_n4}
C {devices/lab_pin.sym} 540 1400 0 1 {name=lsMP0F0N4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1400 0 0 {name=MP1F0N4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 1400 0 0 {name=lgMP1F0N4 sig_type=std_logic lab=f0_n3}
C {devices/lab_pin.sym} 800 1370 0 1 {name=ltMP1F0N4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1430 0 1 {name=lbMP1F0N4 sig_type=std_logic lab=f0_n4}
C {devices/lab_pin.sym} 800 1400 0 1 {name=lsMP1F0N4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN0F0Q
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1600 0 0 {name=lgMN0F0Q sig_type=std_logic lab=f0_qb}
C {devices/lab_pin.sym} 20 1570 0 1 {name=ltMN0F0Q sig_type=std_logic lab=f0_q}
C {devices/lab_pin.sym} 20 1630 0 1 {name=lbMN0F0Q sig_type=std_logic lab=f0q_n1}
C {devices/lab_pin.sym} 20 1600 0 1 {name=lsMN0F0Q sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MN1F0Q
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 1600 0 0 {name=lgMN1F0Q sig_type=std_logic lab=f0_n2}
C {devices/lab_pin.sym} 280 1570 0 1 {name=ltMN1F0Q sig_type=std_logic lab=f0q_n1}
C {devices/lab_pin.sym} 280 1630 0 1 {name=lbMN1F0Q sig_type=std_logic lab=f0q_n2}
C {devices/lab_pin.sym} 280 1600 0 1 {name=lsMN1F0Q sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MN2F0Q
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1600 0 0 {name=lgMN2F0Q sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 540 1570 0 1 {name=ltMN2F0Q sig_type=std_logic lab=f0q_n2}
C {devices/lab_pin.sym} 540 1630 0 1 {name=lbMN2F0Q sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1600 0 1 {name=lsMN2F0Q sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1600 0 0 {name=MP0F0Q
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 1600 0 0 {name=lgMP0F0Q sig_type=std_logic lab=f0_qb}
C {devices/lab_pin.sym} 800 1570 0 1 {name=ltMP0F0Q sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1630 0 1 {name=lbMP0F0Q sig_type=std_logic lab=f0_q}
C {devices/lab_pin.sym} 800 1600 0 1 {name=lsMP0F0Q sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1600 0 0 {name=MP1F0Q
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=lgMP1F0Q sig_type=std_logic lab=f0_n2}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=ltMP1F0Q sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=lbMP1F0Q sig_type=std_logic lab=f0_q}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=lsMP1F0Q sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1600 0 0 {name=MP2F0Q
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=lgMP2F0Q sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=ltMP2F0Q sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=lbMP2F0Q sig_type=std_logic lab=f0_q}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=lsMP2F0Q sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN0F0QB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1800 0 0 {name=lgMN0F0QB sig_type=std_logic lab=f0_q}
C {devices/lab_pin.sym} 20 1770 0 1 {name=ltMN0F0QB sig_type=std_logic lab=f0_qb}
C {devices/lab_pin.sym} 20 1830 0 1 {name=lbMN0F0QB sig_type=std_logic lab=f0qb_n1}
C {devices/lab_pin.sym} 20 1800 0 1 {name=lsMN0F0QB sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MN1F0QB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 1800 0 0 {name=lgMN1F0QB sig_type=std_logic lab=f0_n3}
C {devices/lab_pin.sym} 280 1770 0 1 {name=ltMN1F0QB sig_type=std_logic lab=f0qb_n1}
C {devices/lab_pin.sym} 280 1830 0 1 {name=lbMN1F0QB sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1800 0 1 {name=lsMN1F0QB sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MP0F0QB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1800 0 0 {name=lgMP0F0QB sig_type=std_logic lab=f0_q}
C {devices/lab_pin.sym} 540 1770 0 1 {name=ltMP0F0QB sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1830 0 1 {name=lbMP0F0QB sig_type=std_logic lab=f0_qb}
C {devices/lab_pin.sym} 540 1800 0 1 {name=lsMP0F0QB sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1800 0 0 {name=MP1F0QB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 1800 0 0 {name=lgMP1F0QB sig_type=std_logic lab=f0_n3}
C {devices/lab_pin.sym} 800 1770 0 1 {name=ltMP1F0QB sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1830 0 1 {name=lbMP1F0QB sig_type=std_logic lab=f0_qb}
C {devices/lab_pin.sym} 800 1800 0 1 {name=lsMP1F0QB sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNIC0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2000 0 0 {name=lgMNIC0 sig_type=std_logic lab=f0_q}
C {devices/lab_pin.sym} 20 1970 0 1 {name=ltMNIC0 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 20 2030 0 1 {name=lbMNIC0 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=lsMNIC0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2000 0 0 {name=MPIC0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 2000 0 0 {name=lgMPIC0 sig_type=std_logic lab=f0_q}
C {devices/lab_pin.sym} 280 1970 0 1 {name=ltMPIC0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 2030 0 1 {name=lbMPIC0 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 280 2000 0 1 {name=lsMPIC0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNIC1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2200 0 0 {name=lgMNIC1 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 20 2170 0 1 {name=ltMNIC1 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 2230 0 1 {name=lbMNIC1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=lsMNIC1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2200 0 0 {name=MPIC1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 2200 0 0 {name=lgMPIC1 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 280 2170 0 1 {name=ltMPIC1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 2230 0 1 {name=lbMPIC1 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 280 2200 0 1 {name=lsMPIC1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN0IL1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2400 0 0 {name=lgMN0IL1 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 2370 0 1 {name=ltMN0IL1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 2430 0 1 {name=lbMN0IL1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 1 {name=lsMN0IL1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=MN1IL1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 2400 0 0 {name=lgMN1IL1 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 280 2370 0 1 {name=ltMN1IL1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 280 2430 0 1 {name=lbMN1IL1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2400 0 1 {name=lsMN1IL1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=MP0IL1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 2400 0 0 {name=lgMP0IL1 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 540 2370 0 1 {name=ltMP0IL1 sig_type=std_logic lab=il1_p1}
C {devices/lab_pin.sym} 540 2430 0 1 {name=lbMP0IL1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 540 2400 0 1 {name=lsMP0IL1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2400 0 0 {name=MP1IL1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 2400 0 0 {name=lgMP1IL1 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 800 2370 0 1 {name=ltMP1IL1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 2430 0 1 {name=lbMP1IL1 sig_type=std_logic lab=il1_p1}
C {devices/lab_pin.sym} 800 2400 0 1 {name=lsMP1IL1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MN0IL2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2600 0 0 {name=lgMN0IL2 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 2570 0 1 {name=ltMN0IL2 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 2630 0 1 {name=lbMN0IL2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2600 0 1 {name=lsMN0IL2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=MN1IL2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 2600 0 0 {name=lgMN1IL2 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 280 2570 0 1 {name=ltMN1IL2 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 280 2630 0 1 {name=lbMN1IL2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2600 0 1 {name=lsMN1IL2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2600 0 0 {name=MP0IL2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 2600 0 0 {name=lgMP0IL2 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 540 2570 0 1 {name=ltMP0IL2 sig_type=std_logic lab=il2_p1}
C {devices/lab_pin.sym} 540 2630 0 1 {name=lbMP0IL2 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 540 2600 0 1 {name=lsMP0IL2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2600 0 0 {name=MP1IL2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 2600 0 0 {name=lgMP1IL2 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 800 2570 0 1 {name=ltMP1IL2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 2630 0 1 {name=lbMP1IL2 sig_type=std_logic lab=il2_p1}
C {devices/lab_pin.sym} 800 2600 0 1 {name=lsMP1IL2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MNIA1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2800 0 0 {name=lgMNIA1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 2770 0 1 {name=ltMNIA1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 2830 0 1 {name=lbMNIA1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2800 0 1 {name=lsMNIA1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2800 0 0 {name=MPIA1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 2800 0 0 {name=lgMPIA1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 280 2770 0 1 {name=ltMPIA1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 2830 0 1 {name=lbMPIA1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 280 2800 0 1 {name=lsMPIA1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNIPH1
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 3000 0 0 {name=lgMNIPH1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 2970 0 1 {name=ltMNIPH1 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 3030 0 1 {name=lbMNIPH1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3000 0 1 {name=lsMNIPH1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3000 0 0 {name=MPIPH1
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 3000 0 0 {name=lgMPIPH1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 280 2970 0 1 {name=ltMPIPH1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 3030 0 1 {name=lbMPIPH1 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 280 3000 0 1 {name=lsMPIPH1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MNIB1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 3200 0 0 {name=lgMNIB1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 3170 0 1 {name=ltMNIB1 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 20 3230 0 1 {name=lbMNIB1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3200 0 1 {name=lsMNIB1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3200 0 0 {name=MPIB1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 3200 0 0 {name=lgMPIB1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 280 3170 0 1 {name=ltMPIB1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 3230 0 1 {name=lbMPIB1 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 280 3200 0 1 {name=lsMPIB1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MNIPH1B
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 3400 0 0 {name=lgMNIPH1B sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 20 3370 0 1 {name=ltMNIPH1B sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 20 3430 0 1 {name=lbMNIPH1B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3400 0 1 {name=lsMNIPH1B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3400 0 0 {name=MPIPH1B
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 3400 0 0 {name=lgMPIPH1B sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 280 3370 0 1 {name=ltMPIPH1B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 3430 0 1 {name=lbMPIPH1B sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 280 3400 0 1 {name=lsMPIPH1B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20200 0 0 {name=MNID1_0A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 20200 0 0 {name=lgMNID1_0A sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 20170 0 1 {name=ltMNID1_0A sig_type=std_logic lab=t1_0}
C {devices/lab_pin.sym} 20 20230 0 1 {name=lbMNID1_0A sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 20200 0 1 {name=lsMNID1_0A sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 20200 0 0 {name=MPID1_0A
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 20200 0 0 {name=lgMPID1_0A sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 280 20170 0 1 {name=ltMPID1_0A sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 20230 0 1 {name=lbMPID1_0A sig_type=std_logic lab=t1_0}
C {devices/lab_pin.sym} 280 20200 0 1 {name=lsMPID1_0A sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 20200 0 0 {name=MNID1_0B
l=0.7u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 20200 0 0 {name=lgMNID1_0B sig_type=std_logic lab=t1_0}
C {devices/lab_pin.sym} 540 20170 0 1 {name=ltMNID1_0B sig_type=std_logic lab=t1_0o}
C {devices/lab_pin.sym} 540 20230 0 1 {name=lbMNID1_0B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 20200 0 1 {name=lsMNID1_0B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 20200 0 0 {name=MPID1_0B
l=0.7u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 20200 0 0 {name=lgMPID1_0B sig_type=std_logic lab=t1_0}
C {devices/lab_pin.sym} 800 20170 0 1 {name=ltMPID1_0B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 20230 0 1 {name=lbMPID1_0B sig_type=std_logic lab=t1_0o}
C {devices/lab_pin.sym} 800 20200 0 1 {name=lsMPID1_0B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 20200 0 0 {name=MNID1_1A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 20200 0 0 {name=lgMNID1_1A sig_type=std_logic lab=t1_0o}
C {devices/lab_pin.sym} 1060 20170 0 1 {name=ltMNID1_1A sig_type=std_logic lab=t1_1}
C {devices/lab_pin.sym} 1060 20230 0 1 {name=lbMNID1_1A sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 20200 0 1 {name=lsMNID1_1A sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 20200 0 0 {name=MPID1_1A
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 20200 0 0 {name=lgMPID1_1A sig_type=std_logic lab=t1_0o}
C {devices/lab_pin.sym} 1320 20170 0 1 {name=ltMPID1_1A sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 20230 0 1 {name=lbMPID1_1A sig_type=std_logic lab=t1_1}
C {devices/lab_pin.sym} 1320 20200 0 1 {name=lsMPID1_1A sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 20200 0 0 {name=MNID1_1B
l=0.7u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 20200 0 0 {name=lgMNID1_1B sig_type=std_logic lab=t1_1}
C {devices/lab_pin.sym} 1580 20170 0 1 {name=ltMNID1_1B sig_type=std_logic lab=t1_1o}
C {devices/lab_pin.sym} 1580 20230 0 1 {name=lbMNID1_1B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 20200 0 1 {name=lsMNID1_1B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 20200 0 0 {name=MPID1_1B
l=0.7u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 20200 0 0 {name=lgMPID1_1B sig_type=std_logic lab=t1_1}
C {devices/lab_pin.sym} 1840 20170 0 1 {name=ltMPID1_1B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 20230 0 1 {name=lbMPID1_1B sig_type=std_logic lab=t1_1o}
C {devices/lab_pin.sym} 1840 20200 0 1 {name=lsMPID1_1B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 20200 0 0 {name=MNID1_2A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 20200 0 0 {name=lgMNID1_2A sig_type=std_logic lab=t1_1o}
C {devices/lab_pin.sym} 2100 20170 0 1 {name=ltMNID1_2A sig_type=std_logic lab=t1_2}
C {devices/lab_pin.sym} 2100 20230 0 1 {name=lbMNID1_2A sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 20200 0 1 {name=lsMNID1_2A sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 20200 0 0 {name=MPID1_2A
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 20200 0 0 {name=lgMPID1_2A sig_type=std_logic lab=t1_1o}
C {devices/lab_pin.sym} 2360 20170 0 1 {name=ltMPID1_2A sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 20230 0 1 {name=lbMPID1_2A sig_type=std_logic lab=t1_2}
C {devices/lab_pin.sym} 2360 20200 0 1 {name=lsMPID1_2A sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 20200 0 0 {name=MNID1_2B
l=0.7u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 20200 0 0 {name=lgMNID1_2B sig_type=std_logic lab=t1_2}
C {devices/lab_pin.sym} 2620 20170 0 1 {name=ltMNID1_2B sig_type=std_logic lab=t1_2o}
C {devices/lab_pin.sym} 2620 20230 0 1 {name=lbMNID1_2B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 20200 0 1 {name=lsMNID1_2B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 20200 0 0 {name=MPID1_2B
l=0.7u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 20200 0 0 {name=lgMPID1_2B sig_type=std_logic lab=t1_2}
C {devices/lab_pin.sym} 2880 20170 0 1 {name=ltMPID1_2B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 20230 0 1 {name=lbMPID1_2B sig_type=std_logic lab=t1_2o}
C {devices/lab_pin.sym} 2880 20200 0 1 {name=lsMPID1_2B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 20200 0 0 {name=MNID1_3A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3100 20200 0 0 {name=lgMNID1_3A sig_type=std_logic lab=t1_2o}
C {devices/lab_pin.sym} 3140 20170 0 1 {name=ltMNID1_3A sig_type=std_logic lab=t1_3}
C {devices/lab_pin.sym} 3140 20230 0 1 {name=lbMNID1_3A sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3140 20200 0 1 {name=lsMNID1_3A sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 20200 0 0 {name=MPID1_3A
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 20200 0 0 {name=lgMPID1_3A sig_type=std_logic lab=t1_2o}
C {devices/lab_pin.sym} 3400 20170 0 1 {name=ltMPID1_3A sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3400 20230 0 1 {name=lbMPID1_3A sig_type=std_logic lab=t1_3}
C {devices/lab_pin.sym} 3400 20200 0 1 {name=lsMPID1_3A sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 20200 0 0 {name=MNID1_3B
l=0.7u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 20200 0 0 {name=lgMNID1_3B sig_type=std_logic lab=t1_3}
C {devices/lab_pin.sym} 3660 20170 0 1 {name=ltMNID1_3B sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3660 20230 0 1 {name=lbMNID1_3B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 20200 0 1 {name=lsMNID1_3B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 20200 0 0 {name=MPID1_3B
l=0.7u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 20200 0 0 {name=lgMPID1_3B sig_type=std_logic lab=t1_3}
C {devices/lab_pin.sym} 3920 20170 0 1 {name=ltMPID1_3B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3920 20230 0 1 {name=lbMPID1_3B sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3920 20200 0 1 {name=lsMPID1_3B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MNIA2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 3600 0 0 {name=lgMNIA2 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 3570 0 1 {name=ltMNIA2 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 20 3630 0 1 {name=lbMNIA2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3600 0 1 {name=lsMNIA2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3600 0 0 {name=MPIA2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 3600 0 0 {name=lgMPIA2 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 280 3570 0 1 {name=ltMPIA2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 3630 0 1 {name=lbMPIA2 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 280 3600 0 1 {name=lsMPIA2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MNIPH2
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 3800 0 0 {name=lgMNIPH2 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 20 3770 0 1 {name=ltMNIPH2 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 3830 0 1 {name=lbMNIPH2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3800 0 1 {name=lsMNIPH2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3800 0 0 {name=MPIPH2
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 3800 0 0 {name=lgMPIPH2 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 280 3770 0 1 {name=ltMPIPH2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 3830 0 1 {name=lbMPIPH2 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 280 3800 0 1 {name=lsMPIPH2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MNIB2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 4000 0 0 {name=lgMNIB2 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 20 3970 0 1 {name=ltMNIB2 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 20 4030 0 1 {name=lbMNIB2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 4000 0 1 {name=lsMNIB2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4000 0 0 {name=MPIB2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 4000 0 0 {name=lgMPIB2 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 280 3970 0 1 {name=ltMPIB2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 4030 0 1 {name=lbMPIB2 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 280 4000 0 1 {name=lsMPIB2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MNIPH2B
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 4200 0 0 {name=lgMNIPH2B sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 20 4170 0 1 {name=ltMNIPH2B sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 20 4230 0 1 {name=lbMNIPH2B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 4200 0 1 {name=lsMNIPH2B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4200 0 0 {name=MPIPH2B
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 4200 0 0 {name=lgMPIPH2B sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 280 4170 0 1 {name=ltMPIPH2B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 4230 0 1 {name=lbMPIPH2B sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 280 4200 0 1 {name=lsMPIPH2B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20400 0 0 {name=MNID2_0A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 20400 0 0 {name=lgMNID2_0A sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 20370 0 1 {name=ltMNID2_0A sig_type=std_logic lab=t2_0}
C {devices/lab_pin.sym} 20 20430 0 1 {name=lbMNID2_0A sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 20400 0 1 {name=lsMNID2_0A sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 20400 0 0 {name=MPID2_0A
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 20400 0 0 {name=lgMPID2_0A sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 280 20370 0 1 {name=ltMPID2_0A sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 20430 0 1 {name=lbMPID2_0A sig_type=std_logic lab=t2_0}
C {devices/lab_pin.sym} 280 20400 0 1 {name=lsMPID2_0A sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 20400 0 0 {name=MNID2_0B
l=0.7u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 20400 0 0 {name=lgMNID2_0B sig_type=std_logic lab=t2_0}
C {devices/lab_pin.sym} 540 20370 0 1 {name=ltMNID2_0B sig_type=std_logic lab=t2_0o}
C {devices/lab_pin.sym} 540 20430 0 1 {name=lbMNID2_0B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 20400 0 1 {name=lsMNID2_0B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 20400 0 0 {name=MPID2_0B
l=0.7u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 20400 0 0 {name=lgMPID2_0B sig_type=std_logic lab=t2_0}
C {devices/lab_pin.sym} 800 20370 0 1 {name=ltMPID2_0B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 20430 0 1 {name=lbMPID2_0B sig_type=std_logic lab=t2_0o}
C {devices/lab_pin.sym} 800 20400 0 1 {name=lsMPID2_0B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 20400 0 0 {name=MNID2_1A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 20400 0 0 {name=lgMNID2_1A sig_type=std_logic lab=t2_0o}
C {devices/lab_pin.sym} 1060 20370 0 1 {name=ltMNID2_1A sig_type=std_logic lab=t2_1}
C {devices/lab_pin.sym} 1060 20430 0 1 {name=lbMNID2_1A sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 20400 0 1 {name=lsMNID2_1A sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 20400 0 0 {name=MPID2_1A
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 20400 0 0 {name=lgMPID2_1A sig_type=std_logic lab=t2_0o}
C {devices/lab_pin.sym} 1320 20370 0 1 {name=ltMPID2_1A sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 20430 0 1 {name=lbMPID2_1A sig_type=std_logic lab=t2_1}
C {devices/lab_pin.sym} 1320 20400 0 1 {name=lsMPID2_1A sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 20400 0 0 {name=MNID2_1B
l=0.7u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 20400 0 0 {name=lgMNID2_1B sig_type=std_logic lab=t2_1}
C {devices/lab_pin.sym} 1580 20370 0 1 {name=ltMNID2_1B sig_type=std_logic lab=t2_1o}
C {devices/lab_pin.sym} 1580 20430 0 1 {name=lbMNID2_1B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 20400 0 1 {name=lsMNID2_1B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 20400 0 0 {name=MPID2_1B
l=0.7u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 20400 0 0 {name=lgMPID2_1B sig_type=std_logic lab=t2_1}
C {devices/lab_pin.sym} 1840 20370 0 1 {name=ltMPID2_1B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 20430 0 1 {name=lbMPID2_1B sig_type=std_logic lab=t2_1o}
C {devices/lab_pin.sym} 1840 20400 0 1 {name=lsMPID2_1B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 20400 0 0 {name=MNID2_2A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 20400 0 0 {name=lgMNID2_2A sig_type=std_logic lab=t2_1o}
C {devices/lab_pin.sym} 2100 20370 0 1 {name=ltMNID2_2A sig_type=std_logic lab=t2_2}
C {devices/lab_pin.sym} 2100 20430 0 1 {name=lbMNID2_2A sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 20400 0 1 {name=lsMNID2_2A sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 20400 0 0 {name=MPID2_2A
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 20400 0 0 {name=lgMPID2_2A sig_type=std_logic lab=t2_1o}
C {devices/lab_pin.sym} 2360 20370 0 1 {name=ltMPID2_2A sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 20430 0 1 {name=lbMPID2_2A sig_type=std_logic lab=t2_2}
C {devices/lab_pin.sym} 2360 20400 0 1 {name=lsMPID2_2A sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 20400 0 0 {name=MNID2_2B
l=0.7u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 20400 0 0 {name=lgMNID2_2B sig_type=std_logic lab=t2_2}
C {devices/lab_pin.sym} 2620 20370 0 1 {name=ltMNID2_2B sig_type=std_logic lab=t2_2o}
C {devices/lab_pin.sym} 2620 20430 0 1 {name=lbMNID2_2B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 20400 0 1 {name=lsMNID2_2B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 20400 0 0 {name=MPID2_2B
l=0.7u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 20400 0 0 {name=lgMPID2_2B sig_type=std_logic lab=t2_2}
C {devices/lab_pin.sym} 2880 20370 0 1 {name=ltMPID2_2B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 20430 0 1 {name=lbMPID2_2B sig_type=std_logic lab=t2_2o}
C {devices/lab_pin.sym} 2880 20400 0 1 {name=lsMPID2_2B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 20400 0 0 {name=MNID2_3A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3100 20400 0 0 {name=lgMNID2_3A sig_type=std_logic lab=t2_2o}
C {devices/lab_pin.sym} 3140 20370 0 1 {name=ltMNID2_3A sig_type=std_logic lab=t2_3}
C {devices/lab_pin.sym} 3140 20430 0 1 {name=lbMNID2_3A sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3140 20400 0 1 {name=lsMNID2_3A sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 20400 0 0 {name=MPID2_3A
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 20400 0 0 {name=lgMPID2_3A sig_type=std_logic lab=t2_2o}
C {devices/lab_pin.sym} 3400 20370 0 1 {name=ltMPID2_3A sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3400 20430 0 1 {name=lbMPID2_3A sig_type=std_logic lab=t2_3}
C {devices/lab_pin.sym} 3400 20400 0 1 {name=lsMPID2_3A sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 20400 0 0 {name=MNID2_3B
l=0.7u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 20400 0 0 {name=lgMNID2_3B sig_type=std_logic lab=t2_3}
C {devices/lab_pin.sym} 3660 20370 0 1 {name=ltMNID2_3B sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3660 20430 0 1 {name=lbMNID2_3B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 20400 0 1 {name=lsMNID2_3B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 20400 0 0 {name=MPID2_3B
l=0.7u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 20400 0 0 {name=lgMPID2_3B sig_type=std_logic lab=t2_3}
C {devices/lab_pin.sym} 3920 20370 0 1 {name=ltMPID2_3B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3920 20430 0 1 {name=lbMPID2_3B sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3920 20400 0 1 {name=lsMPID2_3B sig_type=std_logic lab=VDD}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -300 80 0 1 {name=p3 lab=PH1}
C {devices/opin.sym} -300 120 0 1 {name=p4 lab=PH1B}
C {devices/opin.sym} -300 160 0 1 {name=p5 lab=PH2}
C {devices/opin.sym} -300 200 0 1 {name=p6 lab=PH2B}
C {devices/iopin.sym} -300 240 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 280 0 1 {name=p8 lab=VSS}
