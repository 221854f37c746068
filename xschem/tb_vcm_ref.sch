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
C {vcm_ref.sym} -400 800 0 0 {name=xrs}
C {devices/lab_pin.sym} -320 800 0 1 {name=l7 sig_type=std_logic lab=vcmrs}
C {devices/lab_pin.sym} -400 740 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -400 860 0 0 {name=l9 lab=0}
C {tchannel.sym} 0 0 0 0 {name=xchannel0}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l10 sig_type=std_logic lab=pad0}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -120 0 0 0 {name=l12 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 120 0 0 1 {name=l13 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -120 40 0 0 {name=l14 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 120 40 0 1 {name=l15 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l16 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l17 sig_type=std_logic lab=hb0}
C {devices/lab_pin.sym} -40 100 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 40 100 0 0 {name=l19 lab=0}
C {sg13g2_pr/rppd.sym} -300 -40 0 0 {name=Rpad0
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l20 sig_type=std_logic lab=src0}
C {devices/lab_pin.sym} -300 -10 0 0 {name=l21 sig_type=std_logic lab=pad0}
C {devices/vsource.sym} -300 -300 0 0 {name=Vsrc0
value="0.1" savecurrent=false
}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l22 sig_type=std_logic lab=src0}
C {devices/gnd.sym} -300 -270 0 0 {name=l23 lab=0}
C {devices/vsource.sym} 0 600 0 0 {name=Vs0
value="pulse(0 \{vdd\} 2n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 0 570 0 0 {name=l24 sig_type=std_logic lab=s0}
C {devices/gnd.sym} 0 630 0 0 {name=l25 lab=0}
C {devices/vsource.sym} 120 600 0 0 {name=Vsb0
value="pulse(\{vdd\} 0 2n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 120 570 0 0 {name=l26 sig_type=std_logic lab=sb0}
C {devices/gnd.sym} 120 630 0 0 {name=l27 lab=0}
C {devices/vsource.sym} 240 600 0 0 {name=Vh0
value="pulse(\{vdd\} 0 1n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 240 570 0 0 {name=l28 sig_type=std_logic lab=h0}
C {devices/gnd.sym} 240 630 0 0 {name=l29 lab=0}
C {devices/vsource.sym} 360 600 0 0 {name=Vhb0
value="pulse(0 \{vdd\} 1n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 360 570 0 0 {name=l30 sig_type=std_logic lab=hb0}
C {devices/gnd.sym} 360 630 0 0 {name=l31 lab=0}
C {tchannel.sym} 600 0 0 0 {name=xchannel1}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l32 sig_type=std_logic lab=pad1}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 0 0 0 {name=l34 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 40 0 0 {name=l36 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 720 40 0 1 {name=l37 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l38 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l39 sig_type=std_logic lab=hb1}
C {devices/lab_pin.sym} 560 100 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 640 100 0 0 {name=l41 lab=0}
C {sg13g2_pr/rppd.sym} 300 -40 0 0 {name=Rpad1
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l42 sig_type=std_logic lab=src1}
C {devices/lab_pin.sym} 300 -10 0 0 {name=l43 sig_type=std_logic lab=pad1}
C {devices/vsource.sym} 300 -300 0 0 {name=Vsrc1
value="1.0" savecurrent=false
}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l44 sig_type=std_logic lab=src1}
C {devices/gnd.sym} 300 -270 0 0 {name=l45 lab=0}
C {devices/vsource.sym} 600 600 0 0 {name=Vs1
value="pulse(0 \{vdd\} 1002n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 600 570 0 0 {name=l46 sig_type=std_logic lab=s1}
C {devices/gnd.sym} 600 630 0 0 {name=l47 lab=0}
C {devices/vsource.sym} 720 600 0 0 {name=Vsb1
value="pulse(\{vdd\} 0 1002n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 720 570 0 0 {name=l48 sig_type=std_logic lab=sb1}
C {devices/gnd.sym} 720 630 0 0 {name=l49 lab=0}
C {devices/vsource.sym} 840 600 0 0 {name=Vh1
value="pulse(\{vdd\} 0 1001n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 840 570 0 0 {name=l50 sig_type=std_logic lab=h1}
C {devices/gnd.sym} 840 630 0 0 {name=l51 lab=0}
C {devices/vsource.sym} 960 600 0 0 {name=Vhb1
value="pulse(0 \{vdd\} 1001n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 960 570 0 0 {name=l52 sig_type=std_logic lab=hb1}
C {devices/gnd.sym} 960 630 0 0 {name=l53 lab=0}
C {tchannel.sym} 1200 0 0 0 {name=xchannel2}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l54 sig_type=std_logic lab=pad2}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l55 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l56 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l57 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l58 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1320 40 0 1 {name=l59 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l60 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1240 -100 0 1 {name=l61 sig_type=std_logic lab=hb2}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 1240 100 0 0 {name=l63 lab=0}
C {sg13g2_pr/rppd.sym} 900 -40 0 0 {name=Rpad2
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l64 sig_type=std_logic lab=src2}
C {devices/lab_pin.sym} 900 -10 0 0 {name=l65 sig_type=std_logic lab=pad2}
C {devices/vsource.sym} 900 -300 0 0 {name=Vsrc2
value="0.1" savecurrent=false
}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l66 sig_type=std_logic lab=src2}
C {devices/gnd.sym} 900 -270 0 0 {name=l67 lab=0}
C {devices/vsource.sym} 1200 600 0 0 {name=Vs2
value="pulse(0 \{vdd\} 2002n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l68 sig_type=std_logic lab=s2}
C {devices/gnd.sym} 1200 630 0 0 {name=l69 lab=0}
C {devices/vsource.sym} 1320 600 0 0 {name=Vsb2
value="pulse(\{vdd\} 0 2002n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l70 sig_type=std_logic lab=sb2}
C {devices/gnd.sym} 1320 630 0 0 {name=l71 lab=0}
C {devices/vsource.sym} 1440 600 0 0 {name=Vh2
value="pulse(\{vdd\} 0 2001n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l72 sig_type=std_logic lab=h2}
C {devices/gnd.sym} 1440 630 0 0 {name=l73 lab=0}
C {devices/vsource.sym} 1560 600 0 0 {name=Vhb2
value="pulse(0 \{vdd\} 2001n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 1560 570 0 0 {name=l74 sig_type=std_logic lab=hb2}
C {devices/gnd.sym} 1560 630 0 0 {name=l75 lab=0}
C {tchannel.sym} 1800 0 0 0 {name=xchannel3}
C {devices/lab_pin.sym} 1680 -40 0 0 {name=l76 sig_type=std_logic lab=pad3}
C {devices/lab_pin.sym} 1920 -40 0 1 {name=l77 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l78 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l79 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l80 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1920 40 0 1 {name=l81 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 1760 -100 0 0 {name=l82 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 1840 -100 0 1 {name=l83 sig_type=std_logic lab=hb3}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 1840 100 0 0 {name=l85 lab=0}
C {sg13g2_pr/rppd.sym} 1500 -40 0 0 {name=Rpad3
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l86 sig_type=std_logic lab=src3}
C {devices/lab_pin.sym} 1500 -10 0 0 {name=l87 sig_type=std_logic lab=pad3}
C {devices/vsource.sym} 1500 -300 0 0 {name=Vsrc3
value="1.0" savecurrent=false
}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l88 sig_type=std_logic lab=src3}
C {devices/gnd.sym} 1500 -270 0 0 {name=l89 lab=0}
C {devices/vsource.sym} 1800 600 0 0 {name=Vs3
value="pulse(0 \{vdd\} 3002n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l90 sig_type=std_logic lab=s3}
C {devices/gnd.sym} 1800 630 0 0 {name=l91 lab=0}
C {devices/vsource.sym} 1920 600 0 0 {name=Vsb3
value="pulse(\{vdd\} 0 3002n 100p 100p 500n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l92 sig_type=std_logic lab=sb3}
C {devices/gnd.sym} 1920 630 0 0 {name=l93 lab=0}
C {devices/vsource.sym} 2040 600 0 0 {name=Vh3
value="pulse(\{vdd\} 0 3001n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 2040 570 0 0 {name=l94 sig_type=std_logic lab=h3}
C {devices/gnd.sym} 2040 630 0 0 {name=l95 lab=0}
C {devices/vsource.sym} 2160 600 0 0 {name=Vhb3
value="pulse(0 \{vdd\} 3001n 100p 100p 502n 100u)" savecurrent=false
}
C {devices/lab_pin.sym} 2160 570 0 0 {name=l96 sig_type=std_logic lab=hb3}
C {devices/gnd.sym} 2160 630 0 0 {name=l97 lab=0}
C {devices/capa.sym} 2400 100 0 0 {name=Cout
value=1p m=1
}
C {devices/lab_pin.sym} 2400 70 0 0 {name=l98 sig_type=std_logic lab=out}
C {devices/gnd.sym} 2400 130 0 0 {name=l99 lab=0}
C {devices/vsource.sym} -700 900 0 0 {name=Vdd
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} -700 870 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 930 0 0 {name=l101 lab=0}
C {devices/vsource.sym} -580 900 0 0 {name=Vup
value="pwl(0 0 1u \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -580 870 0 0 {name=l102 sig_type=std_logic lab=vup}
C {devices/gnd.sym} -580 930 0 0 {name=l103 lab=0}
C {devices/code_shown.sym} 0 -1400 0 0 {name=NGSPICE only_toplevel=true
value="* 1 uA INTO A THIRD COPY GIVES THE SOURCE RESISTANCE
Irs 0 vcmrs 1u
.control
tran 2n 24u 0 20n
let vcm0 = v(vcm)[0]
let source_kohm = (v(vcmrs)[0] - vcm0) * 1e3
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
print vcm_error_mv vcm_ratio source_kohm droop_mv residual_mv settle_us
.endc"}
