* ron of the bare tgate pair at ss -40 C in 10 mV steps, with and without fingers
* run: cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b ron_pair_step.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp -40

* FINGERED, AS DRAWN
XMN1 a g b1 0 sg13_lv_nmos w=20u l=0.35u ng=4
XMP1 a 0 b1 vdd sg13_lv_pmos w=40u l=0.35u ng=8
I1 b1 0 10u

* ONE FINGER EACH
XMN2 a g b2 0 sg13_lv_nmos w=20u l=0.35u ng=1
XMP2 a 0 b2 vdd sg13_lv_pmos w=40u l=0.35u ng=1
I2 b2 0 10u

Vdd vdd 0 1.08
Vg g 0 1.08
Vin a 0 0.5

.control
dc Vin 0.1 1.0 0.01
let ron_fingered = vecmax((v(a) - v(b1)) / 10u)
let ron_single = vecmax((v(a) - v(b2)) / 10u)
print ron_fingered ron_single
.endc
.end
