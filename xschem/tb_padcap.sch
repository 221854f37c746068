v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -220 100 0 0 {name=Vpad010 value="0.1 ac 1" savecurrent=false}
C {devices/lab_pin.sym} -220 70 0 0 {name=l1 sig_type=std_logic lab=pad_010}
C {devices/gnd.sym} -220 130 0 0 {name=l2 lab=0}
C {apad.sym} 0 0 0 0 {name=xpad_010}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=pad_010}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=core_010}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 60 0 0 {name=l6 sig_type=std_logic lab=0}
C {tchannel.sym} 360 0 0 0 {name=xchannel_010}
C {devices/lab_pin.sym} 240 -40 0 0 {name=l7 sig_type=std_logic lab=core_010}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l8 sig_type=std_logic lab=out_010}
C {devices/lab_pin.sym} 240 0 0 0 {name=l9 sig_type=std_logic lab=mid_010}
C {devices/lab_pin.sym} 480 0 0 1 {name=l10 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 40 0 0 {name=l11 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 480 40 0 1 {name=l12 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l13 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l14 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 320 100 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 100 0 1 {name=l16 sig_type=std_logic lab=0}
C {devices/capa.sym} 560 100 0 0 {name=Cout_010 value=1p footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 560 70 0 0 {name=l17 sig_type=std_logic lab=out_010}
C {devices/gnd.sym} 560 130 0 0 {name=l18 lab=0}
C {devices/vsource.sym} 680 100 0 0 {name=Vpad055 value="0.55 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 680 70 0 0 {name=l19 sig_type=std_logic lab=pad_055}
C {devices/gnd.sym} 680 130 0 0 {name=l20 lab=0}
C {apad.sym} 900 0 0 0 {name=xpad_055}
C {devices/lab_pin.sym} 820 0 0 0 {name=l21 sig_type=std_logic lab=pad_055}
C {devices/lab_pin.sym} 980 0 0 1 {name=l22 sig_type=std_logic lab=core_055}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 60 0 0 {name=l24 sig_type=std_logic lab=0}
C {tchannel.sym} 1260 0 0 0 {name=xchannel_055}
C {devices/lab_pin.sym} 1140 -40 0 0 {name=l25 sig_type=std_logic lab=core_055}
C {devices/lab_pin.sym} 1380 -40 0 1 {name=l26 sig_type=std_logic lab=out_055}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l27 sig_type=std_logic lab=mid_055}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l28 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1140 40 0 0 {name=l29 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1380 40 0 1 {name=l30 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l31 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1300 -100 0 1 {name=l32 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l34 sig_type=std_logic lab=0}
C {devices/capa.sym} 1460 100 0 0 {name=Cout_055 value=1p footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 1460 70 0 0 {name=l35 sig_type=std_logic lab=out_055}
C {devices/gnd.sym} 1460 130 0 0 {name=l36 lab=0}
C {devices/vsource.sym} 1580 100 0 0 {name=Vpad100 value="1.0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 1580 70 0 0 {name=l37 sig_type=std_logic lab=pad_100}
C {devices/gnd.sym} 1580 130 0 0 {name=l38 lab=0}
C {apad.sym} 1800 0 0 0 {name=xpad_100}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l39 sig_type=std_logic lab=pad_100}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l40 sig_type=std_logic lab=core_100}
C {devices/lab_pin.sym} 1800 -60 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 60 0 0 {name=l42 sig_type=std_logic lab=0}
C {tchannel.sym} 2160 0 0 0 {name=xchannel_100}
C {devices/lab_pin.sym} 2040 -40 0 0 {name=l43 sig_type=std_logic lab=core_100}
C {devices/lab_pin.sym} 2280 -40 0 1 {name=l44 sig_type=std_logic lab=out_100}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l45 sig_type=std_logic lab=mid_100}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l46 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2040 40 0 0 {name=l47 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2280 40 0 1 {name=l48 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l49 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 2200 -100 0 1 {name=l50 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 100 0 1 {name=l52 sig_type=std_logic lab=0}
C {devices/capa.sym} 2360 100 0 0 {name=Cout_100 value=1p footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 2360 70 0 0 {name=l53 sig_type=std_logic lab=out_100}
C {devices/gnd.sym} 2360 130 0 0 {name=l54 lab=0}
C {devices/vsource.sym} 2720 100 0 0 {name=Vchannel value="0.55 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l55 sig_type=std_logic lab=in_channel}
C {devices/gnd.sym} 2720 130 0 0 {name=l56 lab=0}
C {tchannel.sym} 3060 0 0 0 {name=xchannel_alone}
C {devices/lab_pin.sym} 2940 -40 0 0 {name=l57 sig_type=std_logic lab=in_channel}
C {devices/lab_pin.sym} 3180 -40 0 1 {name=l58 sig_type=std_logic lab=out_channel}
C {devices/lab_pin.sym} 2940 0 0 0 {name=l59 sig_type=std_logic lab=mid_channel}
C {devices/lab_pin.sym} 3180 0 0 1 {name=l60 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2940 40 0 0 {name=l61 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 3180 40 0 1 {name=l62 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 3020 -100 0 0 {name=l63 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 3100 -100 0 1 {name=l64 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3100 100 0 1 {name=l66 sig_type=std_logic lab=0}
C {devices/capa.sym} 3260 100 0 0 {name=Cout_channel value=1p footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 3260 70 0 0 {name=l67 sig_type=std_logic lab=out_channel}
C {devices/gnd.sym} 3260 130 0 0 {name=l68 lab=0}
C {devices/vsource.sym} 3380 100 0 0 {name=Vpadalone value="0.55 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 3380 70 0 0 {name=l69 sig_type=std_logic lab=pad_alone}
C {devices/gnd.sym} 3380 130 0 0 {name=l70 lab=0}
C {apad.sym} 3600 0 0 0 {name=xpad_alone}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l71 sig_type=std_logic lab=pad_alone}
C {devices/lab_pin.sym} 3680 0 0 1 {name=l72 sig_type=std_logic lab=core_alone}
C {devices/lab_pin.sym} 3600 -60 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3600 60 0 0 {name=l74 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 400 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -200 370 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -200 430 0 0 {name=l76 lab=0}
C {devices/vsource.sym} -80 400 0 0 {name=Vcm value="\{vdd/2\}" savecurrent=false}
C {devices/lab_pin.sym} -80 370 0 0 {name=l77 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} -80 430 0 0 {name=l78 lab=0}
C {devices/vsource.sym} 40 400 0 0 {name=Vs value="0" savecurrent=false}
C {devices/lab_pin.sym} 40 370 0 0 {name=l79 sig_type=std_logic lab=s}
C {devices/gnd.sym} 40 430 0 0 {name=l80 lab=0}
C {devices/vsource.sym} 160 400 0 0 {name=Vsb value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 160 370 0 0 {name=l81 sig_type=std_logic lab=sb}
C {devices/gnd.sym} 160 430 0 0 {name=l82 lab=0}
C {devices/vsource.sym} 280 400 0 0 {name=Vh value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 280 370 0 0 {name=l83 sig_type=std_logic lab=h}
C {devices/gnd.sym} 280 430 0 0 {name=l84 lab=0}
C {devices/vsource.sym} 400 400 0 0 {name=Vhb value="0" savecurrent=false}
C {devices/lab_pin.sym} 400 370 0 0 {name=l85 sig_type=std_logic lab=hb}
C {devices/gnd.sym} 400 430 0 0 {name=l86 lab=0}
C {devices/code_shown.sym} 0 -600 0 0 {name=NGSPICE only_toplevel=true
value="
.control
set num_threads=1
ac lin 1 1meg 1meg

* PAD CAPACITANCE
* The current that a source delivers is minus its branch current, so the admittance is -i/v.
let omega = 2 * pi * real(frequency)
let cap_010_ff = imag(-vpad010#branch / v(pad_010)) / omega * 1e15
let cap_055_ff = imag(-vpad055#branch / v(pad_055)) / omega * 1e15
let cap_100_ff = imag(-vpad100#branch / v(pad_100)) / omega * 1e15
let cap_ff = max(max(cap_010_ff, cap_055_ff), cap_100_ff)

* SPLIT AT 0.55 V
let cap_channel_ff = imag(-vchannel#branch / v(in_channel)) / omega * 1e15
let cap_pad_ff = imag(-vpadalone#branch / v(pad_alone)) / omega * 1e15

print cap_ff
print cap_010_ff
print cap_055_ff
print cap_100_ff
print cap_channel_ff
print cap_pad_ff
.endc
"}
