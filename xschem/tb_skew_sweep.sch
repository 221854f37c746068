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
C {devices/vsource.sym} -700 600 0 0 {name=Vdd
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} -700 570 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 630 0 0 {name=l16 lab=0}
C {devices/vsource.sym} -580 600 0 0 {name=Vcm
value="\{vdd/2\}" savecurrent=false
}
C {devices/lab_pin.sym} -580 570 0 0 {name=l17 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} -580 630 0 0 {name=l18 lab=0}
C {devices/vsource.sym} -460 600 0 0 {name=Vs
value="pwl(0 \{vdd\} 1n \{vdd\} 1.1n 0)" savecurrent=false
}
C {devices/lab_pin.sym} -460 570 0 0 {name=l19 sig_type=std_logic lab=s0}
C {devices/gnd.sym} -460 630 0 0 {name=l20 lab=0}
C {devices/vsource.sym} -340 600 0 0 {name=Vsb
value="pwl(0 0 \{1e-9 + skew * 1e-12\} 0 \{1.1e-9 + skew * 1e-12\} \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -340 570 0 0 {name=l21 sig_type=std_logic lab=sb0}
C {devices/gnd.sym} -340 630 0 0 {name=l22 lab=0}
C {devices/vsource.sym} -220 600 0 0 {name=Vh
value="pwl(0 0 1.5n 0 1.6n \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -220 570 0 0 {name=l23 sig_type=std_logic lab=h0}
C {devices/gnd.sym} -220 630 0 0 {name=l24 lab=0}
C {devices/vsource.sym} -100 600 0 0 {name=Vhb
value="pwl(0 \{vdd\} 1.5n \{vdd\} 1.6n 0)" savecurrent=false
}
C {devices/lab_pin.sym} -100 570 0 0 {name=l25 sig_type=std_logic lab=hb0}
C {devices/gnd.sym} -100 630 0 0 {name=l26 lab=0}
C {devices/code_shown.sym} 0 -1400 0 0 {name=NGSPICE only_toplevel=true
value=".option klu
.param level=0.1 skew=0
Vsrc src 0 \{level\}
.ic v(out)=\{level\}
.control

alterparam level = 0.1
alterparam skew = -30
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.1) * 1000
set step_0p1_m30_mv = $&step


alterparam level = 0.1
alterparam skew = -20
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.1) * 1000
set step_0p1_m20_mv = $&step


alterparam level = 0.1
alterparam skew = -10
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.1) * 1000
set step_0p1_m10_mv = $&step


alterparam level = 0.1
alterparam skew = 0
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.1) * 1000
set step_0p1_p0_mv = $&step


alterparam level = 0.1
alterparam skew = 10
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.1) * 1000
set step_0p1_p10_mv = $&step


alterparam level = 0.1
alterparam skew = 20
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.1) * 1000
set step_0p1_p20_mv = $&step


alterparam level = 0.1
alterparam skew = 30
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.1) * 1000
set step_0p1_p30_mv = $&step


alterparam level = 0.55
alterparam skew = -30
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.55) * 1000
set step_0p55_m30_mv = $&step


alterparam level = 0.55
alterparam skew = -20
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.55) * 1000
set step_0p55_m20_mv = $&step


alterparam level = 0.55
alterparam skew = -10
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.55) * 1000
set step_0p55_m10_mv = $&step


alterparam level = 0.55
alterparam skew = 0
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.55) * 1000
set step_0p55_p0_mv = $&step


alterparam level = 0.55
alterparam skew = 10
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.55) * 1000
set step_0p55_p10_mv = $&step


alterparam level = 0.55
alterparam skew = 20
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.55) * 1000
set step_0p55_p20_mv = $&step


alterparam level = 0.55
alterparam skew = 30
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 0.55) * 1000
set step_0p55_p30_mv = $&step


alterparam level = 1.0
alterparam skew = -30
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 1.0) * 1000
set step_1p0_m30_mv = $&step


alterparam level = 1.0
alterparam skew = -20
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 1.0) * 1000
set step_1p0_m20_mv = $&step


alterparam level = 1.0
alterparam skew = -10
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 1.0) * 1000
set step_1p0_m10_mv = $&step


alterparam level = 1.0
alterparam skew = 0
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 1.0) * 1000
set step_1p0_p0_mv = $&step


alterparam level = 1.0
alterparam skew = 10
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 1.0) * 1000
set step_1p0_p10_mv = $&step


alterparam level = 1.0
alterparam skew = 20
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 1.0) * 1000
set step_1p0_p20_mv = $&step


alterparam level = 1.0
alterparam skew = 30
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - 1.0) * 1000
set step_1p0_p30_mv = $&step

let step_0p1_m30_mv = $step_0p1_m30_mv
let step_0p1_m20_mv = $step_0p1_m20_mv
let step_0p1_m10_mv = $step_0p1_m10_mv
let step_0p1_p0_mv = $step_0p1_p0_mv
let step_0p1_p10_mv = $step_0p1_p10_mv
let step_0p1_p20_mv = $step_0p1_p20_mv
let step_0p1_p30_mv = $step_0p1_p30_mv
let step_0p55_m30_mv = $step_0p55_m30_mv
let step_0p55_m20_mv = $step_0p55_m20_mv
let step_0p55_m10_mv = $step_0p55_m10_mv
let step_0p55_p0_mv = $step_0p55_p0_mv
let step_0p55_p10_mv = $step_0p55_p10_mv
let step_0p55_p20_mv = $step_0p55_p20_mv
let step_0p55_p30_mv = $step_0p55_p30_mv
let step_1p0_m30_mv = $step_1p0_m30_mv
let step_1p0_m20_mv = $step_1p0_m20_mv
let step_1p0_m10_mv = $step_1p0_m10_mv
let step_1p0_p0_mv = $step_1p0_p0_mv
let step_1p0_p10_mv = $step_1p0_p10_mv
let step_1p0_p20_mv = $step_1p0_p20_mv
let step_1p0_p30_mv = $step_1p0_p30_mv
print step_0p1_m30_mv step_0p1_m20_mv step_0p1_m10_mv step_0p1_p0_mv step_0p1_p10_mv step_0p1_p20_mv step_0p1_p30_mv
print step_0p55_m30_mv step_0p55_m20_mv step_0p55_m10_mv step_0p55_p0_mv step_0p55_p10_mv step_0p55_p20_mv step_0p55_p30_mv
print step_1p0_m30_mv step_1p0_m20_mv step_1p0_m10_mv step_1p0_p0_mv step_1p0_p10_mv step_1p0_p20_mv step_1p0_p30_mv
.endc"}
