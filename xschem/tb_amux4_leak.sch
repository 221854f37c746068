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
value="0" savecurrent=false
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
C {devices/vsource.sym} 300 400 0 0 {name=Vout
value="0.1" savecurrent=false
}
C {devices/lab_pin.sym} 300 370 0 0 {name=l27 sig_type=std_logic lab=out}
C {devices/gnd.sym} 300 430 0 0 {name=l28 lab=0}
C {devices/vsource.sym} -100 1100 0 0 {name=Vin0
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} -100 1070 0 0 {name=l29 sig_type=std_logic lab=in0}
C {devices/gnd.sym} -100 1130 0 0 {name=l30 lab=0}
C {devices/vsource.sym} 20 1100 0 0 {name=Vin1
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l31 sig_type=std_logic lab=in1}
C {devices/gnd.sym} 20 1130 0 0 {name=l32 lab=0}
C {devices/vsource.sym} 140 1100 0 0 {name=Vin2
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 140 1070 0 0 {name=l33 sig_type=std_logic lab=in2}
C {devices/gnd.sym} 140 1130 0 0 {name=l34 lab=0}
C {devices/vsource.sym} 260 1100 0 0 {name=Vin3
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 260 1070 0 0 {name=l35 sig_type=std_logic lab=in3}
C {devices/gnd.sym} 260 1130 0 0 {name=l36 lab=0}
C {devices/code_shown.sym} 0 -1400 0 0 {name=NGSPICE only_toplevel=true
value=".option klu
.control
set leak_max_na = 0
set channel_at_max = -1
set vout_at_max_v = 0
alter Vin0 dc = 1
alter Vout dc = 0.1
op
let leak = -i(Vout) * 1e9
let leak_max_na = $leak_max_na
let channel_at_max = $channel_at_max
let vout_at_max_v = $vout_at_max_v
if abs(leak) gt abs(leak_max_na)
  let leak_max_na = leak
  let channel_at_max = 0
  let vout_at_max_v = 0.1
end
set leak_max_na = $&leak_max_na
set channel_at_max = $&channel_at_max
set vout_at_max_v = $&vout_at_max_v
alter Vin0 dc = 0.55

alter Vin0 dc = 0.1
alter Vout dc = 1
op
let leak = -i(Vout) * 1e9
let leak_max_na = $leak_max_na
let channel_at_max = $channel_at_max
let vout_at_max_v = $vout_at_max_v
if abs(leak) gt abs(leak_max_na)
  let leak_max_na = leak
  let channel_at_max = 0
  let vout_at_max_v = 1
end
set leak_max_na = $&leak_max_na
set channel_at_max = $&channel_at_max
set vout_at_max_v = $&vout_at_max_v
alter Vin0 dc = 0.55

alter Vin1 dc = 1
alter Vout dc = 0.1
op
let leak = -i(Vout) * 1e9
let leak_max_na = $leak_max_na
let channel_at_max = $channel_at_max
let vout_at_max_v = $vout_at_max_v
if abs(leak) gt abs(leak_max_na)
  let leak_max_na = leak
  let channel_at_max = 1
  let vout_at_max_v = 0.1
end
set leak_max_na = $&leak_max_na
set channel_at_max = $&channel_at_max
set vout_at_max_v = $&vout_at_max_v
alter Vin1 dc = 0.55

alter Vin1 dc = 0.1
alter Vout dc = 1
op
let leak = -i(Vout) * 1e9
let leak_max_na = $leak_max_na
let channel_at_max = $channel_at_max
let vout_at_max_v = $vout_at_max_v
if abs(leak) gt abs(leak_max_na)
  let leak_max_na = leak
  let channel_at_max = 1
  let vout_at_max_v = 1
end
set leak_max_na = $&leak_max_na
set channel_at_max = $&channel_at_max
set vout_at_max_v = $&vout_at_max_v
alter Vin1 dc = 0.55

alter Vin2 dc = 1
alter Vout dc = 0.1
op
let leak = -i(Vout) * 1e9
let leak_max_na = $leak_max_na
let channel_at_max = $channel_at_max
let vout_at_max_v = $vout_at_max_v
if abs(leak) gt abs(leak_max_na)
  let leak_max_na = leak
  let channel_at_max = 2
  let vout_at_max_v = 0.1
end
set leak_max_na = $&leak_max_na
set channel_at_max = $&channel_at_max
set vout_at_max_v = $&vout_at_max_v
alter Vin2 dc = 0.55

alter Vin2 dc = 0.1
alter Vout dc = 1
op
let leak = -i(Vout) * 1e9
let leak_max_na = $leak_max_na
let channel_at_max = $channel_at_max
let vout_at_max_v = $vout_at_max_v
if abs(leak) gt abs(leak_max_na)
  let leak_max_na = leak
  let channel_at_max = 2
  let vout_at_max_v = 1
end
set leak_max_na = $&leak_max_na
set channel_at_max = $&channel_at_max
set vout_at_max_v = $&vout_at_max_v
alter Vin2 dc = 0.55

alter Vin3 dc = 1
alter Vout dc = 0.1
op
let leak = -i(Vout) * 1e9
let leak_max_na = $leak_max_na
let channel_at_max = $channel_at_max
let vout_at_max_v = $vout_at_max_v
if abs(leak) gt abs(leak_max_na)
  let leak_max_na = leak
  let channel_at_max = 3
  let vout_at_max_v = 0.1
end
set leak_max_na = $&leak_max_na
set channel_at_max = $&channel_at_max
set vout_at_max_v = $&vout_at_max_v
alter Vin3 dc = 0.55

alter Vin3 dc = 0.1
alter Vout dc = 1
op
let leak = -i(Vout) * 1e9
let leak_max_na = $leak_max_na
let channel_at_max = $channel_at_max
let vout_at_max_v = $vout_at_max_v
if abs(leak) gt abs(leak_max_na)
  let leak_max_na = leak
  let channel_at_max = 3
  let vout_at_max_v = 1
end
set leak_max_na = $&leak_max_na
set channel_at_max = $&channel_at_max
set vout_at_max_v = $&vout_at_max_v
alter Vin3 dc = 0.55

let leak_max_na = abs($leak_max_na)
let channel_at_max = $channel_at_max
let vout_at_max_v = $vout_at_max_v
print leak_max_na channel_at_max vout_at_max_v
rusage totalcputime
.endc"}
