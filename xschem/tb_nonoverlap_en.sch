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
C {devices/vsource.sym} -560 300 0 0 {name=Vdd value="pwl(0 0 40n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -560 270 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -560 330 0 0 {name=l18 lab=0}
C {devices/vsource.sym} -440 300 0 0 {name=Ven value="pwl(0 0 50n 0 50.1n \{vdd\} 102n \{vdd\} 102.1n 0 115n 0 115.1n \{vdd\} 160n \{vdd\} 160.1n 0 165n 0 165.1n \{vdd\} \{ten\} \{vdd\} \{ten+100p\} 0)" savecurrent=false}
C {devices/lab_pin.sym} -440 270 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/gnd.sym} -440 330 0 0 {name=l20 lab=0}
C {devices/vsource.sym} -320 300 0 0 {name=Vclk value="pwl(0 0 55n 0 55.1n \{vdd\} 60n \{vdd\} 60.1n 0 65n 0 65.1n \{vdd\} 70n \{vdd\} 70.1n 0 75n 0 75.1n \{vdd\} 80n \{vdd\} 80.1n 0 85n 0 85.1n \{vdd\} 90n \{vdd\} 90.1n 0 95n 0 95.1n \{vdd\} 100n \{vdd\} 100.1n 0 122n 0 122.1n \{vdd\} 127n \{vdd\} 127.1n 0 132n 0 132.1n \{vdd\} 137n \{vdd\} 137.1n 0 142n 0 142.1n \{vdd\} 147n \{vdd\} 147.1n 0 152n 0 152.1n \{vdd\} 157n \{vdd\} 157.1n 0 170n 0 170.1n \{vdd\} 175n \{vdd\} 175.1n 0)" savecurrent=false}
C {devices/lab_pin.sym} -320 270 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/gnd.sym} -320 330 0 0 {name=l22 lab=0}
C {devices/code_shown.sym} 300 -900 0 0 {name=NGSPICE only_toplevel=true
value="
.param ten=172n
.control
* FIRST PHASE 1
* A run to the first phase 1 gives the delay from the CLK edge at 55 ns to PH1 passing 10 % of VDD, which
* places the last EN fall 0.2 ns after PH1 rises. A missing edge leaves 1 ns.
tran 10p 58n
let lo = 0.1 * vecmax(v(vdd))
let t = time
let n = length(t)
let p1 = v(ph1)
let rise1 = 0
let i = floor(mean(t lt 55n) * n + 0.5)
while i lt n and rise1 eq 0
  let j = i - 1
  if p1[j] lt lo and p1[i] ge lo
    let rise1 = t[j] + (lo - p1[j]) / (p1[i] - p1[j]) * (t[i] - t[j])
  end
  let i = i + 1
end
let delay = 1n
if rise1 gt 0
  let delay = min(rise1 - 55n, 4n)
end
let fall_en = 170n + delay + 0.2n - 50p
alterparam ten = $&fall_en
set fall_en = $&fall_en
reset

tran 10p 180n

* LEVELS
let supply = vecmax(v(vdd))
let lo = 0.1 * supply
let hi = 0.9 * supply
let half = 0.5 * supply
let t = time
let n = length(t)
let p1 = v(ph1)
let p1b = v(ph1b)
let p2 = v(ph2)
let p2b = v(ph2b)
let enable = v(en)
let low1 = p1 lt lo
let high1 = p1b gt hi
let low2 = p2 lt lo
let high2 = p2b gt hi
let off1 = low1 * high1
let off2 = low2 * high2
let above1 = p1 gt half
let above_en = enable gt half

* POWER-UP
let ph1_powerup_max_v = vecmax(p1 * (t lt 49.9n))
let k = floor(mean(t lt 49.9n) * n + 0.5)
let ph2_powerup_v = p2[k]

* FIRST PHASE 1 AFTER EN RISES
* Widths are taken at half VDD, of the first PH1 pulse after EN rises and of the pulse after it.
* A missing edge leaves the ratio at 0.
compose starts values 50n 115n
compose stops values 102n 160n
let ratios = 0 * vector(2)
let w = 0
while w lt 2
  let i = floor(mean(t lt starts[w]) * n + 0.5)
  let last = floor(mean(t lt stops[w]) * n + 0.5)
  let marks = 0 * vector(4)
  let edges = 0
  let rising = 1
  while i lt last and edges lt 4
    let j = i - 1
    if above1[j] ne rising and above1[i] eq rising
      let marks[edges] = t[j] + (half - p1[j]) / (p1[i] - p1[j]) * (t[i] - t[j])
      let edges = edges + 1
      let rising = 1 - rising
    end
    let i = i + 1
  end
  if edges eq 4
    let ratios[w] = (marks[1] - marks[0]) / (marks[3] - marks[2])
  end
  let w = w + 1
end
let start_ph1_ratio = ratios[0]
let restart_ph1_ratio = ratios[1]

* EN LOW IN PHASE 1
* CLK has stayed low since the edge at 95 ns started phase 1, and EN falls at 102 ns. CLK stops again after the
* edge at 170 ns, and EN falls 0.2 ns after PH1 rises. The gap rule is that of tb_phasegap, applied to the one
* transition from phase 1 to phase 2 after each EN fall, and each window opens as EN starts to fall.
compose from values 102n $fall_en
compose until values 112n 180n
let gaps = 0 * vector(2)
let delays = 1000 + 0 * vector(2)
let w = 0
while w lt 2
  let i = floor(mean(t lt from[w]) * n + 0.5)
  let last = floor(mean(t lt until[w]) * n + 0.5)
  let t_en = 0
  let t_off1 = 0
  let t_on2 = 0
  let went_off = 0
  let armed = 0
  let overlap = 0
  let done = 0
  while i lt last and done eq 0
    let j = i - 1
    let dt = t[i] - t[j]
    if above_en[i] lt above_en[j]
      let t_en = t[j] + (half - enable[j]) / (enable[i] - enable[j]) * dt
    end

    * CROSSING TIMES
    * A signal that did not cross in this step takes the end of the step that cannot decide.
    if off1[i] ne off1[j]
      let fallback = t[j] + (1 - off1[i]) * dt
      let c1 = fallback
      let c1b = fallback
      if low1[i] ne low1[j]
        let c1 = t[j] + (lo - p1[j]) / (p1[i] - p1[j]) * dt
      end
      if high1[i] ne high1[j]
        let c1b = t[j] + (hi - p1b[j]) / (p1b[i] - p1b[j]) * dt
      end
    end
    if off2[i] ne off2[j]
      let fallback = t[j] + (1 - off2[i]) * dt
      let c2 = fallback
      let c2b = fallback
      if low2[i] ne low2[j]
        let c2 = t[j] + (lo - p2[j]) / (p2[i] - p2[j]) * dt
      end
      if high2[i] ne high2[j]
        let c2b = t[j] + (hi - p2b[j]) / (p2b[i] - p2b[j]) * dt
      end
    end

    * PHASE 1 OFF
    if off1[i] gt off1[j]
      let t_off1 = max(c1, c1b)
      let went_off = 1
      if overlap
        let gaps[w] = t_on2 - t_off1
        let done = 1
      else
        let armed = 1
      end
    end
    if off1[i] lt off1[j]
      let armed = 0
    end

    * PHASE 2 ON
    if off2[i] lt off2[j]
      let t_on2 = min(c2, c2b)
      if off1[i] eq 0
        let overlap = 1
      else
        if armed
          let gaps[w] = t_on2 - t_off1
          let done = 1
        end
      end
    end
    let i = i + 1
  end
  * Phase 1 still on at the end of the window leaves a delay of 1000 ns.
  if went_off
    let delays[w] = (t_off1 - t_en) * 1e9
  end
  let w = w + 1
end
let en_low_gap_ns = gaps[0] * 1e9
let en_low_delay_ns = delays[0]
let en_early_gap_ns = gaps[1] * 1e9
let en_early_delay_ns = delays[1]

* EN RISES WITH CLK STOPPED
let hold_ph1_max_v = vecmax(p1 * (t ge 115n) * (t lt 122n))

* EN LOW IN PHASE 2
let ph1_en_low_max_v = vecmax(p1 * (t ge 160n) * (t lt 170n))

* PULSES
* Rising crossings of 90 % of VDD after power-up, so that a droop that recovers counts as a second pulse.
* Phase 1 starts at the CLK edges at 55, 75, 95, 122, 142 and 170 ns, and phase 2 after the edges at 65, 85,
* 132 and 152 ns and after each of the two EN falls in phase 1.
let full1 = p1 gt hi
let full2 = p2 gt hi
let ph1_pulses = 0
let ph2_pulses = 0
let i = floor(mean(t lt 45n) * n + 0.5)
while i lt n
  let j = i - 1
  if full1[i] gt full1[j]
    let ph1_pulses = ph1_pulses + 1
  end
  if full2[i] gt full2[j]
    let ph2_pulses = ph2_pulses + 1
  end
  let i = i + 1
end

* FIGURES
print ph1_powerup_max_v
print ph2_powerup_v
print start_ph1_ratio
print en_low_gap_ns
print en_low_delay_ns
print en_early_gap_ns
print en_early_delay_ns
print hold_ph1_max_v
print restart_ph1_ratio
print ph1_en_low_max_v
print ph1_pulses
print ph2_pulses
.endc
"}
