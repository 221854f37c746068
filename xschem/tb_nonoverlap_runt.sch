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
C {devices/vsource.sym} -440 300 0 0 {name=Ven value="pwl(0 0 3n 0 3.1n \{vdd\} \{trunt\} \{vdd\} \{trunt+100p\} 0)" savecurrent=false}
C {devices/lab_pin.sym} -440 270 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/gnd.sym} -440 330 0 0 {name=l20 lab=0}
C {devices/vsource.sym} -320 300 0 0 {name=Vclk value="pulse(0 \{vdd\} 5n 100p 100p 3.9n 8n)" savecurrent=false}
C {devices/lab_pin.sym} -320 270 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/gnd.sym} -320 330 0 0 {name=l22 lab=0}
C {devices/code_shown.sym} 300 -900 0 0 {name=NGSPICE only_toplevel=true
value="
.param trunt=20n
.control
* FIRST PHASE 1
* A short run to the first phase 1 gives the delay from the CLK edge at 5 ns to PH1 passing 10 % of VDD and
* the gap before it.
tran 10p 10n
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

let delay = 1n
let chain = 0
if rise1 gt 0
  let delay = min(rise1 - 5n, 2.6n)
  if fall2 gt 0 and rise2b gt 0
    let chain = rise1 - max(fall2, rise2b)
  end
end
let delay_ns = delay * 1e9
let chain_ns = chain * 1e9
set delay_ns = $&delay_ns
set chain_ns = $&chain_ns

* SEARCH
* EN falling just before PH1 would reach 10 % cuts phase 1 to a runt, and the delay chain is then least set.
* Short runs bisect the EN fall between 0.6 ns before PH1's 10 % crossing (no phase 1) and the crossing
* itself (phase 1 started) to 0.15 ps, and the gap is taken in the last run in which phase 1 started. The
* runs let the step grow to 50 ps where nothing switches, and every one of them takes the same steps.
* A bracket that does not hold, or a run that never sees phase 2 start again, leaves a gap of 0. Vectors
* do not outlive their run, so the search keeps its state in variables.
let early = 5n + delay - 0.6n
let late = 5n + delay
let stop = late + 2.5n
set early = $&early
set late = $&late
set stop = $&stop
set gap_runt = 0
set peak_runt = 0
set bracket = 1
set runs = 0
repeat 13
  let runs = $runs
  let bracket = $bracket
  if bracket eq 1
    let when = ($early + $late) / 2
    if runs eq 0
      let when = $early
    end
    set when = $&when
    let fall_en = when - 50p
    alterparam trunt = $&fall_en
    reset
    tran 10p $stop 0 50p

    let runs = $runs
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
    let started = vecmax((1 - off1) * (t gt 5n))
    if runs eq 0
      if started
        set bracket = 0
      end
    else
      if started
        set late = $when

        * GAP AFTER THE RUNT
        let i = floor(mean(t lt 5n) * n + 0.5)
        let went_off2 = 0
        let went_on1 = 0
        let found_off1 = 0
        let found_on2 = 0
        let t_off1 = 0
        let t_on2 = 0
        while i lt n and found_on2 + found_off1 lt 2
          let j = i - 1
          let dt = t[i] - t[j]
          if off2[i] gt off2[j]
            let went_off2 = 1
          end
          if off1[i] lt off1[j]
            let went_on1 = 1
          end
          if went_on1 and found_off1 eq 0 and off1[i] gt off1[j]
            let c1 = t[j]
            let c1b = t[j]
            if low1[i] ne low1[j]
              let c1 = t[j] + (lo - p1[j]) / (p1[i] - p1[j]) * dt
            end
            if high1[i] ne high1[j]
              let c1b = t[j] + (hi - p1b[j]) / (p1b[i] - p1b[j]) * dt
            end
            let t_off1 = max(c1, c1b)
            let found_off1 = 1
          end
          if went_off2 and went_on1 and found_on2 eq 0 and off2[i] lt off2[j]
            let c2 = t[i]
            let c2b = t[i]
            if low2[i] ne low2[j]
              let c2 = t[j] + (lo - p2[j]) / (p2[i] - p2[j]) * dt
            end
            if high2[i] ne high2[j]
              let c2b = t[j] + (hi - p2b[j]) / (p2b[i] - p2b[j]) * dt
            end
            let t_on2 = min(c2, c2b)
            let found_on2 = 1
          end
          let i = i + 1
        end

        * Phase 2 starting while phase 1 is still on gives a negative gap.
        let gap_runt = 0
        if found_on2
          let gap_runt = t_on2 - t_off1
          if found_off1 eq 0
            let gap_runt = min(t_on2 - t[n - 1], 0)
          end
        end
        let peak_runt = vecmax(p1 * (t gt 5n)) / mean(v(vdd))
        set gap_runt = $&gap_runt
        set peak_runt = $&peak_runt
      else
        set early = $when
      end
    end
    let runs = runs + 1
    set runs = $&runs
  end
end

* FIGURES
let gap_runt_ns = $gap_runt * 1e9
let runt_offset_ns = ($late - 5n) * 1e9 - $delay_ns
let runt_ph1_peak = $peak_runt
let gap_first_ns = $chain_ns
let en_delay_ns = $delay_ns
print gap_runt_ns
print runt_offset_ns
print runt_ph1_peak
print gap_first_ns
print en_delay_ns
.endc
"}
