v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}

C {tchannel.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -120 -40 0 0 {name=lx1IN sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 120 -40 0 1 {name=lx1OUT sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -120 0 0 0 {name=lx1MID sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 120 0 0 1 {name=lx1VCM sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -120 40 0 0 {name=lx1S sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 120 40 0 1 {name=lx1SB sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -40 -100 0 0 {name=lx1H sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 40 -100 0 1 {name=lx1HB sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} -40 100 0 0 {name=lx1VDD sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 100 0 1 {name=lx1VSS sig_type=std_logic lab=0}
C {sg13g2_pr/rppd.sym} -300 -40 0 0 {name=Rpad
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -300 -70 0 0 {name=lRpadp sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -300 -10 0 0 {name=lRpadm sig_type=std_logic lab=pad}
C {devices/vsource.sym} -700 600 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -700 570 0 0 {name=lVdd sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 630 0 0 {name=gVdd lab=0}
C {devices/vsource.sym} -580 600 0 0 {name=Vcm value="\{vdd/2\}" savecurrent=false}
C {devices/lab_pin.sym} -580 570 0 0 {name=lVcm sig_type=std_logic lab=vcm}
C {devices/gnd.sym} -580 630 0 0 {name=gVcm lab=0}
C {devices/vsource.sym} -460 600 0 0 {name=Vs value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -460 570 0 0 {name=lVs sig_type=std_logic lab=s}
C {devices/gnd.sym} -460 630 0 0 {name=gVs lab=0}
C {devices/vsource.sym} -340 600 0 0 {name=Vsb value="0" savecurrent=false}
C {devices/lab_pin.sym} -340 570 0 0 {name=lVsb sig_type=std_logic lab=sb}
C {devices/gnd.sym} -340 630 0 0 {name=gVsb lab=0}
C {devices/vsource.sym} -220 600 0 0 {name=Vh value="0" savecurrent=false}
C {devices/lab_pin.sym} -220 570 0 0 {name=lVh sig_type=std_logic lab=h}
C {devices/gnd.sym} -220 630 0 0 {name=gVh lab=0}
C {devices/vsource.sym} -100 600 0 0 {name=Vhb value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -100 570 0 0 {name=lVhb sig_type=std_logic lab=hb}
C {devices/gnd.sym} -100 630 0 0 {name=gVhb lab=0}
C {devices/code_shown.sym} 400 -400 0 0 {name=NGSPICE only_toplevel=true
value="
Vsrc src 0 0.1
Iload out 0 10u

.control
* CURRENT OUT OF OUT, THEN INTO IT
dc Vsrc 0.1 1.0 0.05
set sweep_out = $curplot
let r_out = (v(src) - v(out)) / 10u
alter Iload dc = -10u
dc Vsrc 0.1 1.0 0.05
let r_out = \{$sweep_out\}.r_out
let r_in = (v(out) - v(src)) / 10u
let rppd_ohm = (v(pad) - v(src)) / 10u

* WORST CASE
let ron_max_ohm = r_out[0]
let vin_at_max_v = 0.1
let i = 0
while i < length(r_in)
  if r_out[i] gt ron_max_ohm
    let ron_max_ohm = r_out[i]
    let vin_at_max_v = 0.1 + 0.05 * i
  end
  if r_in[i] gt ron_max_ohm
    let ron_max_ohm = r_in[i]
    let vin_at_max_v = 0.1 + 0.05 * i
  end
  let i = i + 1
end
let rppd_max_ohm = vecmax(rppd_ohm)

* SPOT VALUES (index 0 is 0.1 V, one step is 0.05 V)
let ron_at_0p1_ohm = (r_out[0] + r_in[0]) / 2
let ron_at_0p55_ohm = (r_out[9] + r_in[9]) / 2
let ron_at_1p0_ohm = (r_out[18] + r_in[18]) / 2
print ron_max_ohm vin_at_max_v rppd_max_ohm ron_at_0p1_ohm ron_at_0p55_ohm ron_at_1p0_ohm
.endc
"}
