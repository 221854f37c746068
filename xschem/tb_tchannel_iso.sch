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
C {devices/vsource.sym} -700 600 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -700 570 0 0 {name=lVdd sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 630 0 0 {name=gVdd lab=0}
C {devices/vsource.sym} -580 600 0 0 {name=Vcm value="\{vdd/2\}" savecurrent=false}
C {devices/lab_pin.sym} -580 570 0 0 {name=lVcm sig_type=std_logic lab=vcm}
C {devices/gnd.sym} -580 630 0 0 {name=gVcm lab=0}
C {devices/vsource.sym} -460 600 0 0 {name=Vs value="0" savecurrent=false}
C {devices/lab_pin.sym} -460 570 0 0 {name=lVs sig_type=std_logic lab=s}
C {devices/gnd.sym} -460 630 0 0 {name=gVs lab=0}
C {devices/vsource.sym} -340 600 0 0 {name=Vsb value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -340 570 0 0 {name=lVsb sig_type=std_logic lab=sb}
C {devices/gnd.sym} -340 630 0 0 {name=gVsb lab=0}
C {devices/vsource.sym} -220 600 0 0 {name=Vh value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -220 570 0 0 {name=lVh sig_type=std_logic lab=h}
C {devices/gnd.sym} -220 630 0 0 {name=gVh lab=0}
C {devices/vsource.sym} -100 600 0 0 {name=Vhb value="0" savecurrent=false}
C {devices/lab_pin.sym} -100 570 0 0 {name=lVhb sig_type=std_logic lab=hb}
C {devices/gnd.sym} -100 630 0 0 {name=gVhb lab=0}
C {devices/code_shown.sym} 400 -400 0 0 {name=NGSPICE only_toplevel=true
value="
Vsrc src 0 0.1 ac 1

.control
* OUT FLOATS ON 1 PF; IN AT THREE LEVELS
ac lin 1 1meg 1meg
set at_0p1 = $curplot
alter Vsrc dc = 0.55
ac lin 1 1meg 1meg
set at_0p55 = $curplot
alter Vsrc dc = 1.0
ac lin 1 1meg 1meg
let iso_0p1_db = -20 * log10(abs(\{$at_0p1\}.v(out)) / abs(\{$at_0p1\}.v(src)))
let iso_0p55_db = -20 * log10(abs(\{$at_0p55\}.v(out)) / abs(\{$at_0p55\}.v(src)))
let iso_1p0_db = -20 * log10(abs(v(out)) / abs(v(src)))
let isolation_db = min(min(iso_0p1_db, iso_0p55_db), iso_1p0_db)
print iso_0p1_db iso_0p55_db iso_1p0_db isolation_db
.endc
"}
