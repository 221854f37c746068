v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -80 0 -140 0 {lab=a}
N 80 0 240 0 {lab=b}
N 240 0 240 30 {lab=b}
N 240 90 240 120 {lab=0}
N -20 -60 -20 -100 {lab=g}
N 20 -60 20 -100 {lab=vdd}
N -20 60 -20 100 {lab=gb}
N 20 60 20 120 {lab=0}
N -560 220 -560 200 {lab=src}
N -560 280 -560 300 {lab=0}
N -440 220 -440 200 {lab=g}
N -440 280 -440 300 {lab=0}
N -320 220 -320 200 {lab=gb}
N -320 280 -320 300 {lab=0}
N -200 220 -200 200 {lab=vdd}
N -200 280 -200 300 {lab=0}
C {tgate.sym} 0 0 0 0 {name=x1}
C {devices/res.sym} -170 0 3 0 {name=Rpad value=350 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -200 0 0 0 {name=l1 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -140 0 0 1 {name=l16 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 240 0 0 1 {name=l2 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=gb}
C {devices/gnd.sym} 20 120 0 0 {name=l6 lab=0}
C {devices/capa.sym} 240 60 0 0 {name=Cout value=1p footprint=1206 device="ceramic capacitor" m=1}
C {devices/gnd.sym} 240 120 0 0 {name=l7 lab=0}
C {devices/vsource.sym} -560 250 0 0 {name=Vsrc value=\{vin\} savecurrent=false}
C {devices/lab_pin.sym} -560 200 0 0 {name=l8 sig_type=std_logic lab=src}
C {devices/gnd.sym} -560 300 0 0 {name=l9 lab=0}
C {devices/vsource.sym} -440 250 0 0 {name=Vg value="pulse(\{vdd\} 0 10n 100p 100p 1 2)" savecurrent=false}
C {devices/lab_pin.sym} -440 200 0 0 {name=l10 sig_type=std_logic lab=g}
C {devices/gnd.sym} -440 300 0 0 {name=l11 lab=0}
C {devices/vsource.sym} -320 250 0 0 {name=Vgb value="pulse(0 \{vdd\} 10n 100p 100p 1 2)" savecurrent=false}
C {devices/lab_pin.sym} -320 200 0 0 {name=l12 sig_type=std_logic lab=gb}
C {devices/gnd.sym} -320 300 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -200 250 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -200 200 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -200 300 0 0 {name=l15 lab=0}
C {devices/code_shown.sym} 400 -300 0 0 {name=NGSPICE only_toplevel=true
value="
.param vin=0.1

.control
* OPEN AT 10 NS
tran 10p 20n

* HELD STEP ON B
meas tran vheld find v(b) at=15.1n
* The input is read back from the source node because a .param is not a vector inside .control.
meas tran vinput find v(src) at=9n
let step_mv = (vheld - vinput) * 1000
print step_mv
.endc
"}
