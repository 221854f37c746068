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
C {devices/vsource.sym} -560 300 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -560 270 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -560 330 0 0 {name=l18 lab=0}
C {devices/vsource.sym} -440 300 0 0 {name=Ven value="pwl(0 0 3n 0 3.1n \{vdd\} \{ten0\} \{vdd\} \{ten0+100p\} 0 59.2n 0 59.3n \{vdd\} \{ten1\} \{vdd\} \{ten1+100p\} 0 67.2n 0 67.3n \{vdd\} \{ten2\} \{vdd\} \{ten2+100p\} 0 75.2n 0 75.3n \{vdd\} \{ten3\} \{vdd\} \{ten3+100p\} 0 83.2n 0 83.3n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -440 270 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/gnd.sym} -440 330 0 0 {name=l20 lab=0}
C {devices/vsource.sym} -320 300 0 0 {name=Vclk value="pulse(0 \{vdd\} 5n 100p 100p 3.9n 8n)" savecurrent=false}
C {devices/lab_pin.sym} -320 270 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/gnd.sym} -320 330 0 0 {name=l22 lab=0}
C {devices/code_shown.sym} 300 -600 0 0 {name=NGSPICE only_toplevel=true
value="
.param ten0=55n ten1=63n ten2=71n ten3=79n
.control
* FIRST PHASE 1
* A short run to the first phase 1 gives the delay from the CLK edge at 5 ns to PH1 passing 10 % of VDD and
* the gap before it, which place the EN falls of the main run.
tran 10p 10n 0 20p
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let t = time
let n = length(t)
let p1 = v(ph1)
let p2 = v(ph2)
let p2b = v(ph2b)
let rise1 = 0
let fall2 = 0
let rise2b = 0
let i = floor(mean(t lt 5n) * n + 0.5)
while i lt n
  let j = i - 1
  let dt = t[i] - t[j]
  if rise1 eq 0 and p1[j] lt lo and p1[i] ge lo
    let rise1 = t[j] + (lo - p1[j]) / (p1[i] - p1[j]) * dt
  end
  if fall2 eq 0 and p2[j] ge lo and p2[i] lt lo
    let fall2 = t[j] + (lo - p2[j]) / (p2[i] - p2[j]) * dt
  end
  if rise2b eq 0 and p2b[j] le hi and p2b[i] gt hi
    let rise2b = t[j] + (hi - p2b[j]) / (p2b[i] - p2b[j]) * dt
  end
  let i = i + 1
end

* EN FALLS
* Test k starts phase 1 with the CLK edge at 53 + 8 k ns, and EN passes half VDD k/3 of that gap after PH1
* passes 10 %. A missing edge leaves 1 ns for both, and the main run then counts too few transitions.
let delay = 1n
let chain = 1n
if rise1 gt 0
  let delay = min(rise1 - 5n, 2.6n)
  if fall2 gt 0 and rise2b gt 0
    let chain = min(max(rise1 - max(fall2, rise2b), 0), 1.3n)
  end
end
let fall_en = 53n + delay - 50p
alterparam ten0 = $&fall_en
let fall_en = 61n + delay + chain / 3 - 50p
alterparam ten1 = $&fall_en
let fall_en = 69n + delay + 2 * chain / 3 - 50p
alterparam ten2 = $&fall_en
let fall_en = 77n + delay + chain - 50p
alterparam ten3 = $&fall_en
let delay_ns = delay * 1e9
let step_ns = chain / 3 * 1e9
set delay_ns = $&delay_ns
set step_ns = $&step_ns
reset

* Steps grow to 20 ps at most where nothing switches. Before layout, against a 10 ps limit, the gaps moved by
* 1.9 ps at most at typ and 1.08 V, ff_cold and 1.32 V and ss_hot and 1.08 V, and the run took a third less.
tran 10p 84n 0 20p

* PHASE STATES
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let t = time
let n = length(t)
let p1 = v(ph1)
let p1b = v(ph1b)
let p2 = v(ph2)
let p2b = v(ph2b)
let low1 = p1 lt lo
let high1 = p1b gt hi
let low2 = p2 lt lo
let high2 = p2b gt hi
let off1 = low1 * high1
let off2 = low2 * high2

* WINDOW
* The window opens after one whole phase period. The CLK edges at 21 ns to 45 ns give two transitions of
* each kind, and each EN test adds one forced transition from phase 1 to phase 2 and one from phase 2 to
* phase 1 at its CLK edge.
let tests = 4
let expected = 2 + tests
let i = floor(mean(t lt 16n) * n + 0.5)
let count_12 = 0
let count_21 = 0
let count_en = 0
let starts_1 = 0
let starts_2 = 0
let gap_12 = 1
let gap_21 = 1
let gap_en = 1
let armed_12 = 0
let armed_21 = 0
let overlap_12 = 0
let overlap_21 = 0
let t_off1 = 0
let t_off2 = 0
let t_on1 = 0
let t_on2 = 0

while i lt n
  let j = i - 1
  if off1[i] ne off1[j] or off2[i] ne off2[j]
    let dt = t[i] - t[j]

    * CROSSING TIMES
    * A signal that did not cross in this step takes the end of the step that cannot decide,
    * the start when the phase turns off (later crossing) and the end when it starts (earlier crossing).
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

    * PHASE OFF
    if off1[i] gt off1[j]
      let t_off1 = max(c1, c1b)
      if overlap_12
        let gap_12 = min(gap_12, t_on2 - t_off1)
        let count_12 = count_12 + 1
        let overlap_12 = 0
        if t_off1 gt 52n
          let gap_en = min(gap_en, t_on2 - t_off1)
          let count_en = count_en + 1
        end
      else
        let armed_12 = 1
      end
    end
    if off2[i] gt off2[j]
      let t_off2 = max(c2, c2b)
      if overlap_21
        let gap_21 = min(gap_21, t_on1 - t_off2)
        let count_21 = count_21 + 1
        let overlap_21 = 0
      else
        let armed_21 = 1
      end
    end

    * PHASE ON
    * Offs are taken first, so an off and a start in the same step pair up with the right sign.
    if off1[i] lt off1[j]
      let t_on1 = min(c1, c1b)
      let starts_1 = starts_1 + 1
      let armed_12 = 0
      if off2[i] eq 0
        let overlap_21 = 1
      else
        if armed_21
          let gap_21 = min(gap_21, t_on1 - t_off2)
          let count_21 = count_21 + 1
          let armed_21 = 0
        end
      end
    end
    if off2[i] lt off2[j]
      let t_on2 = min(c2, c2b)
      let starts_2 = starts_2 + 1
      let armed_21 = 0
      if off1[i] eq 0
        let overlap_12 = 1
      else
        if armed_12
          let gap_12 = min(gap_12, t_on2 - t_off1)
          let count_12 = count_12 + 1
          let armed_12 = 0
          if t_off1 gt 52n
            let gap_en = min(gap_en, t_on2 - t_off1)
            let count_en = count_en + 1
          end
        end
      end
    end
  end
  let i = i + 1
end

* MISSING OR EXTRA EDGES
* A count off the expected one clamps that gap to 0 at most, so a phase that stops toggling or pulses twice
* cannot pass.
if count_12 ne expected or starts_2 ne expected
  let gap_12 = min(gap_12, 0)
end
if count_21 ne expected or starts_1 ne expected
  let gap_21 = min(gap_21, 0)
end
if count_en ne tests
  let gap_en = min(gap_en, 0)
end

* FIGURES
let gap_12_ns = gap_12 * 1e9
let gap_21_ns = gap_21 * 1e9
let gap_en_ns = gap_en * 1e9
let gap_min_ns = min(gap_12_ns, gap_21_ns)
let transitions_12 = count_12
let transitions_21 = count_21
let transitions_en = count_en
let phase1_starts = starts_1
let phase2_starts = starts_2
let en_delay_ns = $delay_ns
let en_step_ns = $step_ns
print gap_min_ns
print gap_12_ns
print gap_21_ns
print gap_en_ns
print transitions_12
print transitions_21
print transitions_en
print phase1_starts
print phase2_starts
print en_delay_ns
print en_step_ns
.endc
"}
