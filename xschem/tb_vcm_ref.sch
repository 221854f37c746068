v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by control_tb_sch.py; edit the script, not this file.} 0 -260 0 0 0.4 0.4 {}
C {vcm_ref.sym} -400 0 0 0 {name=xref}
C {devices/lab_pin.sym} -320 0 0 1 {name=l1 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -400 -60 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -400 60 0 0 {name=l3 lab=0}
C {vcm_ref.sym} -400 400 0 0 {name=xup}
C {devices/lab_pin.sym} -320 400 0 1 {name=l4 sig_type=std_logic lab=vcmup}
C {devices/lab_pin.sym} -400 340 0 0 {name=l5 sig_type=std_logic lab=vup}
C {devices/gnd.sym} -400 460 0 0 {name=l6 lab=0}
C {tchannel.sym} 0 0 0 0 {name=xchannel0}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l7 sig_type=std_logic lab=pad0}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l8 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -120 0 0 0 {name=l9 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 120 0 0 1 {name=l10 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -120 40 0 0 {name=l11 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 120 40 0 1 {name=l12 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l13 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l14 sig_type=std_logic lab=hb0}
C {devices/lab_pin.sym} -40 100 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 40 100 0 0 {name=l16 lab=0}
C {sg13g2_pr/rppd.sym} -300 -40 0 0 {name=Rpad0
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l17 sig_type=std_logic lab=src0}
C {devices/lab_pin.sym} -300 -10 0 0 {name=l18 sig_type=std_logic lab=pad0}
C {devices/vsource.sym} -300 -300 0 0 {name=Vsrc0
value="0.1" savecurrent=false
}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l19 sig_type=std_logic lab=src0}
C {devices/gnd.sym} -300 -270 0 0 {name=l20 lab=0}
C {devices/vsource.sym} 0 600 0 0 {name=Vs0
value="pulse(0 \{vdd\} 2n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 0 570 0 0 {name=l21 sig_type=std_logic lab=s0}
C {devices/gnd.sym} 0 630 0 0 {name=l22 lab=0}
C {devices/vsource.sym} 120 600 0 0 {name=Vsb0
value="pulse(\{vdd\} 0 2n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 120 570 0 0 {name=l23 sig_type=std_logic lab=sb0}
C {devices/gnd.sym} 120 630 0 0 {name=l24 lab=0}
C {devices/vsource.sym} 240 600 0 0 {name=Vh0
value="pulse(\{vdd\} 0 1n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 240 570 0 0 {name=l25 sig_type=std_logic lab=h0}
C {devices/gnd.sym} 240 630 0 0 {name=l26 lab=0}
C {devices/vsource.sym} 360 600 0 0 {name=Vhb0
value="pulse(0 \{vdd\} 1n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 360 570 0 0 {name=l27 sig_type=std_logic lab=hb0}
C {devices/gnd.sym} 360 630 0 0 {name=l28 lab=0}
C {tchannel.sym} 600 0 0 0 {name=xchannel1}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l29 sig_type=std_logic lab=pad1}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 0 0 0 {name=l31 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l32 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 40 0 0 {name=l33 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 720 40 0 1 {name=l34 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l35 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l36 sig_type=std_logic lab=hb1}
C {devices/lab_pin.sym} 560 100 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 640 100 0 0 {name=l38 lab=0}
C {sg13g2_pr/rppd.sym} 300 -40 0 0 {name=Rpad1
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l39 sig_type=std_logic lab=src1}
C {devices/lab_pin.sym} 300 -10 0 0 {name=l40 sig_type=std_logic lab=pad1}
C {devices/vsource.sym} 300 -300 0 0 {name=Vsrc1
value="1.0" savecurrent=false
}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l41 sig_type=std_logic lab=src1}
C {devices/gnd.sym} 300 -270 0 0 {name=l42 lab=0}
C {devices/vsource.sym} 600 600 0 0 {name=Vs1
value="pulse(0 \{vdd\} 1002n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 600 570 0 0 {name=l43 sig_type=std_logic lab=s1}
C {devices/gnd.sym} 600 630 0 0 {name=l44 lab=0}
C {devices/vsource.sym} 720 600 0 0 {name=Vsb1
value="pulse(\{vdd\} 0 1002n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 720 570 0 0 {name=l45 sig_type=std_logic lab=sb1}
C {devices/gnd.sym} 720 630 0 0 {name=l46 lab=0}
C {devices/vsource.sym} 840 600 0 0 {name=Vh1
value="pulse(\{vdd\} 0 1001n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 840 570 0 0 {name=l47 sig_type=std_logic lab=h1}
C {devices/gnd.sym} 840 630 0 0 {name=l48 lab=0}
C {devices/vsource.sym} 960 600 0 0 {name=Vhb1
value="pulse(0 \{vdd\} 1001n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 960 570 0 0 {name=l49 sig_type=std_logic lab=hb1}
C {devices/gnd.sym} 960 630 0 0 {name=l50 lab=0}
C {tchannel.sym} 1200 0 0 0 {name=xchannel2}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l51 sig_type=std_logic lab=pad2}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l52 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l53 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l54 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l55 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1320 40 0 1 {name=l56 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l57 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1240 -100 0 1 {name=l58 sig_type=std_logic lab=hb2}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 1240 100 0 0 {name=l60 lab=0}
C {sg13g2_pr/rppd.sym} 900 -40 0 0 {name=Rpad2
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l61 sig_type=std_logic lab=src2}
C {devices/lab_pin.sym} 900 -10 0 0 {name=l62 sig_type=std_logic lab=pad2}
C {devices/vsource.sym} 900 -300 0 0 {name=Vsrc2
value="0.1" savecurrent=false
}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l63 sig_type=std_logic lab=src2}
C {devices/gnd.sym} 900 -270 0 0 {name=l64 lab=0}
C {devices/vsource.sym} 1200 600 0 0 {name=Vs2
value="pulse(0 \{vdd\} 2002n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l65 sig_type=std_logic lab=s2}
C {devices/gnd.sym} 1200 630 0 0 {name=l66 lab=0}
C {devices/vsource.sym} 1320 600 0 0 {name=Vsb2
value="pulse(\{vdd\} 0 2002n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l67 sig_type=std_logic lab=sb2}
C {devices/gnd.sym} 1320 630 0 0 {name=l68 lab=0}
C {devices/vsource.sym} 1440 600 0 0 {name=Vh2
value="pulse(\{vdd\} 0 2001n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l69 sig_type=std_logic lab=h2}
C {devices/gnd.sym} 1440 630 0 0 {name=l70 lab=0}
C {devices/vsource.sym} 1560 600 0 0 {name=Vhb2
value="pulse(0 \{vdd\} 2001n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 1560 570 0 0 {name=l71 sig_type=std_logic lab=hb2}
C {devices/gnd.sym} 1560 630 0 0 {name=l72 lab=0}
C {tchannel.sym} 1800 0 0 0 {name=xchannel3}
C {devices/lab_pin.sym} 1680 -40 0 0 {name=l73 sig_type=std_logic lab=pad3}
C {devices/lab_pin.sym} 1920 -40 0 1 {name=l74 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l75 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l76 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l77 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1920 40 0 1 {name=l78 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 1760 -100 0 0 {name=l79 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 1840 -100 0 1 {name=l80 sig_type=std_logic lab=hb3}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 1840 100 0 0 {name=l82 lab=0}
C {sg13g2_pr/rppd.sym} 1500 -40 0 0 {name=Rpad3
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l83 sig_type=std_logic lab=src3}
C {devices/lab_pin.sym} 1500 -10 0 0 {name=l84 sig_type=std_logic lab=pad3}
C {devices/vsource.sym} 1500 -300 0 0 {name=Vsrc3
value="1.0" savecurrent=false
}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l85 sig_type=std_logic lab=src3}
C {devices/gnd.sym} 1500 -270 0 0 {name=l86 lab=0}
C {devices/vsource.sym} 1800 600 0 0 {name=Vs3
value="pulse(0 \{vdd\} 3002n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l87 sig_type=std_logic lab=s3}
C {devices/gnd.sym} 1800 630 0 0 {name=l88 lab=0}
C {devices/vsource.sym} 1920 600 0 0 {name=Vsb3
value="pulse(\{vdd\} 0 3002n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l89 sig_type=std_logic lab=sb3}
C {devices/gnd.sym} 1920 630 0 0 {name=l90 lab=0}
C {devices/vsource.sym} 2040 600 0 0 {name=Vh3
value="pulse(\{vdd\} 0 3001n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 2040 570 0 0 {name=l91 sig_type=std_logic lab=h3}
C {devices/gnd.sym} 2040 630 0 0 {name=l92 lab=0}
C {devices/vsource.sym} 2160 600 0 0 {name=Vhb3
value="pulse(0 \{vdd\} 3001n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 2160 570 0 0 {name=l93 sig_type=std_logic lab=hb3}
C {devices/gnd.sym} 2160 630 0 0 {name=l94 lab=0}
C {devices/capa.sym} 2400 100 0 0 {name=Cout
value=1p m=1
}
C {devices/lab_pin.sym} 2400 70 0 0 {name=l95 sig_type=std_logic lab=out}
C {devices/gnd.sym} 2400 130 0 0 {name=l96 lab=0}
C {devices/vsource.sym} -700 900 0 0 {name=Vdd
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} -700 870 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 930 0 0 {name=l98 lab=0}
C {devices/vsource.sym} -580 900 0 0 {name=Vup
value="pwl(0 0 1u \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -580 870 0 0 {name=l99 sig_type=std_logic lab=vup}
C {devices/gnd.sym} -580 930 0 0 {name=l100 lab=0}
C {devices/code_shown.sym} 0 -1400 0 0 {name=NGSPICE only_toplevel=true
value=".control
tran 2n 24u 0 20n
let vcm0 = v(vcm)[0]
let vcm_error_mv = (vcm0 - v(vdd)[0] / 2) * 1000
let vcm_ratio = vcm0 / v(vdd)[0]
meas tran vcm_low min v(vcm) from=0 to=4.5u
meas tran vcm_high max v(vcm) from=0 to=4.5u
let droop_mv = max(vcm0 - vcm_low, vcm_high - vcm0) * 1000
let residual_mv = 0
meas tran vcm_end_0 find v(vcm) at=1u
let residual_mv = max(residual_mv, abs(vcm_end_0 - vcm0) * 1000)
meas tran vcm_end_1 find v(vcm) at=2u
let residual_mv = max(residual_mv, abs(vcm_end_1 - vcm0) * 1000)
meas tran vcm_end_2 find v(vcm) at=3u
let residual_mv = max(residual_mv, abs(vcm_end_2 - vcm0) * 1000)
meas tran vcm_end_3 find v(vcm) at=4u
let residual_mv = max(residual_mv, abs(vcm_end_3 - vcm0) * 1000)
let up_error = abs(v(vcmup) - v(vup) / 2)
meas tran t_settle when up_error = 1m fall=last
let settle_us = (t_settle - 1u) * 1e6
print vcm_error_mv vcm_ratio droop_mv residual_mv settle_us
.endc"}
