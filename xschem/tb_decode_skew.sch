v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by control_tb_sch.py; edit the script, not this file.} 0 -260 0 0 0.4 0.4 {}
C {tchannel.sym} 0 0 0 0 {name=xchannel0}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l1 sig_type=std_logic lab=pad0}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -120 0 0 0 {name=l3 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -120 40 0 0 {name=l5 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 120 40 0 1 {name=l6 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l7 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l8 sig_type=std_logic lab=hb0}
C {devices/lab_pin.sym} -40 100 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 40 100 0 0 {name=l10 lab=0}
C {sg13g2_pr/rppd.sym} -300 -40 0 0 {name=Rpad0
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l11 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -300 -10 0 0 {name=l12 sig_type=std_logic lab=pad0}
C {tchannel.sym} 600 0 0 0 {name=xchannel1}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l13 sig_type=std_logic lab=pad1}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 0 0 0 {name=l15 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 40 0 0 {name=l17 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 720 40 0 1 {name=l18 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l19 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l20 sig_type=std_logic lab=hb1}
C {devices/lab_pin.sym} 560 100 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 640 100 0 0 {name=l22 lab=0}
C {sg13g2_pr/rppd.sym} 300 -40 0 0 {name=Rpad1
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l23 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 300 -10 0 0 {name=l24 sig_type=std_logic lab=pad1}
C {tchannel.sym} 1200 0 0 0 {name=xchannel2}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l25 sig_type=std_logic lab=pad2}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l26 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l27 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l28 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l29 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1320 40 0 1 {name=l30 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l31 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1240 -100 0 1 {name=l32 sig_type=std_logic lab=hb2}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 1240 100 0 0 {name=l34 lab=0}
C {sg13g2_pr/rppd.sym} 900 -40 0 0 {name=Rpad2
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l35 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 900 -10 0 0 {name=l36 sig_type=std_logic lab=pad2}
C {tchannel.sym} 1800 0 0 0 {name=xchannel3}
C {devices/lab_pin.sym} 1680 -40 0 0 {name=l37 sig_type=std_logic lab=pad3}
C {devices/lab_pin.sym} 1920 -40 0 1 {name=l38 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l39 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l40 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l41 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1920 40 0 1 {name=l42 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 1760 -100 0 0 {name=l43 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 1840 -100 0 1 {name=l44 sig_type=std_logic lab=hb3}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 1840 100 0 0 {name=l46 lab=0}
C {sg13g2_pr/rppd.sym} 1500 -40 0 0 {name=Rpad3
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l47 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1500 -10 0 0 {name=l48 sig_type=std_logic lab=pad3}
C {devices/capa.sym} 2400 100 0 0 {name=Cout
value=1p m=1
}
C {devices/lab_pin.sym} 2400 70 0 0 {name=l49 sig_type=std_logic lab=out}
C {devices/gnd.sym} 2400 130 0 0 {name=l50 lab=0}
C {nonoverlap.sym} 0 600 0 0 {name=xclock}
C {devices/lab_pin.sym} -120 560 0 0 {name=l51 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -120 640 0 0 {name=l52 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 540 0 1 {name=l53 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 120 580 0 1 {name=l54 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 120 620 0 1 {name=l55 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 120 660 0 1 {name=l56 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 0 480 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 720 0 0 {name=l58 lab=0}
C {devices/capa.sym} 300 800 0 0 {name=Cph1
value=250f m=1
}
C {devices/lab_pin.sym} 300 770 0 0 {name=l59 sig_type=std_logic lab=ph1}
C {devices/gnd.sym} 300 830 0 0 {name=l60 lab=0}
C {devices/capa.sym} 420 800 0 0 {name=Cph1b
value=250f m=1
}
C {devices/lab_pin.sym} 420 770 0 0 {name=l61 sig_type=std_logic lab=ph1b}
C {devices/gnd.sym} 420 830 0 0 {name=l62 lab=0}
C {devices/capa.sym} 540 800 0 0 {name=Cph2
value=250f m=1
}
C {devices/lab_pin.sym} 540 770 0 0 {name=l63 sig_type=std_logic lab=ph2}
C {devices/gnd.sym} 540 830 0 0 {name=l64 lab=0}
C {devices/capa.sym} 660 800 0 0 {name=Cph2b
value=250f m=1
}
C {devices/lab_pin.sym} 660 770 0 0 {name=l65 sig_type=std_logic lab=ph2b}
C {devices/gnd.sym} 660 830 0 0 {name=l66 lab=0}
C {select.sym} 900 600 0 0 {name=xselect}
C {devices/lab_pin.sym} 780 300 0 0 {name=l67 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 780 340 0 0 {name=l68 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 780 380 0 0 {name=l69 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 780 420 0 0 {name=l70 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 780 460 0 0 {name=l71 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 780 500 0 0 {name=l72 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l73 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1020 340 0 1 {name=l74 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l75 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l76 sig_type=std_logic lab=hb0}
C {devices/lab_pin.sym} 1020 460 0 1 {name=l77 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l78 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l79 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l80 sig_type=std_logic lab=hb1}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l81 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1020 660 0 1 {name=l82 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l83 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1020 740 0 1 {name=l84 sig_type=std_logic lab=hb2}
C {devices/lab_pin.sym} 1020 780 0 1 {name=l85 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l86 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 1020 860 0 1 {name=l87 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l88 sig_type=std_logic lab=hb3}
C {devices/lab_pin.sym} 900 240 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 900 960 0 0 {name=l90 lab=0}
C {devices/vsource.sym} -700 1200 0 0 {name=Vdd
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} -700 1170 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 1230 0 0 {name=l92 lab=0}
C {devices/vsource.sym} -580 1200 0 0 {name=Vcm
value="\{vdd/2\}" savecurrent=false
}
C {devices/lab_pin.sym} -580 1170 0 0 {name=l93 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} -580 1230 0 0 {name=l94 lab=0}
C {devices/vsource.sym} -460 1200 0 0 {name=Vsrc
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} -460 1170 0 0 {name=l95 sig_type=std_logic lab=src}
C {devices/gnd.sym} -460 1230 0 0 {name=l96 lab=0}
C {devices/vsource.sym} -340 1200 0 0 {name=Ven
value="pwl(0 0 0.3n 0 0.35n \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -340 1170 0 0 {name=l97 sig_type=std_logic lab=en}
C {devices/gnd.sym} -340 1230 0 0 {name=l98 lab=0}
C {devices/vsource.sym} -220 1200 0 0 {name=Vclk
value="pwl(0 0 1n 0 1.05n \{vdd\} 3.5n \{vdd\} 3.55n 0 6n 0 6.05n \{vdd\} 8.5n \{vdd\} 8.55n 0 11n 0 11.05n \{vdd\} 13.5n \{vdd\} 13.55n 0 16n 0 16.05n \{vdd\} 18.5n \{vdd\} 18.55n 0 21n 0 21.05n \{vdd\} 23.5n \{vdd\} 23.55n 0 26n 0 26.05n \{vdd\} 28.5n \{vdd\} 28.55n 0 31n 0 31.05n \{vdd\} 33.5n \{vdd\} 33.55n 0 36n 0 36.05n \{vdd\} 38.5n \{vdd\} 38.55n 0)" savecurrent=false
}
C {devices/lab_pin.sym} -220 1170 0 0 {name=l99 sig_type=std_logic lab=clk}
C {devices/gnd.sym} -220 1230 0 0 {name=l100 lab=0}
C {devices/vsource.sym} -100 1200 0 0 {name=Vsel0
value="pwl(0 0 3.5n 0 3.55n \{vdd\} 13.5n \{vdd\} 13.55n 0 23.5n 0 23.55n \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -100 1170 0 0 {name=l101 sig_type=std_logic lab=sel0}
C {devices/gnd.sym} -100 1230 0 0 {name=l102 lab=0}
C {devices/vsource.sym} 20 1200 0 0 {name=Vsel1
value="pwl(0 0 13.5n 0 13.55n \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l103 sig_type=std_logic lab=sel1}
C {devices/gnd.sym} 20 1230 0 0 {name=l104 lab=0}
C {devices/code_shown.sym} 0 -1400 0 0 {name=NGSPICE only_toplevel=true
value=".option klu
.control
tran 20p 44n
let half = 0.5 * mean(v(vdd))
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))

meas tran t_sr_0 find time when v(s0) = half rise=1
meas tran t_sf_0 find time when v(s0) = half fall=1
meas tran t_sbr_0 find time when v(sb0) = half rise=1
meas tran t_sbf_0 find time when v(sb0) = half fall=1
meas tran t_hr_0 find time when v(h0) = half rise=1
meas tran t_hf_0 find time when v(h0) = half fall=1
meas tran t_hbr_0 find time when v(hb0) = half rise=1
meas tran t_hbf_0 find time when v(hb0) = half fall=1
let skew_s_close_0_ps = (t_sbf_0 - t_sr_0) * 1e12
let skew_s_open_0_ps = (t_sbr_0 - t_sf_0) * 1e12
let skew_h_open_0_ps = (t_hbr_0 - t_hf_0) * 1e12
let skew_h_close_0_ps = (t_hbf_0 - t_hr_0) * 1e12
meas tran go_off_0 find time when v(xchannel0.go) = lo fall=1
meas tran gob_off_0 find time when v(xchannel0.gob) = hi rise=1
meas tran gi_off_0 find time when v(xchannel0.gi) = lo fall=1
meas tran gib_off_0 find time when v(xchannel0.gib) = hi rise=1
meas tran go_on_0 find time when v(xchannel0.go) = lo rise=1
meas tran gob_on_0 find time when v(xchannel0.gob) = hi fall=1
meas tran gi_on_0 find time when v(xchannel0.gi) = lo rise=1
meas tran gib_on_0 find time when v(xchannel0.gib) = hi fall=1
meas tran gs_on_0 find time when v(xchannel0.gs) = lo rise=1
meas tran gsb_on_0 find time when v(xchannel0.gsb) = hi fall=1
meas tran gs_off_0 find time when v(xchannel0.gs) = lo fall=1
meas tran gsb_off_0 find time when v(xchannel0.gsb) = hi rise=1
let gap_open_0_ns = (min(gs_on_0, gsb_on_0) - max(max(go_off_0, gob_off_0), max(gi_off_0, gib_off_0))) * 1e9
let gap_close_0_ns = (min(min(go_on_0, gob_on_0), min(gi_on_0, gib_on_0)) - max(gs_off_0, gsb_off_0)) * 1e9


meas tran t_sr_1 find time when v(s1) = half rise=1
meas tran t_sf_1 find time when v(s1) = half fall=1
meas tran t_sbr_1 find time when v(sb1) = half rise=1
meas tran t_sbf_1 find time when v(sb1) = half fall=1
meas tran t_hr_1 find time when v(h1) = half rise=1
meas tran t_hf_1 find time when v(h1) = half fall=1
meas tran t_hbr_1 find time when v(hb1) = half rise=1
meas tran t_hbf_1 find time when v(hb1) = half fall=1
let skew_s_close_1_ps = (t_sbf_1 - t_sr_1) * 1e12
let skew_s_open_1_ps = (t_sbr_1 - t_sf_1) * 1e12
let skew_h_open_1_ps = (t_hbr_1 - t_hf_1) * 1e12
let skew_h_close_1_ps = (t_hbf_1 - t_hr_1) * 1e12
meas tran go_off_1 find time when v(xchannel1.go) = lo fall=1
meas tran gob_off_1 find time when v(xchannel1.gob) = hi rise=1
meas tran gi_off_1 find time when v(xchannel1.gi) = lo fall=1
meas tran gib_off_1 find time when v(xchannel1.gib) = hi rise=1
meas tran go_on_1 find time when v(xchannel1.go) = lo rise=1
meas tran gob_on_1 find time when v(xchannel1.gob) = hi fall=1
meas tran gi_on_1 find time when v(xchannel1.gi) = lo rise=1
meas tran gib_on_1 find time when v(xchannel1.gib) = hi fall=1
meas tran gs_on_1 find time when v(xchannel1.gs) = lo rise=1
meas tran gsb_on_1 find time when v(xchannel1.gsb) = hi fall=1
meas tran gs_off_1 find time when v(xchannel1.gs) = lo fall=1
meas tran gsb_off_1 find time when v(xchannel1.gsb) = hi rise=1
let gap_open_1_ns = (min(gs_on_1, gsb_on_1) - max(max(go_off_1, gob_off_1), max(gi_off_1, gib_off_1))) * 1e9
let gap_close_1_ns = (min(min(go_on_1, gob_on_1), min(gi_on_1, gib_on_1)) - max(gs_off_1, gsb_off_1)) * 1e9


meas tran t_sr_2 find time when v(s2) = half rise=1
meas tran t_sf_2 find time when v(s2) = half fall=1
meas tran t_sbr_2 find time when v(sb2) = half rise=1
meas tran t_sbf_2 find time when v(sb2) = half fall=1
meas tran t_hr_2 find time when v(h2) = half rise=1
meas tran t_hf_2 find time when v(h2) = half fall=1
meas tran t_hbr_2 find time when v(hb2) = half rise=1
meas tran t_hbf_2 find time when v(hb2) = half fall=1
let skew_s_close_2_ps = (t_sbf_2 - t_sr_2) * 1e12
let skew_s_open_2_ps = (t_sbr_2 - t_sf_2) * 1e12
let skew_h_open_2_ps = (t_hbr_2 - t_hf_2) * 1e12
let skew_h_close_2_ps = (t_hbf_2 - t_hr_2) * 1e12
meas tran go_off_2 find time when v(xchannel2.go) = lo fall=1
meas tran gob_off_2 find time when v(xchannel2.gob) = hi rise=1
meas tran gi_off_2 find time when v(xchannel2.gi) = lo fall=1
meas tran gib_off_2 find time when v(xchannel2.gib) = hi rise=1
meas tran go_on_2 find time when v(xchannel2.go) = lo rise=1
meas tran gob_on_2 find time when v(xchannel2.gob) = hi fall=1
meas tran gi_on_2 find time when v(xchannel2.gi) = lo rise=1
meas tran gib_on_2 find time when v(xchannel2.gib) = hi fall=1
meas tran gs_on_2 find time when v(xchannel2.gs) = lo rise=1
meas tran gsb_on_2 find time when v(xchannel2.gsb) = hi fall=1
meas tran gs_off_2 find time when v(xchannel2.gs) = lo fall=1
meas tran gsb_off_2 find time when v(xchannel2.gsb) = hi rise=1
let gap_open_2_ns = (min(gs_on_2, gsb_on_2) - max(max(go_off_2, gob_off_2), max(gi_off_2, gib_off_2))) * 1e9
let gap_close_2_ns = (min(min(go_on_2, gob_on_2), min(gi_on_2, gib_on_2)) - max(gs_off_2, gsb_off_2)) * 1e9


meas tran t_sr_3 find time when v(s3) = half rise=1
meas tran t_sf_3 find time when v(s3) = half fall=1
meas tran t_sbr_3 find time when v(sb3) = half rise=1
meas tran t_sbf_3 find time when v(sb3) = half fall=1
meas tran t_hr_3 find time when v(h3) = half rise=1
meas tran t_hf_3 find time when v(h3) = half fall=1
meas tran t_hbr_3 find time when v(hb3) = half rise=1
meas tran t_hbf_3 find time when v(hb3) = half fall=1
let skew_s_close_3_ps = (t_sbf_3 - t_sr_3) * 1e12
let skew_s_open_3_ps = (t_sbr_3 - t_sf_3) * 1e12
let skew_h_open_3_ps = (t_hbr_3 - t_hf_3) * 1e12
let skew_h_close_3_ps = (t_hbf_3 - t_hr_3) * 1e12
meas tran go_off_3 find time when v(xchannel3.go) = lo fall=1
meas tran gob_off_3 find time when v(xchannel3.gob) = hi rise=1
meas tran gi_off_3 find time when v(xchannel3.gi) = lo fall=1
meas tran gib_off_3 find time when v(xchannel3.gib) = hi rise=1
meas tran go_on_3 find time when v(xchannel3.go) = lo rise=1
meas tran gob_on_3 find time when v(xchannel3.gob) = hi fall=1
meas tran gi_on_3 find time when v(xchannel3.gi) = lo rise=1
meas tran gib_on_3 find time when v(xchannel3.gib) = hi fall=1
meas tran gs_on_3 find time when v(xchannel3.gs) = lo rise=1
meas tran gsb_on_3 find time when v(xchannel3.gsb) = hi fall=1
meas tran gs_off_3 find time when v(xchannel3.gs) = lo fall=1
meas tran gsb_off_3 find time when v(xchannel3.gsb) = hi rise=1
let gap_open_3_ns = (min(gs_on_3, gsb_on_3) - max(max(go_off_3, gob_off_3), max(gi_off_3, gib_off_3))) * 1e9
let gap_close_3_ns = (min(min(go_on_3, gob_on_3), min(gi_on_3, gib_on_3)) - max(gs_off_3, gsb_off_3)) * 1e9

let skew_max_ps = 0
if abs(skew_s_close_0_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_s_close_0_ps
end
if abs(skew_s_open_0_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_s_open_0_ps
end
if abs(skew_h_close_0_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_h_close_0_ps
end
if abs(skew_h_open_0_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_h_open_0_ps
end
if abs(skew_s_close_1_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_s_close_1_ps
end
if abs(skew_s_open_1_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_s_open_1_ps
end
if abs(skew_h_close_1_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_h_close_1_ps
end
if abs(skew_h_open_1_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_h_open_1_ps
end
if abs(skew_s_close_2_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_s_close_2_ps
end
if abs(skew_s_open_2_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_s_open_2_ps
end
if abs(skew_h_close_2_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_h_close_2_ps
end
if abs(skew_h_open_2_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_h_open_2_ps
end
if abs(skew_s_close_3_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_s_close_3_ps
end
if abs(skew_s_open_3_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_s_open_3_ps
end
if abs(skew_h_close_3_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_h_close_3_ps
end
if abs(skew_h_open_3_ps) gt abs(skew_max_ps)
  let skew_max_ps = skew_h_open_3_ps
end
let gap_min_ns = gap_open_0_ns
let gap_min_ns = min(gap_min_ns, gap_close_0_ns)
let gap_min_ns = min(gap_min_ns, gap_open_1_ns)
let gap_min_ns = min(gap_min_ns, gap_close_1_ns)
let gap_min_ns = min(gap_min_ns, gap_open_2_ns)
let gap_min_ns = min(gap_min_ns, gap_close_2_ns)
let gap_min_ns = min(gap_min_ns, gap_open_3_ns)
let gap_min_ns = min(gap_min_ns, gap_close_3_ns)
print skew_max_ps gap_min_ns skew_s_close_0_ps skew_s_open_0_ps skew_h_close_0_ps skew_h_open_0_ps skew_s_close_1_ps skew_s_open_1_ps skew_h_close_1_ps skew_h_open_1_ps skew_s_close_2_ps skew_s_open_2_ps skew_h_close_2_ps skew_h_open_2_ps skew_s_close_3_ps skew_s_open_3_ps skew_h_close_3_ps skew_h_open_3_ps gap_open_0_ns gap_close_0_ns gap_open_1_ns gap_close_1_ns gap_open_2_ns gap_close_2_ns gap_open_3_ns gap_close_3_ns
.endc"}
