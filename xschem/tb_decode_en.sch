v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by control_tb_sch.py; edit the script, not this file.} 0 -260 0 0 0.4 0.4 {}
C {nonoverlap.sym} 0 0 0 0 {name=xclock}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -120 40 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l3 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l4 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 120 20 0 1 {name=l5 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 120 60 0 1 {name=l6 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 120 0 0 {name=l8 lab=0}
C {devices/capa.sym} 300 200 0 0 {name=Cph1
value=250f m=1
}
C {devices/lab_pin.sym} 300 170 0 0 {name=l9 sig_type=std_logic lab=ph1}
C {devices/gnd.sym} 300 230 0 0 {name=l10 lab=0}
C {devices/capa.sym} 420 200 0 0 {name=Cph1b
value=250f m=1
}
C {devices/lab_pin.sym} 420 170 0 0 {name=l11 sig_type=std_logic lab=ph1b}
C {devices/gnd.sym} 420 230 0 0 {name=l12 lab=0}
C {devices/capa.sym} 540 200 0 0 {name=Cph2
value=250f m=1
}
C {devices/lab_pin.sym} 540 170 0 0 {name=l13 sig_type=std_logic lab=ph2}
C {devices/gnd.sym} 540 230 0 0 {name=l14 lab=0}
C {devices/capa.sym} 660 200 0 0 {name=Cph2b
value=250f m=1
}
C {devices/lab_pin.sym} 660 170 0 0 {name=l15 sig_type=std_logic lab=ph2b}
C {devices/gnd.sym} 660 230 0 0 {name=l16 lab=0}
C {select.sym} 900 0 0 0 {name=xselect}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l17 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l18 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 780 -220 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l20 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l21 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l22 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l23 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l24 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l25 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l26 sig_type=std_logic lab=hb0}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l27 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l28 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l29 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l30 sig_type=std_logic lab=hb1}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l31 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l32 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l33 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l34 sig_type=std_logic lab=hb2}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l35 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l36 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l37 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l38 sig_type=std_logic lab=hb3}
C {devices/lab_pin.sym} 900 -360 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 900 360 0 0 {name=l40 lab=0}
C {devices/capa.sym} 1400 0 0 0 {name=Cs0
value=40f m=1
}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l41 sig_type=std_logic lab=s0}
C {devices/gnd.sym} 1400 30 0 0 {name=l42 lab=0}
C {devices/capa.sym} 1520 0 0 0 {name=Csb0
value=40f m=1
}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l43 sig_type=std_logic lab=sb0}
C {devices/gnd.sym} 1520 30 0 0 {name=l44 lab=0}
C {devices/capa.sym} 1640 0 0 0 {name=Ch0
value=15f m=1
}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l45 sig_type=std_logic lab=h0}
C {devices/gnd.sym} 1640 30 0 0 {name=l46 lab=0}
C {devices/capa.sym} 1760 0 0 0 {name=Chb0
value=15f m=1
}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l47 sig_type=std_logic lab=hb0}
C {devices/gnd.sym} 1760 30 0 0 {name=l48 lab=0}
C {devices/capa.sym} 1400 200 0 0 {name=Cs1
value=40f m=1
}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l49 sig_type=std_logic lab=s1}
C {devices/gnd.sym} 1400 230 0 0 {name=l50 lab=0}
C {devices/capa.sym} 1520 200 0 0 {name=Csb1
value=40f m=1
}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l51 sig_type=std_logic lab=sb1}
C {devices/gnd.sym} 1520 230 0 0 {name=l52 lab=0}
C {devices/capa.sym} 1640 200 0 0 {name=Ch1
value=15f m=1
}
C {devices/lab_pin.sym} 1640 170 0 0 {name=l53 sig_type=std_logic lab=h1}
C {devices/gnd.sym} 1640 230 0 0 {name=l54 lab=0}
C {devices/capa.sym} 1760 200 0 0 {name=Chb1
value=15f m=1
}
C {devices/lab_pin.sym} 1760 170 0 0 {name=l55 sig_type=std_logic lab=hb1}
C {devices/gnd.sym} 1760 230 0 0 {name=l56 lab=0}
C {devices/capa.sym} 1400 400 0 0 {name=Cs2
value=40f m=1
}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l57 sig_type=std_logic lab=s2}
C {devices/gnd.sym} 1400 430 0 0 {name=l58 lab=0}
C {devices/capa.sym} 1520 400 0 0 {name=Csb2
value=40f m=1
}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l59 sig_type=std_logic lab=sb2}
C {devices/gnd.sym} 1520 430 0 0 {name=l60 lab=0}
C {devices/capa.sym} 1640 400 0 0 {name=Ch2
value=15f m=1
}
C {devices/lab_pin.sym} 1640 370 0 0 {name=l61 sig_type=std_logic lab=h2}
C {devices/gnd.sym} 1640 430 0 0 {name=l62 lab=0}
C {devices/capa.sym} 1760 400 0 0 {name=Chb2
value=15f m=1
}
C {devices/lab_pin.sym} 1760 370 0 0 {name=l63 sig_type=std_logic lab=hb2}
C {devices/gnd.sym} 1760 430 0 0 {name=l64 lab=0}
C {devices/capa.sym} 1400 600 0 0 {name=Cs3
value=40f m=1
}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l65 sig_type=std_logic lab=s3}
C {devices/gnd.sym} 1400 630 0 0 {name=l66 lab=0}
C {devices/capa.sym} 1520 600 0 0 {name=Csb3
value=40f m=1
}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l67 sig_type=std_logic lab=sb3}
C {devices/gnd.sym} 1520 630 0 0 {name=l68 lab=0}
C {devices/capa.sym} 1640 600 0 0 {name=Ch3
value=15f m=1
}
C {devices/lab_pin.sym} 1640 570 0 0 {name=l69 sig_type=std_logic lab=h3}
C {devices/gnd.sym} 1640 630 0 0 {name=l70 lab=0}
C {devices/capa.sym} 1760 600 0 0 {name=Chb3
value=15f m=1
}
C {devices/lab_pin.sym} 1760 570 0 0 {name=l71 sig_type=std_logic lab=hb3}
C {devices/gnd.sym} 1760 630 0 0 {name=l72 lab=0}
C {devices/vsource.sym} -700 900 0 0 {name=Vdd
value="pwl(0 0 \{tramp\} \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -700 870 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 930 0 0 {name=l74 lab=0}
C {devices/vsource.sym} -580 900 0 0 {name=Ven
value="pwl(0 0 \{ton\} 0 \{ton + 50e-12\} \{vdd\} \{toff\} \{vdd\} \{toff + 50e-12\} 0)" savecurrent=false
}
C {devices/lab_pin.sym} -580 870 0 0 {name=l75 sig_type=std_logic lab=en}
C {devices/gnd.sym} -580 930 0 0 {name=l76 lab=0}
C {devices/vsource.sym} -460 900 0 0 {name=Vclk
value="pwl(0 0 \{tc\} 0 \{tc + 0e-9 + 50e-12\} \{vdd\} \{tc + 5e-9\} \{vdd\} \{tc + 5e-9 + 50e-12\} 0 \{tc + 10e-9\} 0 \{tc + 10e-9 + 50e-12\} \{vdd\} \{tc + 15e-9\} \{vdd\} \{tc + 15e-9 + 50e-12\} 0 \{tc + 20e-9\} 0 \{tc + 20e-9 + 50e-12\} \{vdd\} \{tc + 25e-9\} \{vdd\} \{tc + 25e-9 + 50e-12\} 0 \{tc + 30e-9\} 0 \{tc + 30e-9 + 50e-12\} \{vdd\} \{tc + 35e-9\} \{vdd\} \{tc + 35e-9 + 50e-12\} 0 \{tc + 40e-9\} 0 \{tc + 40e-9 + 50e-12\} \{vdd\} \{tc + 45e-9\} \{vdd\} \{tc + 45e-9 + 50e-12\} 0 \{tc + 50e-9\} 0 \{tc + 50e-9 + 50e-12\} \{vdd\} \{tc + 55e-9\} \{vdd\} \{tc + 55e-9 + 50e-12\} 0 \{tc + 60e-9\} 0 \{tc + 60e-9 + 50e-12\} \{vdd\} \{tc + 65e-9\} \{vdd\} \{tc + 65e-9 + 50e-12\} 0 \{tc + 70e-9\} 0 \{tc + 70e-9 + 50e-12\} \{vdd\} \{tc + 75e-9\} \{vdd\} \{tc + 75e-9 + 50e-12\} 0 \{tc + 80e-9\} 0 \{tc + 80e-9 + 50e-12\} \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -460 870 0 0 {name=l77 sig_type=std_logic lab=clk}
C {devices/gnd.sym} -460 930 0 0 {name=l78 lab=0}
C {devices/vsource.sym} -340 900 0 0 {name=Vsel0
value="pwl(0 0 \{tc + 25e-9\} 0 \{tc + 25.05e-9\} \{vdd\} \{tc + 45e-9\} \{vdd\} \{tc + 45.05e-9\} 0 \{tc + 65e-9\} 0 \{tc + 65.05e-9\} \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -340 870 0 0 {name=l79 sig_type=std_logic lab=sel0}
C {devices/gnd.sym} -340 930 0 0 {name=l80 lab=0}
C {devices/vsource.sym} -220 900 0 0 {name=Vsel1
value="pwl(0 0 \{tc + 45e-9\} 0 \{tc + 45.05e-9\} \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -220 870 0 0 {name=l81 sig_type=std_logic lab=sel1}
C {devices/gnd.sym} -220 930 0 0 {name=l82 lab=0}
C {devices/code_shown.sym} 0 -1400 0 0 {name=NGSPICE only_toplevel=true
value=".option klu
.param tramp=40n ton=60n tc=70n
.param toff=155n
.control
tran 10p 170n 0 200p

let half = 0.5 * v(vdd)
let live = v(vdd) gt 0.3
let moments = 0
let ov = (v(s0) gt half) and (v(h0) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(h1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(h2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s3) gt half) and (v(h3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
set moments_sequence = $&moments

* PHASE 1 SHORT WHEN SEL3 IS LATCHED, SO CHANNEL 3 MUST HAVE CLOSED AND OPENED
meas tran s3_high max v(s3)
let s3_frac = s3_high / v(vdd)[length(v(vdd)) - 1]
set s3_frac = $&s3_frac
* EN FALL AFTER PH1 STARTS
* The supply steps up at the start of these runs, which can lift PH1 for a moment, so the edge is read after tc.
alterparam tramp = 0.1n
alterparam ton = 1n
alterparam tc = 3n
alterparam toff = 20n
reset
tran 10p 12n 0 200p
let lo = 0.1 * v(vdd)[length(v(vdd)) - 1]
meas tran t_ph1 when v(ph1) = lo rise=1 td=3n
set t_ph1 = $&t_ph1
let toff = $t_ph1 + 0e-12
alterparam toff = $&toff
reset
tran 10p 12n 0 200p

let half = 0.5 * v(vdd)
let live = v(vdd) gt 0.3
let moments = 0
let ov = (v(s0) gt half) and (v(h0) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(h1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(h2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s3) gt half) and (v(h3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
set moments_en0 = $&moments

let toff = $t_ph1 + 200e-12
alterparam toff = $&toff
reset
tran 10p 12n 0 200p

let half = 0.5 * v(vdd)
let live = v(vdd) gt 0.3
let moments = 0
let ov = (v(s0) gt half) and (v(h0) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(h1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(h2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s3) gt half) and (v(h3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
set moments_en200 = $&moments

let toff = $t_ph1 + 400e-12
alterparam toff = $&toff
reset
tran 10p 12n 0 200p

let half = 0.5 * v(vdd)
let live = v(vdd) gt 0.3
let moments = 0
let ov = (v(s0) gt half) and (v(h0) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(h1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(h2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s3) gt half) and (v(h3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
set moments_en400 = $&moments

let toff = $t_ph1 + 600e-12
alterparam toff = $&toff
reset
tran 10p 12n 0 200p

let half = 0.5 * v(vdd)
let live = v(vdd) gt 0.3
let moments = 0
let ov = (v(s0) gt half) and (v(h0) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(h1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(h2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s3) gt half) and (v(h3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
set moments_en600 = $&moments

let toff = $t_ph1 + 800e-12
alterparam toff = $&toff
reset
tran 10p 12n 0 200p

let half = 0.5 * v(vdd)
let live = v(vdd) gt 0.3
let moments = 0
let ov = (v(s0) gt half) and (v(h0) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(h1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(h2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s3) gt half) and (v(h3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
set moments_en800 = $&moments

let toff = $t_ph1 + 1000e-12
alterparam toff = $&toff
reset
tran 10p 12n 0 200p

let half = 0.5 * v(vdd)
let live = v(vdd) gt 0.3
let moments = 0
let ov = (v(s0) gt half) and (v(h0) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(h1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(h2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s3) gt half) and (v(h3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s1) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s0) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s2) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s1) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
let ov = (v(s2) gt half) and (v(s3) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)
set moments_en1000 = $&moments

let moments_sequence = $moments_sequence
let moments_en0 = $moments_en0
let moments_en200 = $moments_en200
let moments_en400 = $moments_en400
let moments_en600 = $moments_en600
let moments_en800 = $moments_en800
let moments_en1000 = $moments_en1000
let s3_frac = $s3_frac
let moments_total = moments_sequence + moments_en0 + moments_en200 + moments_en400 + moments_en600 + moments_en800 + moments_en1000
print moments_sequence moments_en0 moments_en200 moments_en400 moments_en600 moments_en800 moments_en1000 moments_total s3_frac
.endc"}
