v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -320 -150 -360 -150 {lab=G}
N -280 -180 -280 -200 {lab=A}
N -280 -120 -280 -100 {lab=A}
N -280 -150 -270 -150 {lab=VDD}
N -270 -150 -270 -250 {lab=VDD}
N -20 -150 -60 -150 {lab=GB}
N 20 -180 20 -200 {lab=B}
N 20 -120 20 -100 {lab=A}
N 20 -150 30 -150 {lab=VDD}
N 30 -150 30 -250 {lab=VDD}
N 280 -150 240 -150 {lab=G}
N 320 -180 320 -200 {lab=B}
N 320 -120 320 -100 {lab=B}
N 320 -150 330 -150 {lab=VDD}
N 330 -150 330 -250 {lab=VDD}
N -320 150 -360 150 {lab=GB}
N -280 120 -280 100 {lab=A}
N -280 180 -280 200 {lab=A}
N -280 150 -270 150 {lab=VSS}
N -270 150 -270 250 {lab=VSS}
N -20 150 -60 150 {lab=G}
N 20 120 20 100 {lab=A}
N 20 180 20 200 {lab=B}
N 20 150 30 150 {lab=VSS}
N 30 150 30 250 {lab=VSS}
N 280 150 240 150 {lab=GB}
N 320 120 320 100 {lab=B}
N 320 180 320 200 {lab=B}
N 320 150 330 150 {lab=VSS}
N 330 150 330 250 {lab=VSS}
N -450 -250 -270 -250 {lab=VDD}
N -270 -250 30 -250 {lab=VDD}
N 30 -250 330 -250 {lab=VDD}
N -450 250 -270 250 {lab=VSS}
N -270 250 30 250 {lab=VSS}
N 30 250 330 250 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -150 0 0 {name=MPDA
l=0.35u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -360 -150 0 0 {name=l1 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l3 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP
l=0.35u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -60 -150 0 0 {name=l4 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l6 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MPDB
l=0.35u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -150 0 0 {name=l7 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l8 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l9 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=MNDA
l=0.35u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -360 150 0 0 {name=l10 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -280 100 0 0 {name=l11 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -280 200 0 0 {name=l12 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN
l=0.35u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -60 150 0 0 {name=l13 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 100 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 200 0 0 {name=l15 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MNDB
l=0.35u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 150 0 0 {name=l16 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 320 100 0 0 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 200 0 0 {name=l18 sig_type=std_logic lab=B}
C {devices/iopin.sym} -450 -60 0 1 {name=p1 lab=A}
C {devices/iopin.sym} -450 -20 0 1 {name=p2 lab=B}
C {devices/ipin.sym} -450 20 0 0 {name=p3 lab=G}
C {devices/ipin.sym} -450 60 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} -450 -250 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -450 250 0 1 {name=p6 lab=VSS}
