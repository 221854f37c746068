v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {The dummy ring (cmim pieces with both plates on B) and the substrate tie on VSS are in the layout only.} -450 120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -250 0 0 0 {name=C1
model=cap_cmim
w=6.0e-6
l=6.0e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -250 -30 0 0 {name=l2 sig_type=std_logic lab=C1T}
C {devices/lab_pin.sym} -250 30 0 0 {name=l3 sig_type=std_logic lab=B}
C {sg13g2_pr/cap_cmim.sym} -100 0 0 0 {name=C2A
model=cap_cmim
w=6.0e-6
l=6.0e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l4 sig_type=std_logic lab=C2T}
C {devices/lab_pin.sym} -100 30 0 0 {name=l5 sig_type=std_logic lab=B}
C {sg13g2_pr/cap_cmim.sym} 50 0 0 0 {name=C2B
model=cap_cmim
w=6.0e-6
l=6.0e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 50 -30 0 0 {name=l6 sig_type=std_logic lab=C2T}
C {devices/lab_pin.sym} 50 30 0 0 {name=l7 sig_type=std_logic lab=B}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2C
model=cap_cmim
w=6.0e-6
l=6.0e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l8 sig_type=std_logic lab=C2T}
C {devices/lab_pin.sym} 200 30 0 0 {name=l9 sig_type=std_logic lab=B}
C {devices/iopin.sym} -450 -60 0 1 {name=p1 lab=C1T}
C {devices/iopin.sym} -450 -20 0 1 {name=p2 lab=C2T}
C {devices/iopin.sym} -450 20 0 1 {name=p3 lab=B}
C {devices/iopin.sym} -450 60 0 1 {name=p4 lab=VSS}
