v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {cap_ratio45.sym} -100 0 0 0 {name=x1}
C {devices/lab_pin.sym} -180 -20 0 0 {name=lx11 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -180 20 0 0 {name=lx12 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -20 0 0 1 {name=lx13 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 70 0 0 {name=lx14 sig_type=std_logic lab=0}
C {cap_ratio45.sym} -100 150 0 0 {name=x2}
C {devices/lab_pin.sym} -180 130 0 0 {name=lx21 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -180 170 0 0 {name=lx22 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -20 150 0 1 {name=lx23 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 220 0 0 {name=lx24 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 250 0 0 {name=V1 value="0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} -500 220 0 0 {name=lV1p sig_type=std_logic lab=t1}
C {devices/gnd.sym} -500 280 0 0 {name=lV1n lab=0}
C {devices/vsource.sym} -400 250 0 0 {name=V2 value="0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} -400 220 0 0 {name=lV2p sig_type=std_logic lab=t2}
C {devices/gnd.sym} -400 280 0 0 {name=lV2n lab=0}
C {devices/code_shown.sym} 300 -200 0 0 {name=NGSPICE only_toplevel=true
value="
.control
* C1 AND C2 AT 1 MHZ, EVERY OTHER TERMINAL AT AC GROUND
ac lin 1 1meg 1meg
let c1_ff = abs(imag(v1#branch)) / (2 * pi * real(frequency)) * 1e15
let c2_ff = abs(imag(v2#branch)) / (2 * pi * real(frequency)) * 1e15
let error_pct = abs(c2_ff / (4.5 * c1_ff) - 1) * 100
print c1_ff
print c2_ff
print error_pct
.endc
"}
