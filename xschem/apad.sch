v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/dpantenna.sym} -300 -150 0 0 {name=DP0
model=dpantenna
l=0.78u
w=28u
spiceprefix=X
}
C {devices/lab_pin.sym} -300 -180 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -300 -120 0 0 {name=l2 sig_type=std_logic lab=PAD}
C {sg13g2_pr/dpantenna.sym} -180 -150 0 0 {name=DP1
model=dpantenna
l=0.78u
w=28u
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l4 sig_type=std_logic lab=PAD}
C {sg13g2_pr/dantenna.sym} -300 150 0 0 {name=DN0
model=dantenna
l=0.78u
w=28u
spiceprefix=X
}
C {devices/lab_pin.sym} -300 120 0 0 {name=l5 sig_type=std_logic lab=PAD}
C {devices/lab_pin.sym} -300 180 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/dantenna.sym} -180 150 0 0 {name=DN1
model=dantenna
l=0.78u
w=28u
spiceprefix=X
}
C {devices/lab_pin.sym} -180 120 0 0 {name=l7 sig_type=std_logic lab=PAD}
C {devices/lab_pin.sym} -180 180 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 60 0 0 0 {name=R1
w=2u
l=1.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l9 sig_type=std_logic lab=PAD}
C {devices/lab_pin.sym} 60 30 0 0 {name=l10 sig_type=std_logic lab=CORE}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MG
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 100 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 70 0 1 {name=l12 sig_type=std_logic lab=CORE}
C {devices/lab_pin.sym} 320 130 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -500 -60 0 1 {name=p1 lab=PAD}
C {devices/iopin.sym} -500 -20 0 1 {name=p2 lab=CORE}
C {devices/iopin.sym} -500 -250 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -500 250 0 1 {name=p4 lab=VSS}
