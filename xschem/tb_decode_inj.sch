v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by control_tb_sch.py; edit the script, not this file.} 0 -260 0 0 0.4 0.4 {}
C {tchannel.sym} 0 0 0 0 {name=xchannel}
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
C {devices/lab_pin.sym} -300 -70 0 0 {name=l11 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -300 -10 0 0 {name=l12 sig_type=std_logic lab=pad}
C {devices/capa.sym} 300 100 0 0 {name=Cout
value=1p m=1
}
C {devices/lab_pin.sym} 300 70 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/gnd.sym} 300 130 0 0 {name=l14 lab=0}
C {nonoverlap.sym} 0 600 0 0 {name=xclock}
C {devices/lab_pin.sym} -120 560 0 0 {name=l15 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -120 640 0 0 {name=l16 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 540 0 1 {name=l17 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 120 580 0 1 {name=l18 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 120 620 0 1 {name=l19 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 120 660 0 1 {name=l20 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 0 480 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 720 0 0 {name=l22 lab=0}
C {devices/capa.sym} 300 800 0 0 {name=Cph1
value=250f m=1
}
C {devices/lab_pin.sym} 300 770 0 0 {name=l23 sig_type=std_logic lab=ph1}
C {devices/gnd.sym} 300 830 0 0 {name=l24 lab=0}
C {devices/capa.sym} 420 800 0 0 {name=Cph1b
value=250f m=1
}
C {devices/lab_pin.sym} 420 770 0 0 {name=l25 sig_type=std_logic lab=ph1b}
C {devices/gnd.sym} 420 830 0 0 {name=l26 lab=0}
C {devices/capa.sym} 540 800 0 0 {name=Cph2
value=250f m=1
}
C {devices/lab_pin.sym} 540 770 0 0 {name=l27 sig_type=std_logic lab=ph2}
C {devices/gnd.sym} 540 830 0 0 {name=l28 lab=0}
C {devices/capa.sym} 660 800 0 0 {name=Cph2b
value=250f m=1
}
C {devices/lab_pin.sym} 660 770 0 0 {name=l29 sig_type=std_logic lab=ph2b}
C {devices/gnd.sym} 660 830 0 0 {name=l30 lab=0}
C {select.sym} 900 600 0 0 {name=xselect}
C {devices/lab_pin.sym} 780 300 0 0 {name=l31 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 780 340 0 0 {name=l32 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 780 380 0 0 {name=l33 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 780 420 0 0 {name=l34 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 780 460 0 0 {name=l35 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 780 500 0 0 {name=l36 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l37 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1020 340 0 1 {name=l38 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l39 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l40 sig_type=std_logic lab=hb0}
C {devices/lab_pin.sym} 1020 460 0 1 {name=l41 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l42 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l43 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l44 sig_type=std_logic lab=hb1}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l45 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1020 660 0 1 {name=l46 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l47 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1020 740 0 1 {name=l48 sig_type=std_logic lab=hb2}
C {devices/lab_pin.sym} 1020 780 0 1 {name=l49 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l50 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 1020 860 0 1 {name=l51 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l52 sig_type=std_logic lab=hb3}
C {devices/lab_pin.sym} 900 240 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 900 960 0 0 {name=l54 lab=0}
C {devices/vsource.sym} -700 1200 0 0 {name=Vdd
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} -700 1170 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 1230 0 0 {name=l56 lab=0}
C {devices/vsource.sym} -580 1200 0 0 {name=Vcm
value="\{vdd/2\}" savecurrent=false
}
C {devices/lab_pin.sym} -580 1170 0 0 {name=l57 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} -580 1230 0 0 {name=l58 lab=0}
C {devices/vsource.sym} -460 1200 0 0 {name=Vsel1
value="0" savecurrent=false
}
C {devices/lab_pin.sym} -460 1170 0 0 {name=l59 sig_type=std_logic lab=sel1}
C {devices/gnd.sym} -460 1230 0 0 {name=l60 lab=0}
C {devices/vsource.sym} -340 1200 0 0 {name=Vsel0
value="0" savecurrent=false
}
C {devices/lab_pin.sym} -340 1170 0 0 {name=l61 sig_type=std_logic lab=sel0}
C {devices/gnd.sym} -340 1230 0 0 {name=l62 lab=0}
C {devices/vsource.sym} -220 1200 0 0 {name=Ven
value="pwl(0 0 0.3n 0 0.35n \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -220 1170 0 0 {name=l63 sig_type=std_logic lab=en}
C {devices/gnd.sym} -220 1230 0 0 {name=l64 lab=0}
C {devices/vsource.sym} -100 1200 0 0 {name=Vclk
value="pwl(0 0 1n 0 1.05n \{vdd\} 6n \{vdd\} 6.05n 0 11n 0 11.05n \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -100 1170 0 0 {name=l65 sig_type=std_logic lab=clk}
C {devices/gnd.sym} -100 1230 0 0 {name=l66 lab=0}
C {devices/code_shown.sym} 0 -1400 0 0 {name=NGSPICE only_toplevel=true
value=".option klu
.param level=0.1
Vsrc src 0 \{level\}
.ic v(out)=\{level\}
.control

* CHANNEL 0 CLOSED IN THE FIRST PHASE 1, OPENED AT THE SECOND CLK EDGE, READ 5 NS AFTER ITS GATES ARE OFF
alterparam level = 0.1
reset
tran 20p 18n
let half = 0.5 * mean(v(vdd))
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_s find time when v(s0) = half fall=last
meas tran t_sb find time when v(sb0) = half rise=last
meas tran t_sr find time when v(s0) = half rise=last
meas tran t_sbf find time when v(sb0) = half fall=last
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.1) * 1000
set step_0p1_mv = $&step
let skew = (t_sb - t_s) * 1e12
set skew_open_0p1_ps = $&skew
let skew = (t_sbf - t_sr) * 1e12
set skew_close_0p1_ps = $&skew
let skew = (t_gob - t_go) * 1e12
set skew_gate_0p1_ps = $&skew


* CHANNEL 0 CLOSED IN THE FIRST PHASE 1, OPENED AT THE SECOND CLK EDGE, READ 5 NS AFTER ITS GATES ARE OFF
alterparam level = 0.55
reset
tran 20p 18n
let half = 0.5 * mean(v(vdd))
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_s find time when v(s0) = half fall=last
meas tran t_sb find time when v(sb0) = half rise=last
meas tran t_sr find time when v(s0) = half rise=last
meas tran t_sbf find time when v(sb0) = half fall=last
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.55) * 1000
set step_0p55_mv = $&step
let skew = (t_sb - t_s) * 1e12
set skew_open_0p55_ps = $&skew
let skew = (t_sbf - t_sr) * 1e12
set skew_close_0p55_ps = $&skew
let skew = (t_gob - t_go) * 1e12
set skew_gate_0p55_ps = $&skew


* CHANNEL 0 CLOSED IN THE FIRST PHASE 1, OPENED AT THE SECOND CLK EDGE, READ 5 NS AFTER ITS GATES ARE OFF
alterparam level = 1.0
reset
tran 20p 18n
let half = 0.5 * mean(v(vdd))
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_s find time when v(s0) = half fall=last
meas tran t_sb find time when v(sb0) = half rise=last
meas tran t_sr find time when v(s0) = half rise=last
meas tran t_sbf find time when v(sb0) = half fall=last
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 1.0) * 1000
set step_1p0_mv = $&step
let skew = (t_sb - t_s) * 1e12
set skew_open_1p0_ps = $&skew
let skew = (t_sbf - t_sr) * 1e12
set skew_close_1p0_ps = $&skew
let skew = (t_gob - t_go) * 1e12
set skew_gate_1p0_ps = $&skew


* LARGEST MAGNITUDE
let step_0p1_mv = $step_0p1_mv
let step_0p55_mv = $step_0p55_mv
let step_1p0_mv = $step_1p0_mv
let step_max_mv = step_0p1_mv
if abs(step_0p55_mv) gt abs(step_max_mv)
  let step_max_mv = step_0p55_mv
end
if abs(step_1p0_mv) gt abs(step_max_mv)
  let step_max_mv = step_1p0_mv
end
let skew_open_0p1_ps = $skew_open_0p1_ps
let skew_open_0p55_ps = $skew_open_0p55_ps
let skew_open_1p0_ps = $skew_open_1p0_ps
let skew_close_0p55_ps = $skew_close_0p55_ps
let skew_gate_0p55_ps = $skew_gate_0p55_ps
print step_0p1_mv step_0p55_mv step_1p0_mv step_max_mv skew_open_0p1_ps skew_open_0p55_ps skew_open_1p0_ps
print skew_close_0p55_ps skew_gate_0p55_ps

.endc"}
