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
N -560 220 -560 200 {lab=a}
N -560 280 -560 300 {lab=0}
N -440 220 -440 200 {lab=g}
N -440 280 -440 300 {lab=0}
N -320 220 -320 200 {lab=gb}
N -320 280 -320 300 {lab=0}
N -200 220 -200 200 {lab=vdd}
N -200 280 -200 300 {lab=0}
C {tgate.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -140 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 240 0 0 1 {name=l2 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=gb}
C {devices/gnd.sym} 20 120 0 0 {name=l6 lab=0}
C {devices/isource.sym} 240 60 0 0 {name=Iload value="dc 10u"}
C {devices/gnd.sym} 240 120 0 0 {name=l7 lab=0}
C {devices/vsource.sym} -560 250 0 0 {name=Vin value=0.5 savecurrent=false}
C {devices/lab_pin.sym} -560 200 0 0 {name=l8 sig_type=std_logic lab=a}
C {devices/gnd.sym} -560 300 0 0 {name=l9 lab=0}
C {devices/vsource.sym} -440 250 0 0 {name=Vg value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -440 200 0 0 {name=l10 sig_type=std_logic lab=g}
C {devices/gnd.sym} -440 300 0 0 {name=l11 lab=0}
C {devices/vsource.sym} -320 250 0 0 {name=Vgb value=0 savecurrent=false}
C {devices/lab_pin.sym} -320 200 0 0 {name=l12 sig_type=std_logic lab=gb}
C {devices/gnd.sym} -320 300 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -200 250 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -200 200 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -200 300 0 0 {name=l15 lab=0}
C {devices/code_shown.sym} 400 -300 0 0 {name=NGSPICE only_toplevel=true
value="
.control
* CURRENT OUT OF B
dc Vin 0.1 1.0 0.05
* Keep the plot name because the second dc opens a new current plot.
set sweep_out = $curplot
let ron_out = (v(a) - v(b)) / 10u

* CURRENT INTO B
alter Iload dc = -10u
dc Vin 0.1 1.0 0.05
let ron_out = \{$sweep_out\}.ron_out
let ron_in = (v(b) - v(a)) / 10u
let ron_mean = (ron_out + ron_in) / 2
let input = v(a)

* WORST CASE
let ron_out_max_ohm = vecmax(ron_out)
let ron_in_max_ohm = vecmax(ron_in)
let ron_max_ohm = ron_out[0]
let vin_at_max_v = input[0]
let i = 0
while i < length(input)
  if ron_out[i] > ron_max_ohm
    let ron_max_ohm = ron_out[i]
    let vin_at_max_v = input[i]
  end
  if ron_in[i] > ron_max_ohm
    let ron_max_ohm = ron_in[i]
    let vin_at_max_v = input[i]
  end
  let i = i + 1
end

* SPOT VALUES
* Pick the points by index (0.1 V is 0, one step is 0.05 V) so that rounding of the swept value cannot miss them.
let ron_at_0p1_ohm = ron_mean[0]
let ron_at_0p3_ohm = ron_mean[4]
let ron_at_0p55_ohm = ron_mean[9]
let ron_at_0p7_ohm = ron_mean[12]
let ron_at_1p0_ohm = ron_mean[18]

* FIGURES
print ron_max_ohm
print ron_out_max_ohm
print ron_in_max_ohm
print ron_at_0p1_ohm
print ron_at_0p3_ohm
print ron_at_0p55_ohm
print ron_at_0p7_ohm
print ron_at_1p0_ohm
print vin_at_max_v
.endc
"}
