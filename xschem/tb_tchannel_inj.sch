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
C {devices/capa.sym} 300 100 0 0 {name=Cout value=1p footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=lCoutp sig_type=std_logic lab=out}
C {devices/gnd.sym} 300 130 0 0 {name=lCoutg lab=0}
C {tchannel.sym} 600 400 0 0 {name=x2}
C {devices/lab_pin.sym} 480 360 0 0 {name=lx2IN sig_type=std_logic lab=i1pad}
C {devices/lab_pin.sym} 720 360 0 1 {name=lx2OUT sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 400 0 0 {name=lx2MID sig_type=std_logic lab=i1mid}
C {devices/lab_pin.sym} 720 400 0 1 {name=lx2VCM sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 440 0 0 {name=lx2S sig_type=std_logic lab=i1s}
C {devices/lab_pin.sym} 720 440 0 1 {name=lx2SB sig_type=std_logic lab=i1sb}
C {devices/lab_pin.sym} 560 300 0 0 {name=lx2H sig_type=std_logic lab=i1h}
C {devices/lab_pin.sym} 640 300 0 1 {name=lx2HB sig_type=std_logic lab=i1hb}
C {devices/lab_pin.sym} 560 500 0 0 {name=lx2VDD sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 500 0 1 {name=lx2VSS sig_type=std_logic lab=0}
C {sg13g2_pr/rppd.sym} 300 360 0 0 {name=Ri1
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 330 0 0 {name=lRi1p sig_type=std_logic lab=i1src}
C {devices/lab_pin.sym} 300 390 0 0 {name=lRi1m sig_type=std_logic lab=i1pad}
C {tchannel.sym} 1200 400 0 0 {name=x3}
C {devices/lab_pin.sym} 1080 360 0 0 {name=lx3IN sig_type=std_logic lab=i2pad}
C {devices/lab_pin.sym} 1320 360 0 1 {name=lx3OUT sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 400 0 0 {name=lx3MID sig_type=std_logic lab=i2mid}
C {devices/lab_pin.sym} 1320 400 0 1 {name=lx3VCM sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1080 440 0 0 {name=lx3S sig_type=std_logic lab=i2s}
C {devices/lab_pin.sym} 1320 440 0 1 {name=lx3SB sig_type=std_logic lab=i2sb}
C {devices/lab_pin.sym} 1160 300 0 0 {name=lx3H sig_type=std_logic lab=i2h}
C {devices/lab_pin.sym} 1240 300 0 1 {name=lx3HB sig_type=std_logic lab=i2hb}
C {devices/lab_pin.sym} 1160 500 0 0 {name=lx3VDD sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 500 0 1 {name=lx3VSS sig_type=std_logic lab=0}
C {sg13g2_pr/rppd.sym} 900 360 0 0 {name=Ri2
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 330 0 0 {name=lRi2p sig_type=std_logic lab=i2src}
C {devices/lab_pin.sym} 900 390 0 0 {name=lRi2m sig_type=std_logic lab=i2pad}
C {tchannel.sym} 1800 400 0 0 {name=x4}
C {devices/lab_pin.sym} 1680 360 0 0 {name=lx4IN sig_type=std_logic lab=i3pad}
C {devices/lab_pin.sym} 1920 360 0 1 {name=lx4OUT sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1680 400 0 0 {name=lx4MID sig_type=std_logic lab=i3mid}
C {devices/lab_pin.sym} 1920 400 0 1 {name=lx4VCM sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1680 440 0 0 {name=lx4S sig_type=std_logic lab=i3s}
C {devices/lab_pin.sym} 1920 440 0 1 {name=lx4SB sig_type=std_logic lab=i3sb}
C {devices/lab_pin.sym} 1760 300 0 0 {name=lx4H sig_type=std_logic lab=i3h}
C {devices/lab_pin.sym} 1840 300 0 1 {name=lx4HB sig_type=std_logic lab=i3hb}
C {devices/lab_pin.sym} 1760 500 0 0 {name=lx4VDD sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 500 0 1 {name=lx4VSS sig_type=std_logic lab=0}
C {sg13g2_pr/rppd.sym} 1500 360 0 0 {name=Ri3
w=2e-6
l=1.1e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 330 0 0 {name=lRi3p sig_type=std_logic lab=i3src}
C {devices/lab_pin.sym} 1500 390 0 0 {name=lRi3m sig_type=std_logic lab=i3pad}
C {devices/vsource.sym} -700 600 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -700 570 0 0 {name=lVdd sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 630 0 0 {name=gVdd lab=0}
C {devices/vsource.sym} -580 600 0 0 {name=Vcm value="\{vdd/2\}" savecurrent=false}
C {devices/lab_pin.sym} -580 570 0 0 {name=lVcm sig_type=std_logic lab=vcm}
C {devices/gnd.sym} -580 630 0 0 {name=gVcm lab=0}
C {devices/vsource.sym} -460 600 0 0 {name=Vi1s value="0" savecurrent=false}
C {devices/lab_pin.sym} -460 570 0 0 {name=lVi1s sig_type=std_logic lab=i1s}
C {devices/gnd.sym} -460 630 0 0 {name=gVi1s lab=0}
C {devices/vsource.sym} -340 600 0 0 {name=Vi1sb value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -340 570 0 0 {name=lVi1sb sig_type=std_logic lab=i1sb}
C {devices/gnd.sym} -340 630 0 0 {name=gVi1sb lab=0}
C {devices/vsource.sym} -220 600 0 0 {name=Vi1h value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -220 570 0 0 {name=lVi1h sig_type=std_logic lab=i1h}
C {devices/gnd.sym} -220 630 0 0 {name=gVi1h lab=0}
C {devices/vsource.sym} -100 600 0 0 {name=Vi1hb value="0" savecurrent=false}
C {devices/lab_pin.sym} -100 570 0 0 {name=lVi1hb sig_type=std_logic lab=i1hb}
C {devices/gnd.sym} -100 630 0 0 {name=gVi1hb lab=0}
C {devices/vsource.sym} 20 600 0 0 {name=Vi2s value="0" savecurrent=false}
C {devices/lab_pin.sym} 20 570 0 0 {name=lVi2s sig_type=std_logic lab=i2s}
C {devices/gnd.sym} 20 630 0 0 {name=gVi2s lab=0}
C {devices/vsource.sym} 140 600 0 0 {name=Vi2sb value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 140 570 0 0 {name=lVi2sb sig_type=std_logic lab=i2sb}
C {devices/gnd.sym} 140 630 0 0 {name=gVi2sb lab=0}
C {devices/vsource.sym} 260 600 0 0 {name=Vi2h value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 260 570 0 0 {name=lVi2h sig_type=std_logic lab=i2h}
C {devices/gnd.sym} 260 630 0 0 {name=gVi2h lab=0}
C {devices/vsource.sym} 380 600 0 0 {name=Vi2hb value="0" savecurrent=false}
C {devices/lab_pin.sym} 380 570 0 0 {name=lVi2hb sig_type=std_logic lab=i2hb}
C {devices/gnd.sym} 380 630 0 0 {name=gVi2hb lab=0}
C {devices/vsource.sym} 500 600 0 0 {name=Vi3s value="0" savecurrent=false}
C {devices/lab_pin.sym} 500 570 0 0 {name=lVi3s sig_type=std_logic lab=i3s}
C {devices/gnd.sym} 500 630 0 0 {name=gVi3s lab=0}
C {devices/vsource.sym} 620 600 0 0 {name=Vi3sb value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 620 570 0 0 {name=lVi3sb sig_type=std_logic lab=i3sb}
C {devices/gnd.sym} 620 630 0 0 {name=gVi3sb lab=0}
C {devices/vsource.sym} 740 600 0 0 {name=Vi3h value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 740 570 0 0 {name=lVi3h sig_type=std_logic lab=i3h}
C {devices/gnd.sym} 740 630 0 0 {name=gVi3h lab=0}
C {devices/vsource.sym} 860 600 0 0 {name=Vi3hb value="0" savecurrent=false}
C {devices/lab_pin.sym} 860 570 0 0 {name=lVi3hb sig_type=std_logic lab=i3hb}
C {devices/gnd.sym} 860 630 0 0 {name=gVi3hb lab=0}
C {devices/vsource.sym} 980 600 0 0 {name=Vs value="pwl(0 \{vdd\} 2n \{vdd\} 2.1n 0)" savecurrent=false}
C {devices/lab_pin.sym} 980 570 0 0 {name=lVs sig_type=std_logic lab=s}
C {devices/gnd.sym} 980 630 0 0 {name=gVs lab=0}
C {devices/vsource.sym} 1100 600 0 0 {name=Vsb value="pwl(0 0 2n 0 2.1n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 1100 570 0 0 {name=lVsb sig_type=std_logic lab=sb}
C {devices/gnd.sym} 1100 630 0 0 {name=gVsb lab=0}
C {devices/vsource.sym} 1220 600 0 0 {name=Vh value="pwl(0 0 2.5n 0 2.6n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 1220 570 0 0 {name=lVh sig_type=std_logic lab=h}
C {devices/gnd.sym} 1220 630 0 0 {name=gVh lab=0}
C {devices/vsource.sym} 1340 600 0 0 {name=Vhb value="pwl(0 \{vdd\} 2.5n \{vdd\} 2.6n 0)" savecurrent=false}
C {devices/lab_pin.sym} 1340 570 0 0 {name=lVhb sig_type=std_logic lab=hb}
C {devices/gnd.sym} 1340 630 0 0 {name=gVhb lab=0}
C {devices/code_shown.sym} 400 -700 0 0 {name=NGSPICE only_toplevel=true
value="
Vi1src i1src 0 0.55
Vi2src i2src 0 0.55
Vi3src i3src 0 0.55
* SERIES PAIR OPENS AT 2 NS, SHUNT INPUT 0.5 NS LATER, 100 PS EDGES; THE OPERATING POINT HAS THE CHANNEL SETTLED
Vsrc src 0 0.1

.control
alter Vsrc dc = 0.1
tran 5p 14n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(x1.go) = lo fall=last
meas tran t_gob find time when v(x1.gob) = hi rise=last
meas tran t_gi find time when v(x1.gi) = lo fall=last
meas tran t_gib find time when v(x1.gib) = hi rise=last
meas tran t_gs find time when v(x1.gs) = lo rise=last
meas tran t_gsb find time when v(x1.gsb) = hi fall=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
meas tran q_vcm integ i(vcm) from=t_off to=t_off+5n
let step_0p1_mv = (v_read - 0.1) * 1000
let gap_0p1_ns = (min(t_gs, t_gsb) - t_off) * 1e9
let vcm_0p1_fc = q_vcm * 1e15
set plot_0p1 = $curplot
alter Vsrc dc = 0.55
tran 5p 14n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(x1.go) = lo fall=last
meas tran t_gob find time when v(x1.gob) = hi rise=last
meas tran t_gi find time when v(x1.gi) = lo fall=last
meas tran t_gib find time when v(x1.gib) = hi rise=last
meas tran t_gs find time when v(x1.gs) = lo rise=last
meas tran t_gsb find time when v(x1.gsb) = hi fall=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
meas tran q_vcm integ i(vcm) from=t_off to=t_off+5n
let step_0p55_mv = (v_read - 0.55) * 1000
let gap_0p55_ns = (min(t_gs, t_gsb) - t_off) * 1e9
let vcm_0p55_fc = q_vcm * 1e15
set plot_0p55 = $curplot
alter Vsrc dc = 1.0
tran 5p 14n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_go find time when v(x1.go) = lo fall=last
meas tran t_gob find time when v(x1.gob) = hi rise=last
meas tran t_gi find time when v(x1.gi) = lo fall=last
meas tran t_gib find time when v(x1.gib) = hi rise=last
meas tran t_gs find time when v(x1.gs) = lo rise=last
meas tran t_gsb find time when v(x1.gsb) = hi fall=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
meas tran q_vcm integ i(vcm) from=t_off to=t_off+5n
let step_1p0_mv = (v_read - 1.0) * 1000
let gap_1p0_ns = (min(t_gs, t_gsb) - t_off) * 1e9
let vcm_1p0_fc = q_vcm * 1e15

* LARGEST MAGNITUDE
let step_0p1_mv = \{$plot_0p1\}.step_0p1_mv
let gap_0p1_ns = \{$plot_0p1\}.gap_0p1_ns
let vcm_0p1_fc = \{$plot_0p1\}.vcm_0p1_fc
let step_0p55_mv = \{$plot_0p55\}.step_0p55_mv
let gap_0p55_ns = \{$plot_0p55\}.gap_0p55_ns
let vcm_0p55_fc = \{$plot_0p55\}.vcm_0p55_fc
let step_max_mv = step_0p1_mv
if abs(step_0p55_mv) gt abs(step_max_mv)
  let step_max_mv = step_0p55_mv
end
if abs(step_1p0_mv) gt abs(step_max_mv)
  let step_max_mv = step_1p0_mv
end
let gap_min_ns = min(min(gap_0p1_ns, gap_0p55_ns), gap_1p0_ns)
let vcm_max_fc = max(max(abs(vcm_0p1_fc), abs(vcm_0p55_fc)), abs(vcm_1p0_fc))
print step_0p1_mv step_0p55_mv step_1p0_mv step_max_mv gap_min_ns vcm_max_fc
.endc
"}
