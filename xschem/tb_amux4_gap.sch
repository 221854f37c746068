v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by amux4_timing_tb_sch.py; edit the script, not this file.} 0 -260 0 0 0.4 0.4 {}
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
value="pwl(0 0 0.2n 0 0.25n \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -580 870 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/gnd.sym} -580 930 0 0 {name=l20 lab=0}
C {devices/vsource.sym} -460 900 0 0 {name=Vclk
value="pwl(0 0 0.6n 0 0.65n \{vdd\} 1.85n \{vdd\} 1.9n 0 3.1n 0 3.15n \{vdd\} 4.35n \{vdd\} 4.4n 0 5.6n 0 5.65n \{vdd\} 6.85n \{vdd\} 6.9n 0 8.1n 0 8.15n \{vdd\} 9.35n \{vdd\} 9.4n 0 10.6n 0 10.65n \{vdd\} 11.85n \{vdd\} 11.9n 0 13.1n 0 13.15n \{vdd\} 14.35n \{vdd\} 14.4n 0 15.6n 0 15.65n \{vdd\} 16.85n \{vdd\} 16.9n 0 18.1n 0 18.15n \{vdd\} 19.35n \{vdd\} 19.4n 0)" savecurrent=false
}
C {devices/lab_pin.sym} -460 870 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/gnd.sym} -460 930 0 0 {name=l22 lab=0}
C {devices/vsource.sym} -340 900 0 0 {name=Vsel1
value="pwl(0 0 6.85n 0 6.9n \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -340 870 0 0 {name=l23 sig_type=std_logic lab=sel1}
C {devices/gnd.sym} -340 930 0 0 {name=l24 lab=0}
C {devices/vsource.sym} -220 900 0 0 {name=Vsel0
value="pwl(0 0 1.85n 0 1.9n \{vdd\} 6.85n \{vdd\} 6.9n 0 11.85n 0 11.9n \{vdd\})" savecurrent=false
}
C {devices/lab_pin.sym} -220 870 0 0 {name=l25 sig_type=std_logic lab=sel0}
C {devices/gnd.sym} -220 930 0 0 {name=l26 lab=0}
C {devices/capa.sym} 300 600 0 0 {name=Cph1
value=250f m=1
}
C {devices/lab_pin.sym} 300 570 0 0 {name=l27 sig_type=std_logic lab=ph1}
C {devices/gnd.sym} 300 630 0 0 {name=l28 lab=0}
C {devices/capa.sym} 420 600 0 0 {name=Cph1b
value=250f m=1
}
C {devices/lab_pin.sym} 420 570 0 0 {name=l29 sig_type=std_logic lab=ph1b}
C {devices/gnd.sym} 420 630 0 0 {name=l30 lab=0}
C {devices/capa.sym} 540 600 0 0 {name=Cph2
value=250f m=1
}
C {devices/lab_pin.sym} 540 570 0 0 {name=l31 sig_type=std_logic lab=ph2}
C {devices/gnd.sym} 540 630 0 0 {name=l32 lab=0}
C {devices/capa.sym} 660 600 0 0 {name=Cph2b
value=250f m=1
}
C {devices/lab_pin.sym} 660 570 0 0 {name=l33 sig_type=std_logic lab=ph2b}
C {devices/gnd.sym} 660 630 0 0 {name=l34 lab=0}
C {devices/capa.sym} 300 400 0 0 {name=Cout
value=1p m=1
}
C {devices/lab_pin.sym} 300 370 0 0 {name=l35 sig_type=std_logic lab=out}
C {devices/gnd.sym} 300 430 0 0 {name=l36 lab=0}
C {devices/vsource.sym} -100 1100 0 0 {name=Vin0
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} -100 1070 0 0 {name=l37 sig_type=std_logic lab=in0}
C {devices/gnd.sym} -100 1130 0 0 {name=l38 lab=0}
C {devices/vsource.sym} 20 1100 0 0 {name=Vin1
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l39 sig_type=std_logic lab=in1}
C {devices/gnd.sym} 20 1130 0 0 {name=l40 lab=0}
C {devices/vsource.sym} 140 1100 0 0 {name=Vin2
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 140 1070 0 0 {name=l41 sig_type=std_logic lab=in2}
C {devices/gnd.sym} 140 1130 0 0 {name=l42 lab=0}
C {devices/vsource.sym} 260 1100 0 0 {name=Vin3
value="0.55" savecurrent=false
}
C {devices/lab_pin.sym} 260 1070 0 0 {name=l43 sig_type=std_logic lab=in3}
C {devices/gnd.sym} 260 1130 0 0 {name=l44 lab=0}
C {devices/code_shown.sym} 0 -1400 0 0 {name=NGSPICE only_toplevel=true
value=".option klu
.control
* MAIN RUN: every channel closes and opens once
tran 10p 21.1n 0 30p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_ph1_first find time when v(ph1) = lo rise=1

* CHANNEL 0: series gates off (nmos below 10 %, pmos above 90 %, the later) to shunt gates on (the earlier), and back
meas tran go_on_0 find time when v(x1.xch0_go) = lo rise=1
meas tran gob_on_0 find time when v(x1.xch0_gob) = hi fall=1
meas tran gi_on_0 find time when v(x1.xch0_gi) = lo rise=1
meas tran gib_on_0 find time when v(x1.xch0_gib) = hi fall=1
meas tran go_off_0 find time when v(x1.xch0_go) = lo fall=1
meas tran gob_off_0 find time when v(x1.xch0_gob) = hi rise=1
meas tran gi_off_0 find time when v(x1.xch0_gi) = lo fall=1
meas tran gib_off_0 find time when v(x1.xch0_gib) = hi rise=1
meas tran gs_off_0 find time when v(x1.xch0_gs) = lo fall=1
meas tran gsb_off_0 find time when v(x1.xch0_gsb) = hi rise=1
meas tran gs_on_0 find time when v(x1.xch0_gs) = lo rise=1
meas tran gsb_on_0 find time when v(x1.xch0_gsb) = hi fall=1
let gap_close_0_ns = (min(min(go_on_0, gob_on_0), min(gi_on_0, gib_on_0)) - max(gs_off_0, gsb_off_0)) * 1e9
let gap_open_0_ns = (min(gs_on_0, gsb_on_0) - max(max(go_off_0, gob_off_0), max(gi_off_0, gib_off_0))) * 1e9


* CHANNEL 1: series gates off (nmos below 10 %, pmos above 90 %, the later) to shunt gates on (the earlier), and back
meas tran go_on_1 find time when v(x1.xch1_go) = lo rise=1
meas tran gob_on_1 find time when v(x1.xch1_gob) = hi fall=1
meas tran gi_on_1 find time when v(x1.xch1_gi) = lo rise=1
meas tran gib_on_1 find time when v(x1.xch1_gib) = hi fall=1
meas tran go_off_1 find time when v(x1.xch1_go) = lo fall=1
meas tran gob_off_1 find time when v(x1.xch1_gob) = hi rise=1
meas tran gi_off_1 find time when v(x1.xch1_gi) = lo fall=1
meas tran gib_off_1 find time when v(x1.xch1_gib) = hi rise=1
meas tran gs_off_1 find time when v(x1.xch1_gs) = lo fall=1
meas tran gsb_off_1 find time when v(x1.xch1_gsb) = hi rise=1
meas tran gs_on_1 find time when v(x1.xch1_gs) = lo rise=1
meas tran gsb_on_1 find time when v(x1.xch1_gsb) = hi fall=1
let gap_close_1_ns = (min(min(go_on_1, gob_on_1), min(gi_on_1, gib_on_1)) - max(gs_off_1, gsb_off_1)) * 1e9
let gap_open_1_ns = (min(gs_on_1, gsb_on_1) - max(max(go_off_1, gob_off_1), max(gi_off_1, gib_off_1))) * 1e9


* CHANNEL 2: series gates off (nmos below 10 %, pmos above 90 %, the later) to shunt gates on (the earlier), and back
meas tran go_on_2 find time when v(x1.xch2_go) = lo rise=1
meas tran gob_on_2 find time when v(x1.xch2_gob) = hi fall=1
meas tran gi_on_2 find time when v(x1.xch2_gi) = lo rise=1
meas tran gib_on_2 find time when v(x1.xch2_gib) = hi fall=1
meas tran go_off_2 find time when v(x1.xch2_go) = lo fall=1
meas tran gob_off_2 find time when v(x1.xch2_gob) = hi rise=1
meas tran gi_off_2 find time when v(x1.xch2_gi) = lo fall=1
meas tran gib_off_2 find time when v(x1.xch2_gib) = hi rise=1
meas tran gs_off_2 find time when v(x1.xch2_gs) = lo fall=1
meas tran gsb_off_2 find time when v(x1.xch2_gsb) = hi rise=1
meas tran gs_on_2 find time when v(x1.xch2_gs) = lo rise=1
meas tran gsb_on_2 find time when v(x1.xch2_gsb) = hi fall=1
let gap_close_2_ns = (min(min(go_on_2, gob_on_2), min(gi_on_2, gib_on_2)) - max(gs_off_2, gsb_off_2)) * 1e9
let gap_open_2_ns = (min(gs_on_2, gsb_on_2) - max(max(go_off_2, gob_off_2), max(gi_off_2, gib_off_2))) * 1e9


* CHANNEL 3: series gates off (nmos below 10 %, pmos above 90 %, the later) to shunt gates on (the earlier), and back
meas tran go_on_3 find time when v(x1.xch3_go) = lo rise=1
meas tran gob_on_3 find time when v(x1.xch3_gob) = hi fall=1
meas tran gi_on_3 find time when v(x1.xch3_gi) = lo rise=1
meas tran gib_on_3 find time when v(x1.xch3_gib) = hi fall=1
meas tran go_off_3 find time when v(x1.xch3_go) = lo fall=1
meas tran gob_off_3 find time when v(x1.xch3_gob) = hi rise=1
meas tran gi_off_3 find time when v(x1.xch3_gi) = lo fall=1
meas tran gib_off_3 find time when v(x1.xch3_gib) = hi rise=1
meas tran gs_off_3 find time when v(x1.xch3_gs) = lo fall=1
meas tran gsb_off_3 find time when v(x1.xch3_gsb) = hi rise=1
meas tran gs_on_3 find time when v(x1.xch3_gs) = lo rise=1
meas tran gsb_on_3 find time when v(x1.xch3_gsb) = hi fall=1
let gap_close_3_ns = (min(min(go_on_3, gob_on_3), min(gi_on_3, gib_on_3)) - max(gs_off_3, gsb_off_3)) * 1e9
let gap_open_3_ns = (min(gs_on_3, gsb_on_3) - max(max(go_off_3, gob_off_3), max(gi_off_3, gib_off_3))) * 1e9


* PHASE OUTPUTS, TRANSITION 1: phase 2 off (PH2 below 10 %, PH2B above 90 %) to phase 1 on, and phase 1 off to phase 2 on
meas tran p2_off_1 find time when v(ph2) = lo fall=1
meas tran p2b_off_1 find time when v(ph2b) = hi rise=1
meas tran p1_on_1 find time when v(ph1) = lo rise=1
meas tran p1b_on_1 find time when v(ph1b) = hi fall=1
meas tran p1_off_1 find time when v(ph1) = lo fall=1
meas tran p1b_off_1 find time when v(ph1b) = hi rise=1
meas tran p2_on_1 find time when v(ph2) = lo rise=1
meas tran p2b_on_1 find time when v(ph2b) = hi fall=1
let gap_21_1_ns = (min(p1_on_1, p1b_on_1) - max(p2_off_1, p2b_off_1)) * 1e9
let gap_12_1_ns = (min(p2_on_1, p2b_on_1) - max(p1_off_1, p1b_off_1)) * 1e9


* PHASE OUTPUTS, TRANSITION 2: phase 2 off (PH2 below 10 %, PH2B above 90 %) to phase 1 on, and phase 1 off to phase 2 on
meas tran p2_off_2 find time when v(ph2) = lo fall=2
meas tran p2b_off_2 find time when v(ph2b) = hi rise=2
meas tran p1_on_2 find time when v(ph1) = lo rise=2
meas tran p1b_on_2 find time when v(ph1b) = hi fall=2
meas tran p1_off_2 find time when v(ph1) = lo fall=2
meas tran p1b_off_2 find time when v(ph1b) = hi rise=2
meas tran p2_on_2 find time when v(ph2) = lo rise=2
meas tran p2b_on_2 find time when v(ph2b) = hi fall=2
let gap_21_2_ns = (min(p1_on_2, p1b_on_2) - max(p2_off_2, p2b_off_2)) * 1e9
let gap_12_2_ns = (min(p2_on_2, p2b_on_2) - max(p1_off_2, p1b_off_2)) * 1e9


* PHASE OUTPUTS, TRANSITION 3: phase 2 off (PH2 below 10 %, PH2B above 90 %) to phase 1 on, and phase 1 off to phase 2 on
meas tran p2_off_3 find time when v(ph2) = lo fall=3
meas tran p2b_off_3 find time when v(ph2b) = hi rise=3
meas tran p1_on_3 find time when v(ph1) = lo rise=3
meas tran p1b_on_3 find time when v(ph1b) = hi fall=3
meas tran p1_off_3 find time when v(ph1) = lo fall=3
meas tran p1b_off_3 find time when v(ph1b) = hi rise=3
meas tran p2_on_3 find time when v(ph2) = lo rise=3
meas tran p2b_on_3 find time when v(ph2b) = hi fall=3
let gap_21_3_ns = (min(p1_on_3, p1b_on_3) - max(p2_off_3, p2b_off_3)) * 1e9
let gap_12_3_ns = (min(p2_on_3, p2b_on_3) - max(p1_off_3, p1b_off_3)) * 1e9


* PHASE OUTPUTS, TRANSITION 4: phase 2 off (PH2 below 10 %, PH2B above 90 %) to phase 1 on, and phase 1 off to phase 2 on
meas tran p2_off_4 find time when v(ph2) = lo fall=4
meas tran p2b_off_4 find time when v(ph2b) = hi rise=4
meas tran p1_on_4 find time when v(ph1) = lo rise=4
meas tran p1b_on_4 find time when v(ph1b) = hi fall=4
meas tran p1_off_4 find time when v(ph1) = lo fall=4
meas tran p1b_off_4 find time when v(ph1b) = hi rise=4
meas tran p2_on_4 find time when v(ph2) = lo rise=4
meas tran p2b_on_4 find time when v(ph2b) = hi fall=4
let gap_21_4_ns = (min(p1_on_4, p1b_on_4) - max(p2_off_4, p2b_off_4)) * 1e9
let gap_12_4_ns = (min(p2_on_4, p2b_on_4) - max(p1_off_4, p1b_off_4)) * 1e9

let gate_min_ns = min(gap_close_0_ns, gap_open_0_ns)
let gate_min_ns = min(gate_min_ns, gap_close_1_ns)
let gate_min_ns = min(gate_min_ns, gap_open_1_ns)
let gate_min_ns = min(gate_min_ns, gap_close_2_ns)
let gate_min_ns = min(gate_min_ns, gap_open_2_ns)
let gate_min_ns = min(gate_min_ns, gap_close_3_ns)
let gate_min_ns = min(gate_min_ns, gap_open_3_ns)
let phase_min_ns = min(gap_21_1_ns, gap_12_1_ns)
let phase_min_ns = min(phase_min_ns, gap_21_2_ns)
let phase_min_ns = min(phase_min_ns, gap_12_2_ns)
let phase_min_ns = min(phase_min_ns, gap_21_3_ns)
let phase_min_ns = min(phase_min_ns, gap_12_3_ns)
let phase_min_ns = min(phase_min_ns, gap_21_4_ns)
let phase_min_ns = min(phase_min_ns, gap_12_4_ns)
set gap_close_0_ns = $&gap_close_0_ns
set gap_open_0_ns = $&gap_open_0_ns
set gap_close_1_ns = $&gap_close_1_ns
set gap_open_1_ns = $&gap_open_1_ns
set gap_close_2_ns = $&gap_close_2_ns
set gap_open_2_ns = $&gap_open_2_ns
set gap_close_3_ns = $&gap_close_3_ns
set gap_open_3_ns = $&gap_open_3_ns
set gap_21_1_ns = $&gap_21_1_ns
set gap_12_1_ns = $&gap_12_1_ns
set gap_21_2_ns = $&gap_21_2_ns
set gap_12_2_ns = $&gap_12_2_ns
set gap_21_3_ns = $&gap_21_3_ns
set gap_12_3_ns = $&gap_12_3_ns
set gap_21_4_ns = $&gap_21_4_ns
set gap_12_4_ns = $&gap_12_4_ns
set gate_min_ns = $&gate_min_ns
set phase_min_ns = $&phase_min_ns
set t_ph1_first = $&t_ph1_first

* EN FALL INSIDE THE CHAIN DELAY OF THE FIRST PHASE 1
let t_en = t_ph1_first - 0.13n - 50p
let t_en_low = t_en + 100p
let vdd_level = mean(v(vdd))
alter @ven[pwl] = [ 0 0 0.2e-9 0 0.25e-9 $&vdd_level $&t_en $&vdd_level $&t_en_low 0 ]
let t_stop = t_ph1_first + 2.6n
set t_stop = $&t_stop
tran 10p $t_stop 0 30p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran r_p2_on find time when v(ph2) = lo rise=1
meas tran r_p2b_on find time when v(ph2b) = hi fall=1
meas tran r_gs_on find time when v(x1.xch0_gs) = lo rise=1
meas tran r_gsb_on find time when v(x1.xch0_gsb) = hi fall=1
let t_p2_on = min(r_p2_on, r_p2b_on)
let t_gs_on = min(r_gs_on, r_gsb_on)
let idx = vector(length(time))
let win_ph = (time gt 0.6n) and (idx lt length(time) - 1)
let win_gate = win_ph

let w_ph1 = (v(ph1) gt lo) and win_ph
let m_ph1 = vecmax(w_ph1)
let t_ph1 = 0
if m_ph1
  let i_ph1 = vecmax(w_ph1 * idx)
  let j_ph1 = i_ph1 + 1
  let f_ph1 = (v(ph1)[i_ph1] - lo) / (v(ph1)[i_ph1] - v(ph1)[j_ph1])
  if (f_ph1 gt 1) or (f_ph1 lt 0)
    let f_ph1 = 1
  end
  let t_ph1 = time[i_ph1] + f_ph1 * (time[j_ph1] - time[i_ph1])
end

let w_ph1b = (v(ph1b) lt hi) and win_ph
let m_ph1b = vecmax(w_ph1b)
let t_ph1b = 0
if m_ph1b
  let i_ph1b = vecmax(w_ph1b * idx)
  let j_ph1b = i_ph1b + 1
  let f_ph1b = (v(ph1b)[i_ph1b] - hi) / (v(ph1b)[i_ph1b] - v(ph1b)[j_ph1b])
  if (f_ph1b gt 1) or (f_ph1b lt 0)
    let f_ph1b = 1
  end
  let t_ph1b = time[i_ph1b] + f_ph1b * (time[j_ph1b] - time[i_ph1b])
end

let w_go = (v(x1.xch0_go) gt lo) and win_gate
let m_go = vecmax(w_go)
let t_go = 0
if m_go
  let i_go = vecmax(w_go * idx)
  let j_go = i_go + 1
  let f_go = (v(x1.xch0_go)[i_go] - lo) / (v(x1.xch0_go)[i_go] - v(x1.xch0_go)[j_go])
  if (f_go gt 1) or (f_go lt 0)
    let f_go = 1
  end
  let t_go = time[i_go] + f_go * (time[j_go] - time[i_go])
end

let w_gob = (v(x1.xch0_gob) lt hi) and win_gate
let m_gob = vecmax(w_gob)
let t_gob = 0
if m_gob
  let i_gob = vecmax(w_gob * idx)
  let j_gob = i_gob + 1
  let f_gob = (v(x1.xch0_gob)[i_gob] - hi) / (v(x1.xch0_gob)[i_gob] - v(x1.xch0_gob)[j_gob])
  if (f_gob gt 1) or (f_gob lt 0)
    let f_gob = 1
  end
  let t_gob = time[i_gob] + f_gob * (time[j_gob] - time[i_gob])
end

let w_gi = (v(x1.xch0_gi) gt lo) and win_gate
let m_gi = vecmax(w_gi)
let t_gi = 0
if m_gi
  let i_gi = vecmax(w_gi * idx)
  let j_gi = i_gi + 1
  let f_gi = (v(x1.xch0_gi)[i_gi] - lo) / (v(x1.xch0_gi)[i_gi] - v(x1.xch0_gi)[j_gi])
  if (f_gi gt 1) or (f_gi lt 0)
    let f_gi = 1
  end
  let t_gi = time[i_gi] + f_gi * (time[j_gi] - time[i_gi])
end

let w_gib = (v(x1.xch0_gib) lt hi) and win_gate
let m_gib = vecmax(w_gib)
let t_gib = 0
if m_gib
  let i_gib = vecmax(w_gib * idx)
  let j_gib = i_gib + 1
  let f_gib = (v(x1.xch0_gib)[i_gib] - hi) / (v(x1.xch0_gib)[i_gib] - v(x1.xch0_gib)[j_gib])
  if (f_gib gt 1) or (f_gib lt 0)
    let f_gib = 1
  end
  let t_gib = time[i_gib] + f_gib * (time[j_gib] - time[i_gib])
end

let runt_ph1_peak = vecmax(v(ph1) * (time gt 0.6n)) / mean(v(vdd))
let runt_started = m_ph1 or m_ph1b
let runt_gate_moved = (m_go or m_gob) or (m_gi or m_gib)
let gap_runt_ns = 1000
if runt_started
  let gap_runt_ns = (t_p2_on - max(t_ph1, t_ph1b)) * 1e9
end
let runt_p2_on_ns = t_p2_on * 1e9
let runt_gs_on_ns = t_gs_on * 1e9
let gap_runt_gate_ns = 1000
if runt_gate_moved
  let gap_runt_gate_ns = (t_gs_on - max(max(t_go, t_gob), max(t_gi, t_gib))) * 1e9
end

let gap_close_0_ns = $gap_close_0_ns
let gap_open_0_ns = $gap_open_0_ns
let gap_close_1_ns = $gap_close_1_ns
let gap_open_1_ns = $gap_open_1_ns
let gap_close_2_ns = $gap_close_2_ns
let gap_open_2_ns = $gap_open_2_ns
let gap_close_3_ns = $gap_close_3_ns
let gap_open_3_ns = $gap_open_3_ns
let gap_21_1_ns = $gap_21_1_ns
let gap_12_1_ns = $gap_12_1_ns
let gap_21_2_ns = $gap_21_2_ns
let gap_12_2_ns = $gap_12_2_ns
let gap_21_3_ns = $gap_21_3_ns
let gap_12_3_ns = $gap_12_3_ns
let gap_21_4_ns = $gap_21_4_ns
let gap_12_4_ns = $gap_12_4_ns
let gate_min_ns = $gate_min_ns
let phase_min_ns = $phase_min_ns
let t_ph1_first = $t_ph1_first
let gap_min_ns = min(min(gate_min_ns, phase_min_ns), min(gap_runt_ns, gap_runt_gate_ns))
let gap_pass = 0
if gap_min_ns ge 0.3
  let gap_pass = 1
end
let t_ph1_first_ns = t_ph1_first * 1e9
print gap_min_ns gap_pass gate_min_ns phase_min_ns gap_runt_ns gap_runt_gate_ns runt_started runt_gate_moved runt_ph1_peak t_ph1_first_ns runt_p2_on_ns runt_gs_on_ns gap_close_0_ns gap_open_0_ns gap_close_1_ns gap_open_1_ns gap_close_2_ns gap_open_2_ns gap_close_3_ns gap_open_3_ns gap_21_1_ns gap_12_1_ns gap_21_2_ns gap_12_2_ns gap_21_3_ns gap_12_3_ns gap_21_4_ns gap_12_4_ns
rusage totalcputime
.endc"}
