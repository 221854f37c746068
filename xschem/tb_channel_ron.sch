v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by channel_tb_sch.py; edit the script, not this file.} 0 -260 0 0 0.4 0.4 {}
C {tchannel.sym} 0 0 0 0 {name=x1}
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
C {devices/lab_pin.sym} -300 -70 0 0 {name=l11 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} -300 -10 0 0 {name=l12 sig_type=std_logic lab=pad}
C {devices/vsource.sym} -700 600 0 0 {name=Vdd
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} -700 570 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 630 0 0 {name=l14 lab=0}
C {devices/vsource.sym} -580 600 0 0 {name=Vcm
value="\{vdd/2\}" savecurrent=false
}
C {devices/lab_pin.sym} -580 570 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} -580 630 0 0 {name=l16 lab=0}
C {devices/vsource.sym} -460 600 0 0 {name=Vs0
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} -460 570 0 0 {name=l17 sig_type=std_logic lab=s0}
C {devices/gnd.sym} -460 630 0 0 {name=l18 lab=0}
C {devices/vsource.sym} -340 600 0 0 {name=Vsb0
value="0" savecurrent=false
}
C {devices/lab_pin.sym} -340 570 0 0 {name=l19 sig_type=std_logic lab=sb0}
C {devices/gnd.sym} -340 630 0 0 {name=l20 lab=0}
C {devices/vsource.sym} -220 600 0 0 {name=Vh0
value="0" savecurrent=false
}
C {devices/lab_pin.sym} -220 570 0 0 {name=l21 sig_type=std_logic lab=h0}
C {devices/gnd.sym} -220 630 0 0 {name=l22 lab=0}
C {devices/vsource.sym} -100 600 0 0 {name=Vhb0
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} -100 570 0 0 {name=l23 sig_type=std_logic lab=hb0}
C {devices/gnd.sym} -100 630 0 0 {name=l24 lab=0}
C {devices/vsource.sym} 20 600 0 0 {name=Vin0
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l25 sig_type=std_logic lab=in0}
C {devices/gnd.sym} 20 630 0 0 {name=l26 lab=0}
C {devices/code_shown.sym} 0 -1400 0 0 {name=NGSPICE only_toplevel=true
value=".option klu
.option reltol=1e-5 vntol=1e-8
Iout out 0 10u
.control

* CHANNEL 0: held by sources
alter Iout dc = 10u
dc Vin0 0.1 1 0.05
set drawn = $curplot
alter Iout dc = -10u
dc Vin0 0.1 1 0.05
let ron_a = (\{$drawn\}.v(in0) - \{$drawn\}.v(out)) / 10u
let ron_b = (v(out) - v(in0)) / 10u
let peak = 0
let i = 0
while i < length(ron_a)
  if ron_a[i] gt ron_a[peak] and ron_a[i] gt ron_b[peak]
    let peak = i
  end
  if ron_b[i] gt ron_a[peak] and ron_b[i] gt ron_b[peak]
    let peak = i
  end
  let i = i + 1
end
let worst = vecmax(ron_a)
if vecmax(ron_b) gt worst
  let worst = vecmax(ron_b)
end
let at = 0.1 + 0.05 * peak
let low = at - 0.05
let high = at + 0.05
if low lt 0.1
  let low = 0.1
end
if high gt 1
  let high = 1
end
set worst = $&worst
set at = $&at
set low = $&low
set high = $&high
alter Iout dc = 10u
dc Vin0 $low $high 0.01
set drawn = $curplot
alter Iout dc = -10u
dc Vin0 $low $high 0.01
let near_a = (\{$drawn\}.v(in0) - \{$drawn\}.v(out)) / 10u
let near_b = (v(out) - v(in0)) / 10u
let worst = $worst
let at = $at
let i = 0
while i < length(near_a)
  if near_a[i] gt worst
    let worst = near_a[i]
    let at = $low + 0.01 * i
  end
  if near_b[i] gt worst
    let worst = near_b[i]
    let at = $low + 0.01 * i
  end
  let i = i + 1
end
set ron_ch0 = $&worst
set at_ch0 = $&at
alter Vin0 dc = 0.55


let ron_max_ohm = $ron_ch0
let vin_at_max_v = $at_ch0
let ron_pass = 0
if ron_max_ohm le 2000
  let ron_pass = 1
end
print ron_max_ohm ron_pass vin_at_max_v

.endc"}
