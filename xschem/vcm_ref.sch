v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by vcm_ref_sch.py from lonbar.blocks.vcm_ref; edit the generator, not this file.} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 -150 0 0 {name=RA0
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l2 sig_type=std_logic lab=a1}
C {sg13g2_pr/rhigh.sym} 120 -150 0 0 {name=RA1
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l3 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l4 sig_type=std_logic lab=a2}
C {sg13g2_pr/rhigh.sym} 240 -150 0 0 {name=RA2
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -180 0 0 {name=l5 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 240 -120 0 0 {name=l6 sig_type=std_logic lab=a3}
C {sg13g2_pr/rhigh.sym} 360 -150 0 0 {name=RA3
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -180 0 0 {name=l7 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l8 sig_type=std_logic lab=a4}
C {sg13g2_pr/rhigh.sym} 480 -150 0 0 {name=RA4
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l9 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l10 sig_type=std_logic lab=a5}
C {sg13g2_pr/rhigh.sym} 600 -150 0 0 {name=RA5
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l11 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l12 sig_type=std_logic lab=a6}
C {sg13g2_pr/rhigh.sym} 720 -150 0 0 {name=RA6
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l13 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l14 sig_type=std_logic lab=a7}
C {sg13g2_pr/rhigh.sym} 840 -150 0 0 {name=RA7
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -180 0 0 {name=l15 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 840 -120 0 0 {name=l16 sig_type=std_logic lab=VCM}
C {sg13g2_pr/rhigh.sym} 0 50 0 0 {name=RB0
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 0 20 0 0 {name=l17 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 0 80 0 0 {name=l18 sig_type=std_logic lab=b1}
C {sg13g2_pr/rhigh.sym} 120 50 0 0 {name=RB1
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 120 20 0 0 {name=l19 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 120 80 0 0 {name=l20 sig_type=std_logic lab=b2}
C {sg13g2_pr/rhigh.sym} 240 50 0 0 {name=RB2
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 240 20 0 0 {name=l21 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 240 80 0 0 {name=l22 sig_type=std_logic lab=b3}
C {sg13g2_pr/rhigh.sym} 360 50 0 0 {name=RB3
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 360 20 0 0 {name=l23 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 360 80 0 0 {name=l24 sig_type=std_logic lab=b4}
C {sg13g2_pr/rhigh.sym} 480 50 0 0 {name=RB4
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 480 20 0 0 {name=l25 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 480 80 0 0 {name=l26 sig_type=std_logic lab=b5}
C {sg13g2_pr/rhigh.sym} 600 50 0 0 {name=RB5
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 600 20 0 0 {name=l27 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 600 80 0 0 {name=l28 sig_type=std_logic lab=b6}
C {sg13g2_pr/rhigh.sym} 720 50 0 0 {name=RB6
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 720 20 0 0 {name=l29 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 720 80 0 0 {name=l30 sig_type=std_logic lab=b7}
C {sg13g2_pr/rhigh.sym} 840 50 0 0 {name=RB7
model=rhigh
w=1u
l=10u
body=VSS
b=0
spiceprefix=X
}
C {devices/lab_pin.sym} 840 20 0 0 {name=l31 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 840 80 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C0
model=cap_cmim
w=75u
l=75u
spiceprefix=X
}
C {devices/lab_pin.sym} 0 220 0 0 {name=l33 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 0 280 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 250 0 0 {name=C1
model=cap_cmim
w=75u
l=75u
spiceprefix=X
}
C {devices/lab_pin.sym} 120 220 0 0 {name=l35 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 120 280 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 250 0 0 {name=C2
model=cap_cmim
w=75u
l=75u
spiceprefix=X
}
C {devices/lab_pin.sym} 240 220 0 0 {name=l37 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 240 280 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 0 0 1 {name=p1 lab=VCM}
C {devices/iopin.sym} -300 40 0 1 {name=p2 lab=VDD}
C {devices/iopin.sym} -300 80 0 1 {name=p3 lab=VSS}
