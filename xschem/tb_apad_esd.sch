v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/isource.sym} -300 60 2 0 {name=Ihbm_pos value="EXP(0 1.33 0 2n 10n 150n)"}
C {devices/lab_pin.sym} -300 30 0 0 {name=l1 sig_type=std_logic lab=pad_pos}
C {devices/gnd.sym} -300 90 0 0 {name=l2 lab=0}
C {apad.sym} 0 0 0 0 {name=xpad_pos}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=pad_pos}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=core_pos}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l5 sig_type=std_logic lab=vddpin_pos}
C {devices/lab_pin.sym} 0 60 0 0 {name=l6 sig_type=std_logic lab=vsspin_pos}
C {devices/vsource.sym} 200 -220 0 0 {name=Vvdd_pos value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 -250 0 0 {name=l7 sig_type=std_logic lab=vddpin_pos}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l8 sig_type=std_logic lab=vdd_pos}
C {devices/capa.sym} 200 -120 0 0 {name=Cvdd_pos value=1n footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l9 sig_type=std_logic lab=vdd_pos}
C {devices/gnd.sym} 200 -90 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 0 160 0 0 {name=Vvss_pos value=0 savecurrent=false}
C {devices/lab_pin.sym} 0 130 0 0 {name=l11 sig_type=std_logic lab=vsspin_pos}
C {devices/gnd.sym} 0 190 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 200 0 3 0 {name=Vcore_pos value=0 savecurrent=false}
C {devices/lab_pin.sym} 170 0 0 0 {name=l13 sig_type=std_logic lab=core_pos}
C {devices/lab_pin.sym} 230 0 0 1 {name=l14 sig_type=std_logic lab=in_pos}
C {tchannel.sym} 480 0 0 0 {name=xchannel_pos}
C {devices/lab_pin.sym} 360 -40 0 0 {name=l15 sig_type=std_logic lab=in_pos}
C {devices/lab_pin.sym} 600 -40 0 1 {name=l16 sig_type=std_logic lab=out_pos}
C {devices/lab_pin.sym} 360 0 0 0 {name=l17 sig_type=std_logic lab=mid_pos}
C {devices/lab_pin.sym} 600 0 0 1 {name=l18 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 360 40 0 0 {name=l19 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 600 40 0 1 {name=l20 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l22 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 440 100 0 0 {name=l23 sig_type=std_logic lab=vdd_pos}
C {devices/lab_pin.sym} 520 100 0 1 {name=l24 sig_type=std_logic lab=0}
C {devices/capa.sym} 700 100 0 0 {name=Cout_pos value=1p footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 700 70 0 0 {name=l25 sig_type=std_logic lab=out_pos}
C {devices/gnd.sym} 700 130 0 0 {name=l26 lab=0}
C {devices/vcvs.sym} 1000 -100 0 0 {name=Epad_pos value=1}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l27 sig_type=std_logic lab=copy_pad_pos}
C {devices/gnd.sym} 1000 -70 0 0 {name=l28 lab=0}
C {devices/lab_pin.sym} 960 -120 0 0 {name=l29 sig_type=std_logic lab=pad_pos}
C {devices/lab_pin.sym} 960 -80 0 0 {name=l30 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 1000 200 0 0 {name=Ecore_pos value=1}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l31 sig_type=std_logic lab=copy_core_pos}
C {devices/gnd.sym} 1000 230 0 0 {name=l32 lab=0}
C {devices/lab_pin.sym} 960 180 0 0 {name=l33 sig_type=std_logic lab=core_pos}
C {devices/lab_pin.sym} 960 220 0 0 {name=l34 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1200 -100 0 0 {name=Vreplica_pos value=0 savecurrent=false}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l35 sig_type=std_logic lab=copy_pad_pos}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l36 sig_type=std_logic lab=replica_pos}
C {sg13g2_pr/rppd.sym} 1200 50 0 0 {name=Rreplica_pos
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l37 sig_type=std_logic lab=replica_pos}
C {devices/lab_pin.sym} 1200 80 0 0 {name=l38 sig_type=std_logic lab=copy_core_pos}
C {devices/isource.sym} -300 760 0 0 {name=Ihbm_neg value="EXP(0 1.33 0 2n 10n 150n)"}
C {devices/lab_pin.sym} -300 730 0 0 {name=l39 sig_type=std_logic lab=pad_neg}
C {devices/gnd.sym} -300 790 0 0 {name=l40 lab=0}
C {apad.sym} 0 700 0 0 {name=xpad_neg}
C {devices/lab_pin.sym} -80 700 0 0 {name=l41 sig_type=std_logic lab=pad_neg}
C {devices/lab_pin.sym} 80 700 0 1 {name=l42 sig_type=std_logic lab=core_neg}
C {devices/lab_pin.sym} 0 640 0 0 {name=l43 sig_type=std_logic lab=vddpin_neg}
C {devices/lab_pin.sym} 0 760 0 0 {name=l44 sig_type=std_logic lab=vsspin_neg}
C {devices/vsource.sym} 200 480 0 0 {name=Vvdd_neg value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 450 0 0 {name=l45 sig_type=std_logic lab=vddpin_neg}
C {devices/lab_pin.sym} 200 510 0 0 {name=l46 sig_type=std_logic lab=vdd_neg}
C {devices/capa.sym} 200 580 0 0 {name=Cvdd_neg value=1n footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 200 550 0 0 {name=l47 sig_type=std_logic lab=vdd_neg}
C {devices/gnd.sym} 200 610 0 0 {name=l48 lab=0}
C {devices/vsource.sym} 0 860 0 0 {name=Vvss_neg value=0 savecurrent=false}
C {devices/lab_pin.sym} 0 830 0 0 {name=l49 sig_type=std_logic lab=vsspin_neg}
C {devices/gnd.sym} 0 890 0 0 {name=l50 lab=0}
C {devices/vsource.sym} 200 700 3 0 {name=Vcore_neg value=0 savecurrent=false}
C {devices/lab_pin.sym} 170 700 0 0 {name=l51 sig_type=std_logic lab=core_neg}
C {devices/lab_pin.sym} 230 700 0 1 {name=l52 sig_type=std_logic lab=in_neg}
C {tchannel.sym} 480 700 0 0 {name=xchannel_neg}
C {devices/lab_pin.sym} 360 660 0 0 {name=l53 sig_type=std_logic lab=in_neg}
C {devices/lab_pin.sym} 600 660 0 1 {name=l54 sig_type=std_logic lab=out_neg}
C {devices/lab_pin.sym} 360 700 0 0 {name=l55 sig_type=std_logic lab=mid_neg}
C {devices/lab_pin.sym} 600 700 0 1 {name=l56 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 360 740 0 0 {name=l57 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 600 740 0 1 {name=l58 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 440 600 0 0 {name=l59 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 520 600 0 1 {name=l60 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 440 800 0 0 {name=l61 sig_type=std_logic lab=vdd_neg}
C {devices/lab_pin.sym} 520 800 0 1 {name=l62 sig_type=std_logic lab=0}
C {devices/capa.sym} 700 800 0 0 {name=Cout_neg value=1p footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 700 770 0 0 {name=l63 sig_type=std_logic lab=out_neg}
C {devices/gnd.sym} 700 830 0 0 {name=l64 lab=0}
C {devices/vcvs.sym} 1000 600 0 0 {name=Epad_neg value=1}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l65 sig_type=std_logic lab=copy_pad_neg}
C {devices/gnd.sym} 1000 630 0 0 {name=l66 lab=0}
C {devices/lab_pin.sym} 960 580 0 0 {name=l67 sig_type=std_logic lab=pad_neg}
C {devices/lab_pin.sym} 960 620 0 0 {name=l68 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 1000 900 0 0 {name=Ecore_neg value=1}
C {devices/lab_pin.sym} 1000 870 0 1 {name=l69 sig_type=std_logic lab=copy_core_neg}
C {devices/gnd.sym} 1000 930 0 0 {name=l70 lab=0}
C {devices/lab_pin.sym} 960 880 0 0 {name=l71 sig_type=std_logic lab=core_neg}
C {devices/lab_pin.sym} 960 920 0 0 {name=l72 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1200 600 0 0 {name=Vreplica_neg value=0 savecurrent=false}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l73 sig_type=std_logic lab=copy_pad_neg}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l74 sig_type=std_logic lab=replica_neg}
C {sg13g2_pr/rppd.sym} 1200 750 0 0 {name=Rreplica_neg
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l75 sig_type=std_logic lab=replica_neg}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l76 sig_type=std_logic lab=copy_core_neg}
C {devices/isource.sym} -300 1500 2 0 {name=Iref value=10m}
C {devices/lab_pin.sym} -300 1470 0 0 {name=l77 sig_type=std_logic lab=rref}
C {devices/gnd.sym} -300 1530 0 0 {name=l78 lab=0}
C {sg13g2_pr/rppd.sym} -120 1500 0 0 {name=Rref
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -120 1470 0 0 {name=l79 sig_type=std_logic lab=rref}
C {devices/gnd.sym} -120 1530 0 0 {name=l80 lab=0}
C {devices/code_shown.sym} -300 -900 0 0 {name=NGSPICE only_toplevel=true
value="
.ic v(vdd_pos)=0 v(vdd_neg)=0
.option method=gear

.control
set num_threads=1
* Keep tstep at 0.1 ns. The pad charges by hundreds of volts per nanosecond before the diodes conduct, and
* with a 1 ns tstep the extracted run at typ stopped on a timestep too small.
tran 0.1n 600n 0 1n

* A transient that stops early must fail the run rather than leave short vectors to measure.
let last = time[length(time) - 1]
if last lt 600n
  echo Error: the transient stopped at $&last s
  quit 1
end

* RPPD AT THIS CORNER
let rppd_ohm = mean(v(rref)) / 10e-3

* CURRENTS
* Sense sources read positive out of the VDD and VSS pins and out of CORE into the channel. The rppd
* current is read in a replica held at the pad's terminal voltages, because (V(PAD) - V(CORE)) / R reads
* high once the rppd saturates at these voltages.
let secondary_pos = vreplica_pos#branch - vcore_pos#branch
let secondary_neg = vreplica_neg#branch - vcore_neg#branch

* PEAKS
let stripe_um = 2 * 28
let pad_v_pos = vecmax(abs(v(pad_pos)))
let core_v_pos = vecmax(abs(v(core_pos)))
let rppd_ma_pos = vecmax(abs(vreplica_pos#branch)) * 1e3
let secondary_ma_pos = vecmax(abs(secondary_pos)) * 1e3
let dpantenna_a_pos = vecmax(abs(vvdd_pos#branch))
let dantenna_a_pos = vecmax(abs(vvss_pos#branch - secondary_pos))
let dpantenna_ma_um_pos = dpantenna_a_pos / stripe_um * 1e3
let dantenna_ma_um_pos = dantenna_a_pos / stripe_um * 1e3

let pad_v_neg = vecmax(abs(v(pad_neg)))
let core_v_neg = vecmax(abs(v(core_neg)))
let rppd_ma_neg = vecmax(abs(vreplica_neg#branch)) * 1e3
let secondary_ma_neg = vecmax(abs(secondary_neg)) * 1e3
let dpantenna_a_neg = vecmax(abs(vvdd_neg#branch))
let dantenna_a_neg = vecmax(abs(vvss_neg#branch - secondary_neg))
let dpantenna_ma_um_neg = dpantenna_a_neg / stripe_um * 1e3
let dantenna_ma_um_neg = dantenna_a_neg / stripe_um * 1e3

* FIGURES
print rppd_ohm
print pad_v_pos
print core_v_pos
print rppd_ma_pos
print secondary_ma_pos
print dpantenna_a_pos
print dantenna_a_pos
print dpantenna_ma_um_pos
print dantenna_ma_um_pos
print pad_v_neg
print core_v_neg
print rppd_ma_neg
print secondary_ma_neg
print dpantenna_a_neg
print dantenna_a_neg
print dpantenna_ma_um_neg
print dantenna_ma_um_neg
.endc
"}
