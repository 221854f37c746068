v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by amux4_tb_sch.py; edit the script, not this file.} 0 -260 0 0 0.4 0.4 {}
C {amux4.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -120 -140 0 0 {name=l1 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l2 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l3 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l4 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -120 20 0 0 {name=l6 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} -120 60 0 0 {name=l7 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} -120 100 0 0 {name=l8 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -120 140 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l10 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l11 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l12 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 120 20 0 1 {name=l13 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 120 60 0 1 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 200 0 0 {name=l16 lab=0}
C {devices/vsource.sym} -700 900 0 0 {name=Vdd
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} -700 870 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 930 0 0 {name=l18 lab=0}
C {devices/vsource.sym} -580 900 0 0 {name=Ven
value="\{vdd\}" savecurrent=false
}
C {devices/lab_pin.sym} -580 870 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/gnd.sym} -580 930 0 0 {name=l20 lab=0}
C {devices/vsource.sym} -460 900 0 0 {name=Vclk
value="0" savecurrent=false
}
C {devices/lab_pin.sym} -460 870 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/gnd.sym} -460 930 0 0 {name=l22 lab=0}
C {devices/vsource.sym} -340 900 0 0 {name=Vsel1
value="0" savecurrent=false
}
C {devices/lab_pin.sym} -340 870 0 0 {name=l23 sig_type=std_logic lab=sel1}
C {devices/gnd.sym} -340 930 0 0 {name=l24 lab=0}
C {devices/vsource.sym} -220 900 0 0 {name=Vsel0
value="0" savecurrent=false
}
C {devices/lab_pin.sym} -220 870 0 0 {name=l25 sig_type=std_logic lab=sel0}
C {devices/gnd.sym} -220 930 0 0 {name=l26 lab=0}
C {devices/vsource.sym} -100 900 0 0 {name=Vin0
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} -100 870 0 0 {name=l27 sig_type=std_logic lab=in0}
C {devices/gnd.sym} -100 930 0 0 {name=l28 lab=0}
C {devices/vsource.sym} 20 900 0 0 {name=Vin1
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 20 870 0 0 {name=l29 sig_type=std_logic lab=in1}
C {devices/gnd.sym} 20 930 0 0 {name=l30 lab=0}
C {devices/vsource.sym} 140 900 0 0 {name=Vin2
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 140 870 0 0 {name=l31 sig_type=std_logic lab=in2}
C {devices/gnd.sym} 140 930 0 0 {name=l32 lab=0}
C {devices/vsource.sym} 260 900 0 0 {name=Vin3
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 260 870 0 0 {name=l33 sig_type=std_logic lab=in3}
C {devices/gnd.sym} 260 930 0 0 {name=l34 lab=0}
C {devices/code_shown.sym} 0 -1400 0 0 {name=NGSPICE only_toplevel=true
value=".option klu
.option reltol=1e-5 vntol=1e-8
Iout out 0 10u
Rk_xclk_f0_n1 x1.xclk_f0_n1 vdd 1k
Rk_xclk_f0_n2 x1.xclk_f0_n2 vdd 1k
Rk_xclk_f0_n3 x1.xclk_f0_n3 vdd 1k
Rk_xclk_f0_n4 x1.xclk_f0_n4 0 1k
Rk_xclk_f0_q x1.xclk_f0_q 0 1k
Rk_xclk_f0_qb x1.xclk_f0_qb vdd 1k
Rkh_xsel_l0 x1.xsel_l0 vdd 1e12
Rkl_xsel_l0 x1.xsel_l0 0 1k
Rkh_xsel_l0b x1.xsel_l0b vdd 1k
Rkl_xsel_l0b x1.xsel_l0b 0 1e12
Rkh_xsel_l1 x1.xsel_l1 vdd 1e12
Rkl_xsel_l1 x1.xsel_l1 0 1k
Rkh_xsel_l1b x1.xsel_l1b vdd 1k
Rkl_xsel_l1b x1.xsel_l1b 0 1e12
Rk_xsel_le x1.xsel_le vdd 1k
Rk_xsel_leb x1.xsel_leb 0 1k
.control

* CHANNEL 0: xsel_l0 0, xsel_l0b 1, xsel_l1 0, xsel_l1b 1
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

alter Rkh_xsel_l0 = 1k
alter Rkl_xsel_l0 = 1e12
alter Rkh_xsel_l0b = 1e12
alter Rkl_xsel_l0b = 1k
alter Rkh_xsel_l1 = 1e12
alter Rkl_xsel_l1 = 1k
alter Rkh_xsel_l1b = 1k
alter Rkl_xsel_l1b = 1e12

* CHANNEL 1: xsel_l0 1, xsel_l0b 0, xsel_l1 0, xsel_l1b 1
alter Iout dc = 10u
dc Vin1 0.1 1 0.05
set drawn = $curplot
alter Iout dc = -10u
dc Vin1 0.1 1 0.05
let ron_a = (\{$drawn\}.v(in1) - \{$drawn\}.v(out)) / 10u
let ron_b = (v(out) - v(in1)) / 10u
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
dc Vin1 $low $high 0.01
set drawn = $curplot
alter Iout dc = -10u
dc Vin1 $low $high 0.01
let near_a = (\{$drawn\}.v(in1) - \{$drawn\}.v(out)) / 10u
let near_b = (v(out) - v(in1)) / 10u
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
set ron_ch1 = $&worst
set at_ch1 = $&at
alter Vin1 dc = 0.55

alter Rkh_xsel_l0 = 1e12
alter Rkl_xsel_l0 = 1k
alter Rkh_xsel_l0b = 1k
alter Rkl_xsel_l0b = 1e12
alter Rkh_xsel_l1 = 1k
alter Rkl_xsel_l1 = 1e12
alter Rkh_xsel_l1b = 1e12
alter Rkl_xsel_l1b = 1k

* CHANNEL 2: xsel_l0 0, xsel_l0b 1, xsel_l1 1, xsel_l1b 0
alter Iout dc = 10u
dc Vin2 0.1 1 0.05
set drawn = $curplot
alter Iout dc = -10u
dc Vin2 0.1 1 0.05
let ron_a = (\{$drawn\}.v(in2) - \{$drawn\}.v(out)) / 10u
let ron_b = (v(out) - v(in2)) / 10u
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
dc Vin2 $low $high 0.01
set drawn = $curplot
alter Iout dc = -10u
dc Vin2 $low $high 0.01
let near_a = (\{$drawn\}.v(in2) - \{$drawn\}.v(out)) / 10u
let near_b = (v(out) - v(in2)) / 10u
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
set ron_ch2 = $&worst
set at_ch2 = $&at
alter Vin2 dc = 0.55

alter Rkh_xsel_l0 = 1k
alter Rkl_xsel_l0 = 1e12
alter Rkh_xsel_l0b = 1e12
alter Rkl_xsel_l0b = 1k
alter Rkh_xsel_l1 = 1k
alter Rkl_xsel_l1 = 1e12
alter Rkh_xsel_l1b = 1e12
alter Rkl_xsel_l1b = 1k

* CHANNEL 3: xsel_l0 1, xsel_l0b 0, xsel_l1 1, xsel_l1b 0
alter Iout dc = 10u
dc Vin3 0.1 1 0.05
set drawn = $curplot
alter Iout dc = -10u
dc Vin3 0.1 1 0.05
let ron_a = (\{$drawn\}.v(in3) - \{$drawn\}.v(out)) / 10u
let ron_b = (v(out) - v(in3)) / 10u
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
dc Vin3 $low $high 0.01
set drawn = $curplot
alter Iout dc = -10u
dc Vin3 $low $high 0.01
let near_a = (\{$drawn\}.v(in3) - \{$drawn\}.v(out)) / 10u
let near_b = (v(out) - v(in3)) / 10u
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
set ron_ch3 = $&worst
set at_ch3 = $&at
alter Vin3 dc = 0.55


* LARGEST OVER CHANNELS
let ron_ch0_ohm = $ron_ch0
let at_ch0_v = $at_ch0
let ron_ch1_ohm = $ron_ch1
let at_ch1_v = $at_ch1
let ron_ch2_ohm = $ron_ch2
let at_ch2_v = $at_ch2
let ron_ch3_ohm = $ron_ch3
let at_ch3_v = $at_ch3
let ron_max_ohm = ron_ch0_ohm
let channel_at_max = 0
let vin_at_max_v = at_ch0_v
if ron_ch1_ohm gt ron_max_ohm
  let ron_max_ohm = ron_ch1_ohm
  let channel_at_max = 1
  let vin_at_max_v = at_ch1_v
end
if ron_ch2_ohm gt ron_max_ohm
  let ron_max_ohm = ron_ch2_ohm
  let channel_at_max = 2
  let vin_at_max_v = at_ch2_v
end
if ron_ch3_ohm gt ron_max_ohm
  let ron_max_ohm = ron_ch3_ohm
  let channel_at_max = 3
  let vin_at_max_v = at_ch3_v
end
let ron_pass = 0
if ron_max_ohm le 2000
  let ron_pass = 1
end
print ron_max_ohm ron_pass channel_at_max vin_at_max_v
print ron_ch0_ohm ron_ch1_ohm ron_ch2_ohm ron_ch3_ohm

rusage totalcputime
.endc"}
