v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {nonoverlap.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -120 40 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l3 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l4 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 120 20 0 1 {name=l5 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 120 60 0 1 {name=l6 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 120 0 0 {name=l8 lab=0}
C {devices/capa.sym} 300 100 0 0 {name=Cph1 value=0.25p footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l9 sig_type=std_logic lab=ph1}
C {devices/gnd.sym} 300 130 0 0 {name=l10 lab=0}
C {devices/capa.sym} 420 100 0 0 {name=Cph1b value=0.25p footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 420 70 0 0 {name=l11 sig_type=std_logic lab=ph1b}
C {devices/gnd.sym} 420 130 0 0 {name=l12 lab=0}
C {devices/capa.sym} 540 100 0 0 {name=Cph2 value=0.25p footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 540 70 0 0 {name=l13 sig_type=std_logic lab=ph2}
C {devices/gnd.sym} 540 130 0 0 {name=l14 lab=0}
C {devices/capa.sym} 660 100 0 0 {name=Cph2b value=0.25p footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 660 70 0 0 {name=l15 sig_type=std_logic lab=ph2b}
C {devices/gnd.sym} 660 130 0 0 {name=l16 lab=0}
C {devices/vsource.sym} -560 300 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -560 270 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -560 330 0 0 {name=l18 lab=0}
C {devices/vsource.sym} -440 300 0 0 {name=Ven value="pwl(0 0 50n 0 50.1n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -440 270 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/gnd.sym} -440 330 0 0 {name=l20 lab=0}
C {devices/vsource.sym} -320 300 0 0 {name=Vclk value="pulse(0 \{vdd\} 100n 100p 100p 249.9n 500n)" savecurrent=false}
C {devices/lab_pin.sym} -320 270 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/gnd.sym} -320 330 0 0 {name=l22 lab=0}
C {devices/code_shown.sym} 300 -600 0 0 {name=NGSPICE only_toplevel=true
value="
* CLK AT 2 MHZ FOR 1 MHZ PHASES; THE SECOND PHASE PERIOD IS MEASURED
.control
tran 1n 2.3u 0 1n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran i_avg avg i(vdd) from=1.1u to=2.1u
meas tran ph1_rise trig v(ph1) val=lo rise=2 targ v(ph1) val=hi rise=2
meas tran ph1_fall trig v(ph1) val=hi fall=2 targ v(ph1) val=lo fall=2
meas tran ph1b_rise trig v(ph1b) val=lo rise=2 targ v(ph1b) val=hi rise=2
meas tran ph1b_fall trig v(ph1b) val=hi fall=2 targ v(ph1b) val=lo fall=2
meas tran ph2_rise trig v(ph2) val=lo rise=2 targ v(ph2) val=hi rise=2
meas tran ph2_fall trig v(ph2) val=hi fall=2 targ v(ph2) val=lo fall=2
meas tran ph2b_rise trig v(ph2b) val=lo rise=2 targ v(ph2b) val=hi rise=2
meas tran ph2b_fall trig v(ph2b) val=hi fall=2 targ v(ph2b) val=lo fall=2
meas tran t_clk when v(clk)=0.5*mean(v(vdd)) rise=3
meas tran t_ph1 when v(ph1)=lo rise=2
let supply_ua = -i_avg * 1e6
let ph1_rise_ps = ph1_rise * 1e12
let ph1_fall_ps = ph1_fall * 1e12
let ph1b_rise_ps = ph1b_rise * 1e12
let ph1b_fall_ps = ph1b_fall * 1e12
let ph2_rise_ps = ph2_rise * 1e12
let ph2_fall_ps = ph2_fall * 1e12
let ph2b_rise_ps = ph2b_rise * 1e12
let ph2b_fall_ps = ph2b_fall * 1e12
let clk_to_ph1_ns = (t_ph1 - t_clk) * 1e9
print supply_ua ph1_rise_ps ph1_fall_ps ph1b_rise_ps ph1b_fall_ps ph2_rise_ps ph2_fall_ps ph2b_rise_ps ph2b_fall_ps clk_to_ph1_ns
.endc
"}
