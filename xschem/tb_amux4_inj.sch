v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by amux4_timing_tb_sch.py; edit the script, not this file.} 0 -260 0 0 0.4 0.4 {}
C {amux4.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -120 -140 0 0 {name=l1 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l2 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l3 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l4 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -120 20 0 0 {name=l6 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} -120 60 0 0 {name=l7 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} -120 100 0 0 {name=l8 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -120 140 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l10 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l11 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l12 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 120 20 0 1 {name=l13 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 120 60 0 1 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 200 0 0 {name=l16 lab=0}
C {devices/vsource.sym} -700 900 0 0 {name=Vdd
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} -700 870 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 930 0 0 {name=l18 lab=0}
C {devices/vsource.sym} -580 900 0 0 {name=Ven
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} -580 870 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/gnd.sym} -580 930 0 0 {name=l20 lab=0}
C {devices/vsource.sym} -460 900 0 0 {name=Vclk
value="pwl(0 0 0.1n 0 0.15n \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -460 870 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/gnd.sym} -460 930 0 0 {name=l22 lab=0}
C {devices/vsource.sym} -340 900 0 0 {name=Vsel1
value="0" savecurrent=false
}
C {devices/lab_pin.sym} -340 870 0 0 {name=l23 sig_type=std_logic lab=sel1}
C {devices/gnd.sym} -340 930 0 0 {name=l24 lab=0}
C {devices/vsource.sym} -220 900 0 0 {name=Vsel0
value="0" savecurrent=false
}
C {devices/lab_pin.sym} -220 870 0 0 {name=l25 sig_type=std_logic lab=sel0}
C {devices/gnd.sym} -220 930 0 0 {name=l26 lab=0}
C {devices/capa.sym} 300 600 0 0 {name=Cph1
value=250f m=1
}
C {devices/lab_pin.sym} 300 570 0 0 {name=l27 sig_type=std_logic lab=ph1}
C {devices/gnd.sym} 300 630 0 0 {name=l28 lab=0}
C {devices/capa.sym} 420 600 0 0 {name=Cph1b
value=250f m=1
}
C {devices/lab_pin.sym} 420 570 0 0 {name=l29 sig_type=std_logic lab=ph1b}
C {devices/gnd.sym} 420 630 0 0 {name=l30 lab=0}
C {devices/capa.sym} 540 600 0 0 {name=Cph2
value=250f m=1
}
C {devices/lab_pin.sym} 540 570 0 0 {name=l31 sig_type=std_logic lab=ph2}
C {devices/gnd.sym} 540 630 0 0 {name=l32 lab=0}
C {devices/capa.sym} 660 600 0 0 {name=Cph2b
value=250f m=1
}
C {devices/lab_pin.sym} 660 570 0 0 {name=l33 sig_type=std_logic lab=ph2b}
C {devices/gnd.sym} 660 630 0 0 {name=l34 lab=0}
C {devices/capa.sym} 300 400 0 0 {name=Cout
value=1p m=1
}
C {devices/lab_pin.sym} 300 370 0 0 {name=l35 sig_type=std_logic lab=out}
C {devices/gnd.sym} 300 430 0 0 {name=l36 lab=0}
C {devices/vsource.sym} -100 1100 0 0 {name=Vin0
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} -100 1070 0 0 {name=l37 sig_type=std_logic lab=in0}
C {devices/gnd.sym} -100 1130 0 0 {name=l38 lab=0}
C {devices/vsource.sym} 20 1100 0 0 {name=Vin1
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l39 sig_type=std_logic lab=in1}
C {devices/gnd.sym} 20 1130 0 0 {name=l40 lab=0}
C {devices/vsource.sym} 140 1100 0 0 {name=Vin2
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 140 1070 0 0 {name=l41 sig_type=std_logic lab=in2}
C {devices/gnd.sym} 140 1130 0 0 {name=l42 lab=0}
C {devices/vsource.sym} 260 1100 0 0 {name=Vin3
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 260 1070 0 0 {name=l43 sig_type=std_logic lab=in3}
C {devices/gnd.sym} 260 1130 0 0 {name=l44 lab=0}
C {devices/code_shown.sym} 0 -1400 0 0 {name=NGSPICE only_toplevel=true
value=".option klu
.option trtol=2
Rk_xclk_f0_n1 x1.xclk_f0_n1 kRk_xclk_f0_n1 1k
SRk_xclk_f0_n1 kRk_xclk_f0_n1 vdd keep 0 keeper
Rk_xclk_f0_n2 x1.xclk_f0_n2 kRk_xclk_f0_n2 1k
SRk_xclk_f0_n2 kRk_xclk_f0_n2 vdd keep 0 keeper
Rk_xclk_f0_n3 x1.xclk_f0_n3 kRk_xclk_f0_n3 1k
SRk_xclk_f0_n3 kRk_xclk_f0_n3 vdd keep 0 keeper
Rk_xclk_f0_n4 x1.xclk_f0_n4 kRk_xclk_f0_n4 1k
SRk_xclk_f0_n4 kRk_xclk_f0_n4 0 keep 0 keeper
Rk_xclk_f0_q x1.xclk_f0_q kRk_xclk_f0_q 1k
SRk_xclk_f0_q kRk_xclk_f0_q 0 keep 0 keeper
Rk_xclk_f0_qb x1.xclk_f0_qb kRk_xclk_f0_qb 1k
SRk_xclk_f0_qb kRk_xclk_f0_qb vdd keep 0 keeper
Rkh_xsel_l0 x1.xsel_l0 kRkh_xsel_l0 1e12
SRkh_xsel_l0 kRkh_xsel_l0 vdd keep 0 keeper
Rkl_xsel_l0 x1.xsel_l0 kRkl_xsel_l0 1k
SRkl_xsel_l0 kRkl_xsel_l0 0 keep 0 keeper
Rkh_xsel_l0b x1.xsel_l0b kRkh_xsel_l0b 1k
SRkh_xsel_l0b kRkh_xsel_l0b vdd keep 0 keeper
Rkl_xsel_l0b x1.xsel_l0b kRkl_xsel_l0b 1e12
SRkl_xsel_l0b kRkl_xsel_l0b 0 keep 0 keeper
Rkh_xsel_l1 x1.xsel_l1 kRkh_xsel_l1 1e12
SRkh_xsel_l1 kRkh_xsel_l1 vdd keep 0 keeper
Rkl_xsel_l1 x1.xsel_l1 kRkl_xsel_l1 1k
SRkl_xsel_l1 kRkl_xsel_l1 0 keep 0 keeper
Rkh_xsel_l1b x1.xsel_l1b kRkh_xsel_l1b 1k
SRkh_xsel_l1b kRkh_xsel_l1b vdd keep 0 keeper
Rkl_xsel_l1b x1.xsel_l1b kRkl_xsel_l1b 1e12
SRkl_xsel_l1b kRkl_xsel_l1b 0 keep 0 keeper
Rk_xsel_le x1.xsel_le kRk_xsel_le 1k
SRk_xsel_le kRk_xsel_le vdd keep 0 keeper
Rk_xsel_leb x1.xsel_leb kRk_xsel_leb 1k
SRk_xsel_leb kRk_xsel_leb 0 keep 0 keeper
Vkeep keep 0 pwl(0 1 20p 1 30p 0)
.model keeper sw vt=0.5 vh=0.1 ron=1m roff=1e15
.control
set start_max_mv = 0

* CHANNEL 0 AT 0.1 V
alter Vin0 dc = 0.1
tran 10p 8n 0 200p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let half = 0.5 * mean(v(vdd))
meas tran t_go find time when v(x1.xch0_go) = lo fall=1
meas tran t_gob find time when v(x1.xch0_gob) = hi rise=1
meas tran t_gi find time when v(x1.xch0_gi) = lo fall=1
meas tran t_gib find time when v(x1.xch0_gib) = hi rise=1
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran t_s find time when v(x1.s0) = half fall=1
meas tran t_sb find time when v(x1.sb0) = half rise=1
let skew = (t_sb - t_s) * 1e12
set skew_0_0p1_ps = $&skew
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.1) * 1000
let start = abs(v(out)[0] - 0.1) * 1000
set step_0_0p1_mv = $&step
let start_max_mv = max($start_max_mv, start)
set start_max_mv = $&start_max_mv


* CHANNEL 0 AT 0.55 V
alter Vin0 dc = 0.55
tran 10p 8n 0 200p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let half = 0.5 * mean(v(vdd))
meas tran t_go find time when v(x1.xch0_go) = lo fall=1
meas tran t_gob find time when v(x1.xch0_gob) = hi rise=1
meas tran t_gi find time when v(x1.xch0_gi) = lo fall=1
meas tran t_gib find time when v(x1.xch0_gib) = hi rise=1
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran t_s find time when v(x1.s0) = half fall=1
meas tran t_sb find time when v(x1.sb0) = half rise=1
let skew = (t_sb - t_s) * 1e12
set skew_0_0p55_ps = $&skew
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.55) * 1000
let start = abs(v(out)[0] - 0.55) * 1000
set step_0_0p55_mv = $&step
let start_max_mv = max($start_max_mv, start)
set start_max_mv = $&start_max_mv


* CHANNEL 0 AT 1 V
alter Vin0 dc = 1
tran 10p 8n 0 200p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let half = 0.5 * mean(v(vdd))
meas tran t_go find time when v(x1.xch0_go) = lo fall=1
meas tran t_gob find time when v(x1.xch0_gob) = hi rise=1
meas tran t_gi find time when v(x1.xch0_gi) = lo fall=1
meas tran t_gib find time when v(x1.xch0_gib) = hi rise=1
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran t_s find time when v(x1.s0) = half fall=1
meas tran t_sb find time when v(x1.sb0) = half rise=1
let skew = (t_sb - t_s) * 1e12
set skew_0_1p0_ps = $&skew
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 1) * 1000
let start = abs(v(out)[0] - 1) * 1000
set step_0_1p0_mv = $&step
let start_max_mv = max($start_max_mv, start)
set start_max_mv = $&start_max_mv

alter Vin0 dc = 0.55
alter Rkh_xsel_l0 = 1k
alter Rkl_xsel_l0 = 1e12
alter Rkh_xsel_l0b = 1e12
alter Rkl_xsel_l0b = 1k
alter Rkh_xsel_l1 = 1e12
alter Rkl_xsel_l1 = 1k
alter Rkh_xsel_l1b = 1k
alter Rkl_xsel_l1b = 1e12

* CHANNEL 1 AT 0.1 V
alter Vin1 dc = 0.1
tran 10p 8n 0 200p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let half = 0.5 * mean(v(vdd))
meas tran t_go find time when v(x1.xch1_go) = lo fall=1
meas tran t_gob find time when v(x1.xch1_gob) = hi rise=1
meas tran t_gi find time when v(x1.xch1_gi) = lo fall=1
meas tran t_gib find time when v(x1.xch1_gib) = hi rise=1
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran t_s find time when v(x1.s1) = half fall=1
meas tran t_sb find time when v(x1.sb1) = half rise=1
let skew = (t_sb - t_s) * 1e12
set skew_1_0p1_ps = $&skew
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.1) * 1000
let start = abs(v(out)[0] - 0.1) * 1000
set step_1_0p1_mv = $&step
let start_max_mv = max($start_max_mv, start)
set start_max_mv = $&start_max_mv


* CHANNEL 1 AT 0.55 V
alter Vin1 dc = 0.55
tran 10p 8n 0 200p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let half = 0.5 * mean(v(vdd))
meas tran t_go find time when v(x1.xch1_go) = lo fall=1
meas tran t_gob find time when v(x1.xch1_gob) = hi rise=1
meas tran t_gi find time when v(x1.xch1_gi) = lo fall=1
meas tran t_gib find time when v(x1.xch1_gib) = hi rise=1
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran t_s find time when v(x1.s1) = half fall=1
meas tran t_sb find time when v(x1.sb1) = half rise=1
let skew = (t_sb - t_s) * 1e12
set skew_1_0p55_ps = $&skew
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.55) * 1000
let start = abs(v(out)[0] - 0.55) * 1000
set step_1_0p55_mv = $&step
let start_max_mv = max($start_max_mv, start)
set start_max_mv = $&start_max_mv


* CHANNEL 1 AT 1 V
alter Vin1 dc = 1
tran 10p 8n 0 200p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let half = 0.5 * mean(v(vdd))
meas tran t_go find time when v(x1.xch1_go) = lo fall=1
meas tran t_gob find time when v(x1.xch1_gob) = hi rise=1
meas tran t_gi find time when v(x1.xch1_gi) = lo fall=1
meas tran t_gib find time when v(x1.xch1_gib) = hi rise=1
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran t_s find time when v(x1.s1) = half fall=1
meas tran t_sb find time when v(x1.sb1) = half rise=1
let skew = (t_sb - t_s) * 1e12
set skew_1_1p0_ps = $&skew
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 1) * 1000
let start = abs(v(out)[0] - 1) * 1000
set step_1_1p0_mv = $&step
let start_max_mv = max($start_max_mv, start)
set start_max_mv = $&start_max_mv

alter Vin1 dc = 0.55
alter Rkh_xsel_l0 = 1e12
alter Rkl_xsel_l0 = 1k
alter Rkh_xsel_l0b = 1k
alter Rkl_xsel_l0b = 1e12
alter Rkh_xsel_l1 = 1k
alter Rkl_xsel_l1 = 1e12
alter Rkh_xsel_l1b = 1e12
alter Rkl_xsel_l1b = 1k

* CHANNEL 2 AT 0.1 V
alter Vin2 dc = 0.1
tran 10p 8n 0 200p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let half = 0.5 * mean(v(vdd))
meas tran t_go find time when v(x1.xch2_go) = lo fall=1
meas tran t_gob find time when v(x1.xch2_gob) = hi rise=1
meas tran t_gi find time when v(x1.xch2_gi) = lo fall=1
meas tran t_gib find time when v(x1.xch2_gib) = hi rise=1
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran t_s find time when v(x1.s2) = half fall=1
meas tran t_sb find time when v(x1.sb2) = half rise=1
let skew = (t_sb - t_s) * 1e12
set skew_2_0p1_ps = $&skew
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.1) * 1000
let start = abs(v(out)[0] - 0.1) * 1000
set step_2_0p1_mv = $&step
let start_max_mv = max($start_max_mv, start)
set start_max_mv = $&start_max_mv


* CHANNEL 2 AT 0.55 V
alter Vin2 dc = 0.55
tran 10p 8n 0 200p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let half = 0.5 * mean(v(vdd))
meas tran t_go find time when v(x1.xch2_go) = lo fall=1
meas tran t_gob find time when v(x1.xch2_gob) = hi rise=1
meas tran t_gi find time when v(x1.xch2_gi) = lo fall=1
meas tran t_gib find time when v(x1.xch2_gib) = hi rise=1
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran t_s find time when v(x1.s2) = half fall=1
meas tran t_sb find time when v(x1.sb2) = half rise=1
let skew = (t_sb - t_s) * 1e12
set skew_2_0p55_ps = $&skew
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.55) * 1000
let start = abs(v(out)[0] - 0.55) * 1000
set step_2_0p55_mv = $&step
let start_max_mv = max($start_max_mv, start)
set start_max_mv = $&start_max_mv


* CHANNEL 2 AT 1 V
alter Vin2 dc = 1
tran 10p 8n 0 200p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let half = 0.5 * mean(v(vdd))
meas tran t_go find time when v(x1.xch2_go) = lo fall=1
meas tran t_gob find time when v(x1.xch2_gob) = hi rise=1
meas tran t_gi find time when v(x1.xch2_gi) = lo fall=1
meas tran t_gib find time when v(x1.xch2_gib) = hi rise=1
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran t_s find time when v(x1.s2) = half fall=1
meas tran t_sb find time when v(x1.sb2) = half rise=1
let skew = (t_sb - t_s) * 1e12
set skew_2_1p0_ps = $&skew
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 1) * 1000
let start = abs(v(out)[0] - 1) * 1000
set step_2_1p0_mv = $&step
let start_max_mv = max($start_max_mv, start)
set start_max_mv = $&start_max_mv

alter Vin2 dc = 0.55
alter Rkh_xsel_l0 = 1k
alter Rkl_xsel_l0 = 1e12
alter Rkh_xsel_l0b = 1e12
alter Rkl_xsel_l0b = 1k
alter Rkh_xsel_l1 = 1k
alter Rkl_xsel_l1 = 1e12
alter Rkh_xsel_l1b = 1e12
alter Rkl_xsel_l1b = 1k

* CHANNEL 3 AT 0.1 V
alter Vin3 dc = 0.1
tran 10p 8n 0 200p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let half = 0.5 * mean(v(vdd))
meas tran t_go find time when v(x1.xch3_go) = lo fall=1
meas tran t_gob find time when v(x1.xch3_gob) = hi rise=1
meas tran t_gi find time when v(x1.xch3_gi) = lo fall=1
meas tran t_gib find time when v(x1.xch3_gib) = hi rise=1
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran t_s find time when v(x1.s3) = half fall=1
meas tran t_sb find time when v(x1.sb3) = half rise=1
let skew = (t_sb - t_s) * 1e12
set skew_3_0p1_ps = $&skew
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.1) * 1000
let start = abs(v(out)[0] - 0.1) * 1000
set step_3_0p1_mv = $&step
let start_max_mv = max($start_max_mv, start)
set start_max_mv = $&start_max_mv


* CHANNEL 3 AT 0.55 V
alter Vin3 dc = 0.55
tran 10p 8n 0 200p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let half = 0.5 * mean(v(vdd))
meas tran t_go find time when v(x1.xch3_go) = lo fall=1
meas tran t_gob find time when v(x1.xch3_gob) = hi rise=1
meas tran t_gi find time when v(x1.xch3_gi) = lo fall=1
meas tran t_gib find time when v(x1.xch3_gib) = hi rise=1
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran t_s find time when v(x1.s3) = half fall=1
meas tran t_sb find time when v(x1.sb3) = half rise=1
let skew = (t_sb - t_s) * 1e12
set skew_3_0p55_ps = $&skew
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.55) * 1000
let start = abs(v(out)[0] - 0.55) * 1000
set step_3_0p55_mv = $&step
let start_max_mv = max($start_max_mv, start)
set start_max_mv = $&start_max_mv


* CHANNEL 3 AT 1 V
alter Vin3 dc = 1
tran 10p 8n 0 200p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let half = 0.5 * mean(v(vdd))
meas tran t_go find time when v(x1.xch3_go) = lo fall=1
meas tran t_gob find time when v(x1.xch3_gob) = hi rise=1
meas tran t_gi find time when v(x1.xch3_gi) = lo fall=1
meas tran t_gib find time when v(x1.xch3_gib) = hi rise=1
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran t_s find time when v(x1.s3) = half fall=1
meas tran t_sb find time when v(x1.sb3) = half rise=1
let skew = (t_sb - t_s) * 1e12
set skew_3_1p0_ps = $&skew
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 1) * 1000
let start = abs(v(out)[0] - 1) * 1000
set step_3_1p0_mv = $&step
let start_max_mv = max($start_max_mv, start)
set start_max_mv = $&start_max_mv

alter Vin3 dc = 0.55
let step_0_0p1_mv = $step_0_0p1_mv
let step_0_0p55_mv = $step_0_0p55_mv
let step_0_1p0_mv = $step_0_1p0_mv
let step_1_0p1_mv = $step_1_0p1_mv
let step_1_0p55_mv = $step_1_0p55_mv
let step_1_1p0_mv = $step_1_1p0_mv
let step_2_0p1_mv = $step_2_0p1_mv
let step_2_0p55_mv = $step_2_0p55_mv
let step_2_1p0_mv = $step_2_1p0_mv
let step_3_0p1_mv = $step_3_0p1_mv
let step_3_0p55_mv = $step_3_0p55_mv
let step_3_1p0_mv = $step_3_1p0_mv
let skew_0_0p1_ps = $skew_0_0p1_ps
let skew_0_0p55_ps = $skew_0_0p55_ps
let skew_0_1p0_ps = $skew_0_1p0_ps
let skew_1_0p1_ps = $skew_1_0p1_ps
let skew_1_0p55_ps = $skew_1_0p55_ps
let skew_1_1p0_ps = $skew_1_1p0_ps
let skew_2_0p1_ps = $skew_2_0p1_ps
let skew_2_0p55_ps = $skew_2_0p55_ps
let skew_2_1p0_ps = $skew_2_1p0_ps
let skew_3_0p1_ps = $skew_3_0p1_ps
let skew_3_0p55_ps = $skew_3_0p55_ps
let skew_3_1p0_ps = $skew_3_1p0_ps
let start_max_mv = $start_max_mv
let step_max_mv = step_0_0p1_mv
let channel_at_max = 0
let vin_at_max_v = 0.1
if abs(step_0_0p55_mv) gt abs(step_max_mv)
  let step_max_mv = step_0_0p55_mv
  let channel_at_max = 0
  let vin_at_max_v = 0.55
end
if abs(step_0_1p0_mv) gt abs(step_max_mv)
  let step_max_mv = step_0_1p0_mv
  let channel_at_max = 0
  let vin_at_max_v = 1
end
if abs(step_1_0p1_mv) gt abs(step_max_mv)
  let step_max_mv = step_1_0p1_mv
  let channel_at_max = 1
  let vin_at_max_v = 0.1
end
if abs(step_1_0p55_mv) gt abs(step_max_mv)
  let step_max_mv = step_1_0p55_mv
  let channel_at_max = 1
  let vin_at_max_v = 0.55
end
if abs(step_1_1p0_mv) gt abs(step_max_mv)
  let step_max_mv = step_1_1p0_mv
  let channel_at_max = 1
  let vin_at_max_v = 1
end
if abs(step_2_0p1_mv) gt abs(step_max_mv)
  let step_max_mv = step_2_0p1_mv
  let channel_at_max = 2
  let vin_at_max_v = 0.1
end
if abs(step_2_0p55_mv) gt abs(step_max_mv)
  let step_max_mv = step_2_0p55_mv
  let channel_at_max = 2
  let vin_at_max_v = 0.55
end
if abs(step_2_1p0_mv) gt abs(step_max_mv)
  let step_max_mv = step_2_1p0_mv
  let channel_at_max = 2
  let vin_at_max_v = 1
end
if abs(step_3_0p1_mv) gt abs(step_max_mv)
  let step_max_mv = step_3_0p1_mv
  let channel_at_max = 3
  let vin_at_max_v = 0.1
end
if abs(step_3_0p55_mv) gt abs(step_max_mv)
  let step_max_mv = step_3_0p55_mv
  let channel_at_max = 3
  let vin_at_max_v = 0.55
end
if abs(step_3_1p0_mv) gt abs(step_max_mv)
  let step_max_mv = step_3_1p0_mv
  let channel_at_max = 3
  let vin_at_max_v = 1
end
let step_signed_mv = step_max_mv
let step_max_mv = abs(step_max_mv)
let inj_pass = 0
if step_max_mv le 2
  let inj_pass = 1
end
print step_max_mv inj_pass step_signed_mv channel_at_max vin_at_max_v start_max_mv step_0_0p1_mv step_0_0p55_mv step_0_1p0_mv step_1_0p1_mv step_1_0p55_mv step_1_1p0_mv step_2_0p1_mv step_2_0p55_mv step_2_1p0_mv step_3_0p1_mv step_3_0p55_mv step_3_1p0_mv skew_0_0p1_ps skew_0_0p55_ps skew_0_1p0_ps skew_1_0p1_ps skew_1_0p55_ps skew_1_1p0_ps skew_2_0p1_ps skew_2_0p55_ps skew_2_1p0_ps skew_3_0p1_ps skew_3_0p55_ps skew_3_1p0_ps
rusage totalcputime
.endc"}
