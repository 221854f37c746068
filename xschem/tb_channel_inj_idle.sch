v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by channel_tb_sch.py; edit the script, not this file.} 0 -260 0 0 0.4 0.4 {}
C {tchannel.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l1 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -120 0 0 0 {name=l3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -120 40 0 0 {name=l5 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 120 40 0 1 {name=l6 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l7 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l8 sig_type=std_logic lab=hb0}
C {devices/lab_pin.sym} -40 100 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 40 100 0 0 {name=l10 lab=0}
C {sg13g2_pr/rppd.sym} -300 -40 0 0 {name=Rpad
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l11 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} -300 -10 0 0 {name=l12 sig_type=std_logic lab=pad}
C {devices/vsource.sym} -700 600 0 0 {name=Vdd
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} -700 570 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 630 0 0 {name=l14 lab=0}
C {devices/vsource.sym} -580 600 0 0 {name=Vcm
value="\{vdd/2\}" savecurrent=false
}
C {devices/lab_pin.sym} -580 570 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} -580 630 0 0 {name=l16 lab=0}
C {devices/capa.sym} 300 100 0 0 {name=Cout
value=1p m=1
}
C {devices/lab_pin.sym} 300 70 0 0 {name=l17 sig_type=std_logic lab=out}
C {devices/gnd.sym} 300 130 0 0 {name=l18 lab=0}
C {devices/vsource.sym} -460 600 0 0 {name=Vs0
value="pwl(0n \{vdd\} 1n \{vdd\} 1.1n 0 7.5n 0 7.6n \{vdd\} 10n \{vdd\} 10.1n 0 16.5n 0 16.6n \{vdd\} 19n \{vdd\} 19.1n 0)" savecurrent=false
}
C {devices/lab_pin.sym} -460 570 0 0 {name=l19 sig_type=std_logic lab=s0}
C {devices/gnd.sym} -460 630 0 0 {name=l20 lab=0}
C {devices/vsource.sym} -340 600 0 0 {name=Vsb0
value="pwl(0n 0 1n 0 1.1n \{vdd\} 7.5n \{vdd\} 7.6n 0 10n 0 10.1n \{vdd\} 16.5n \{vdd\} 16.6n 0 19n 0 19.1n \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -340 570 0 0 {name=l21 sig_type=std_logic lab=sb0}
C {devices/gnd.sym} -340 630 0 0 {name=l22 lab=0}
C {devices/vsource.sym} -220 600 0 0 {name=Vh0
value="pwl(0n 0 1.5n 0 1.6n \{vdd\} 7n \{vdd\} 7.1n 0 10.5n 0 10.6n \{vdd\} 16n \{vdd\} 16.1n 0 19.5n 0 19.6n \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -220 570 0 0 {name=l23 sig_type=std_logic lab=h0}
C {devices/gnd.sym} -220 630 0 0 {name=l24 lab=0}
C {devices/vsource.sym} -100 600 0 0 {name=Vhb0
value="pwl(0n \{vdd\} 1.5n \{vdd\} 1.6n 0 7n 0 7.1n \{vdd\} 10.5n \{vdd\} 10.6n 0 16n 0 16.1n \{vdd\} 19.5n \{vdd\} 19.6n 0)" savecurrent=false
}
C {devices/lab_pin.sym} -100 570 0 0 {name=l25 sig_type=std_logic lab=hb0}
C {devices/gnd.sym} -100 630 0 0 {name=l26 lab=0}
C {devices/vsource.sym} 20 600 0 0 {name=Vin0
value="pwl(0n 0.1 7.7n 0.1 7.8n 0.55 16.7n 0.55 16.8n 1)" savecurrent=false
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l27 sig_type=std_logic lab=in0}
C {devices/gnd.sym} 20 630 0 0 {name=l28 lab=0}
C {devices/vsource.sym} 140 600 0 0 {name=Vpreset
value="pwl(0n 0 7.7n 0 7.71n 1 9n 1 9.01n 0 16.7n 0 16.71n 1 18n 1 18.01n 0)" savecurrent=false
}
C {devices/lab_pin.sym} 140 570 0 0 {name=l29 sig_type=std_logic lab=preset}
C {devices/gnd.sym} 140 630 0 0 {name=l30 lab=0}
C {tchannel.sym} 600 400 0 0 {name=x2}
C {devices/lab_pin.sym} 480 360 0 0 {name=l31 sig_type=std_logic lab=pad1}
C {devices/lab_pin.sym} 720 360 0 1 {name=l32 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 400 0 0 {name=l33 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 720 400 0 1 {name=l34 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 440 0 0 {name=l35 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 720 440 0 1 {name=l36 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 560 300 0 0 {name=l37 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 640 300 0 1 {name=l38 sig_type=std_logic lab=hb1}
C {devices/lab_pin.sym} 560 500 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 640 500 0 0 {name=l40 lab=0}
C {sg13g2_pr/rppd.sym} 300 360 0 0 {name=Rpad1
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 330 0 0 {name=l41 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 300 390 0 0 {name=l42 sig_type=std_logic lab=pad1}
C {devices/vsource.sym} 300 1000 0 0 {name=Vin1
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 300 970 0 0 {name=l43 sig_type=std_logic lab=in1}
C {devices/gnd.sym} 300 1030 0 0 {name=l44 lab=0}
C {devices/vsource.sym} 420 1000 0 0 {name=Vs1
value="0" savecurrent=false
}
C {devices/lab_pin.sym} 420 970 0 0 {name=l45 sig_type=std_logic lab=s1}
C {devices/gnd.sym} 420 1030 0 0 {name=l46 lab=0}
C {devices/vsource.sym} 540 1000 0 0 {name=Vsb1
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} 540 970 0 0 {name=l47 sig_type=std_logic lab=sb1}
C {devices/gnd.sym} 540 1030 0 0 {name=l48 lab=0}
C {devices/vsource.sym} 660 1000 0 0 {name=Vh1
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} 660 970 0 0 {name=l49 sig_type=std_logic lab=h1}
C {devices/gnd.sym} 660 1030 0 0 {name=l50 lab=0}
C {devices/vsource.sym} 780 1000 0 0 {name=Vhb1
value="0" savecurrent=false
}
C {devices/lab_pin.sym} 780 970 0 0 {name=l51 sig_type=std_logic lab=hb1}
C {devices/gnd.sym} 780 1030 0 0 {name=l52 lab=0}
C {tchannel.sym} 1200 400 0 0 {name=x3}
C {devices/lab_pin.sym} 1080 360 0 0 {name=l53 sig_type=std_logic lab=pad2}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l54 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l55 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l56 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1080 440 0 0 {name=l57 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l58 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l59 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l60 sig_type=std_logic lab=hb2}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 1240 500 0 0 {name=l62 lab=0}
C {sg13g2_pr/rppd.sym} 900 360 0 0 {name=Rpad2
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 330 0 0 {name=l63 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 900 390 0 0 {name=l64 sig_type=std_logic lab=pad2}
C {devices/vsource.sym} 900 1000 0 0 {name=Vin2
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 900 970 0 0 {name=l65 sig_type=std_logic lab=in2}
C {devices/gnd.sym} 900 1030 0 0 {name=l66 lab=0}
C {devices/vsource.sym} 1020 1000 0 0 {name=Vs2
value="0" savecurrent=false
}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l67 sig_type=std_logic lab=s2}
C {devices/gnd.sym} 1020 1030 0 0 {name=l68 lab=0}
C {devices/vsource.sym} 1140 1000 0 0 {name=Vsb2
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} 1140 970 0 0 {name=l69 sig_type=std_logic lab=sb2}
C {devices/gnd.sym} 1140 1030 0 0 {name=l70 lab=0}
C {devices/vsource.sym} 1260 1000 0 0 {name=Vh2
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} 1260 970 0 0 {name=l71 sig_type=std_logic lab=h2}
C {devices/gnd.sym} 1260 1030 0 0 {name=l72 lab=0}
C {devices/vsource.sym} 1380 1000 0 0 {name=Vhb2
value="0" savecurrent=false
}
C {devices/lab_pin.sym} 1380 970 0 0 {name=l73 sig_type=std_logic lab=hb2}
C {devices/gnd.sym} 1380 1030 0 0 {name=l74 lab=0}
C {tchannel.sym} 1800 400 0 0 {name=x4}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l75 sig_type=std_logic lab=pad3}
C {devices/lab_pin.sym} 1920 360 0 1 {name=l76 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l77 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l78 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l79 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1920 440 0 1 {name=l80 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l81 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 1840 300 0 1 {name=l82 sig_type=std_logic lab=hb3}
C {devices/lab_pin.sym} 1760 500 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 1840 500 0 0 {name=l84 lab=0}
C {sg13g2_pr/rppd.sym} 1500 360 0 0 {name=Rpad3
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l85 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 1500 390 0 0 {name=l86 sig_type=std_logic lab=pad3}
C {devices/vsource.sym} 1500 1000 0 0 {name=Vin3
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l87 sig_type=std_logic lab=in3}
C {devices/gnd.sym} 1500 1030 0 0 {name=l88 lab=0}
C {devices/vsource.sym} 1620 1000 0 0 {name=Vs3
value="0" savecurrent=false
}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l89 sig_type=std_logic lab=s3}
C {devices/gnd.sym} 1620 1030 0 0 {name=l90 lab=0}
C {devices/vsource.sym} 1740 1000 0 0 {name=Vsb3
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} 1740 970 0 0 {name=l91 sig_type=std_logic lab=sb3}
C {devices/gnd.sym} 1740 1030 0 0 {name=l92 lab=0}
C {devices/vsource.sym} 1860 1000 0 0 {name=Vh3
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} 1860 970 0 0 {name=l93 sig_type=std_logic lab=h3}
C {devices/gnd.sym} 1860 1030 0 0 {name=l94 lab=0}
C {devices/vsource.sym} 1980 1000 0 0 {name=Vhb3
value="0" savecurrent=false
}
C {devices/lab_pin.sym} 1980 970 0 0 {name=l95 sig_type=std_logic lab=hb3}
C {devices/gnd.sym} 1980 1030 0 0 {name=l96 lab=0}
C {devices/code_shown.sym} 0 -1400 0 0 {name=NGSPICE only_toplevel=true
value=".option trtol=1
Spreset out in0 preset 0 preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=1 roff=1e12
.control
tran 5p 25.2n 0 50p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))

* OPENING 0: IN AT 0.1 V
meas tran t_go_0p1 find time when v(x1.go) = lo fall=1 td=1n
meas tran t_gob_0p1 find time when v(x1.gob) = hi rise=1 td=1n
meas tran t_gi_0p1 find time when v(x1.gi) = lo fall=1 td=1n
meas tran t_gib_0p1 find time when v(x1.gib) = hi rise=1 td=1n
meas tran t_gs_0p1 find time when v(x1.gs) = lo rise=1 td=1n
meas tran t_gsb_0p1 find time when v(x1.gsb) = hi fall=1 td=1n
meas tran v_start_0p1 find v(out) at=1n
let t_off_0p1 = max(max(t_go_0p1, t_gob_0p1), max(t_gi_0p1, t_gib_0p1))
meas tran v_read_0p1 find v(out) at=t_off_0p1+5n
let step_0p1_mv = (v_read_0p1 - 0.1) * 1000
let start_0p1_mv = (v_start_0p1 - 0.1) * 1000
let gap_0p1_ns = (min(t_gs_0p1, t_gsb_0p1) - t_off_0p1) * 1e9


* OPENING 1: IN AT 0.55 V
meas tran t_go_0p55 find time when v(x1.go) = lo fall=1 td=10n
meas tran t_gob_0p55 find time when v(x1.gob) = hi rise=1 td=10n
meas tran t_gi_0p55 find time when v(x1.gi) = lo fall=1 td=10n
meas tran t_gib_0p55 find time when v(x1.gib) = hi rise=1 td=10n
meas tran t_gs_0p55 find time when v(x1.gs) = lo rise=1 td=10n
meas tran t_gsb_0p55 find time when v(x1.gsb) = hi fall=1 td=10n
meas tran v_start_0p55 find v(out) at=10n
let t_off_0p55 = max(max(t_go_0p55, t_gob_0p55), max(t_gi_0p55, t_gib_0p55))
meas tran v_read_0p55 find v(out) at=t_off_0p55+5n
let step_0p55_mv = (v_read_0p55 - 0.55) * 1000
let start_0p55_mv = (v_start_0p55 - 0.55) * 1000
let gap_0p55_ns = (min(t_gs_0p55, t_gsb_0p55) - t_off_0p55) * 1e9


* OPENING 2: IN AT 1 V
meas tran t_go_1p0 find time when v(x1.go) = lo fall=1 td=19n
meas tran t_gob_1p0 find time when v(x1.gob) = hi rise=1 td=19n
meas tran t_gi_1p0 find time when v(x1.gi) = lo fall=1 td=19n
meas tran t_gib_1p0 find time when v(x1.gib) = hi rise=1 td=19n
meas tran t_gs_1p0 find time when v(x1.gs) = lo rise=1 td=19n
meas tran t_gsb_1p0 find time when v(x1.gsb) = hi fall=1 td=19n
meas tran v_start_1p0 find v(out) at=19n
let t_off_1p0 = max(max(t_go_1p0, t_gob_1p0), max(t_gi_1p0, t_gib_1p0))
meas tran v_read_1p0 find v(out) at=t_off_1p0+5n
let step_1p0_mv = (v_read_1p0 - 1) * 1000
let start_1p0_mv = (v_start_1p0 - 1) * 1000
let gap_1p0_ns = (min(t_gs_1p0, t_gsb_1p0) - t_off_1p0) * 1e9


* LARGEST MAGNITUDE
let step_signed_mv = step_0p1_mv
if abs(step_0p55_mv) gt abs(step_signed_mv)
  let step_signed_mv = step_0p55_mv
end
if abs(step_1p0_mv) gt abs(step_signed_mv)
  let step_signed_mv = step_1p0_mv
end
let step_max_mv = abs(step_signed_mv)
let start_max_mv = max(max(abs(start_0p1_mv), abs(start_0p55_mv)), abs(start_1p0_mv))
let gap_min_ns = min(min(gap_0p1_ns, gap_0p55_ns), gap_1p0_ns)
print step_0p1_mv step_0p55_mv step_1p0_mv step_max_mv step_signed_mv start_max_mv gap_min_ns

.endc"}
