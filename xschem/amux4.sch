v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by amux4_sch.py from lonbar.blocks.amux; edit the generator, not this file.} 0 -260 0 0 0.4 0.4 {}
C {apad.sym} 0 0 0 0 {name=XPAD0}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=IN0}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=CORE0}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {tchannel.sym} 0 800 0 0 {name=XCH0}
C {devices/lab_pin.sym} -120 760 0 0 {name=l5 sig_type=std_logic lab=CORE0}
C {devices/lab_pin.sym} 120 760 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -120 800 0 0 {name=l7 sig_type=std_logic lab=MID0}
C {devices/lab_pin.sym} 120 800 0 1 {name=l8 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -120 840 0 0 {name=l9 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 120 840 0 1 {name=l10 sig_type=std_logic lab=SB0}
C {devices/lab_pin.sym} -40 700 0 0 {name=l11 sig_type=std_logic lab=H0}
C {devices/lab_pin.sym} 40 700 0 1 {name=l12 sig_type=std_logic lab=HB0}
C {devices/lab_pin.sym} -40 900 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 900 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {apad.sym} 0 1600 0 0 {name=XPAD1}
C {devices/lab_pin.sym} -80 1600 0 0 {name=l15 sig_type=std_logic lab=IN1}
C {devices/lab_pin.sym} 80 1600 0 1 {name=l16 sig_type=std_logic lab=CORE1}
C {devices/lab_pin.sym} 0 1540 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1660 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {tchannel.sym} 0 2400 0 0 {name=XCH1}
C {devices/lab_pin.sym} -120 2360 0 0 {name=l19 sig_type=std_logic lab=CORE1}
C {devices/lab_pin.sym} 120 2360 0 1 {name=l20 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -120 2400 0 0 {name=l21 sig_type=std_logic lab=MID1}
C {devices/lab_pin.sym} 120 2400 0 1 {name=l22 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -120 2440 0 0 {name=l23 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 120 2440 0 1 {name=l24 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} -40 2300 0 0 {name=l25 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} 40 2300 0 1 {name=l26 sig_type=std_logic lab=HB1}
C {devices/lab_pin.sym} -40 2500 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 2500 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {apad.sym} 0 3200 0 0 {name=XPAD2}
C {devices/lab_pin.sym} -80 3200 0 0 {name=l29 sig_type=std_logic lab=IN2}
C {devices/lab_pin.sym} 80 3200 0 1 {name=l30 sig_type=std_logic lab=CORE2}
C {devices/lab_pin.sym} 0 3140 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 3260 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {tchannel.sym} 0 4000 0 0 {name=XCH2}
C {devices/lab_pin.sym} -120 3960 0 0 {name=l33 sig_type=std_logic lab=CORE2}
C {devices/lab_pin.sym} 120 3960 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -120 4000 0 0 {name=l35 sig_type=std_logic lab=MID2}
C {devices/lab_pin.sym} 120 4000 0 1 {name=l36 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -120 4040 0 0 {name=l37 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 120 4040 0 1 {name=l38 sig_type=std_logic lab=SB2}
C {devices/lab_pin.sym} -40 3900 0 0 {name=l39 sig_type=std_logic lab=H2}
C {devices/lab_pin.sym} 40 3900 0 1 {name=l40 sig_type=std_logic lab=HB2}
C {devices/lab_pin.sym} -40 4100 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 4100 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {apad.sym} 0 4800 0 0 {name=XPAD3}
C {devices/lab_pin.sym} -80 4800 0 0 {name=l43 sig_type=std_logic lab=IN3}
C {devices/lab_pin.sym} 80 4800 0 1 {name=l44 sig_type=std_logic lab=CORE3}
C {devices/lab_pin.sym} 0 4740 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 4860 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {tchannel.sym} 0 5600 0 0 {name=XCH3}
C {devices/lab_pin.sym} -120 5560 0 0 {name=l47 sig_type=std_logic lab=CORE3}
C {devices/lab_pin.sym} 120 5560 0 1 {name=l48 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -120 5600 0 0 {name=l49 sig_type=std_logic lab=MID3}
C {devices/lab_pin.sym} 120 5600 0 1 {name=l50 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -120 5640 0 0 {name=l51 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 120 5640 0 1 {name=l52 sig_type=std_logic lab=SB3}
C {devices/lab_pin.sym} -40 5500 0 0 {name=l53 sig_type=std_logic lab=H3}
C {devices/lab_pin.sym} 40 5500 0 1 {name=l54 sig_type=std_logic lab=HB3}
C {devices/lab_pin.sym} -40 5700 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 5700 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {select.sym} 0 6400 0 0 {name=XSEL}
C {devices/lab_pin.sym} -120 6100 0 0 {name=l57 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} -120 6140 0 0 {name=l58 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} -120 6180 0 0 {name=l59 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -120 6220 0 0 {name=l60 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} -120 6260 0 0 {name=l61 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} -120 6300 0 0 {name=l62 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 120 6100 0 1 {name=l63 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 120 6140 0 1 {name=l64 sig_type=std_logic lab=SB0}
C {devices/lab_pin.sym} 120 6180 0 1 {name=l65 sig_type=std_logic lab=H0}
C {devices/lab_pin.sym} 120 6220 0 1 {name=l66 sig_type=std_logic lab=HB0}
C {devices/lab_pin.sym} 120 6260 0 1 {name=l67 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 120 6300 0 1 {name=l68 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 120 6340 0 1 {name=l69 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} 120 6380 0 1 {name=l70 sig_type=std_logic lab=HB1}
C {devices/lab_pin.sym} 120 6420 0 1 {name=l71 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 120 6460 0 1 {name=l72 sig_type=std_logic lab=SB2}
C {devices/lab_pin.sym} 120 6500 0 1 {name=l73 sig_type=std_logic lab=H2}
C {devices/lab_pin.sym} 120 6540 0 1 {name=l74 sig_type=std_logic lab=HB2}
C {devices/lab_pin.sym} 120 6580 0 1 {name=l75 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 120 6620 0 1 {name=l76 sig_type=std_logic lab=SB3}
C {devices/lab_pin.sym} 120 6660 0 1 {name=l77 sig_type=std_logic lab=H3}
C {devices/lab_pin.sym} 120 6700 0 1 {name=l78 sig_type=std_logic lab=HB3}
C {devices/lab_pin.sym} 0 6040 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 6760 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {nonoverlap.sym} 0 7200 0 0 {name=XCLK}
C {devices/lab_pin.sym} -120 7160 0 0 {name=l81 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -120 7240 0 0 {name=l82 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 7140 0 1 {name=l83 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 120 7180 0 1 {name=l84 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 120 7220 0 1 {name=l85 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 120 7260 0 1 {name=l86 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 0 7080 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 7320 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {vcm_ref.sym} 0 8000 0 0 {name=XREF}
C {devices/lab_pin.sym} 80 8000 0 1 {name=l89 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 0 7940 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 8060 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=IN0}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=IN1}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=IN2}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=IN3}
C {devices/opin.sym} -300 160 0 1 {name=p5 lab=OUT}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=SEL1}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=SEL0}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=EN}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=CLK}
C {devices/opin.sym} -300 360 0 1 {name=p10 lab=PH1}
C {devices/opin.sym} -300 400 0 1 {name=p11 lab=PH1B}
C {devices/opin.sym} -300 440 0 1 {name=p12 lab=PH2}
C {devices/opin.sym} -300 480 0 1 {name=p13 lab=PH2B}
C {devices/iopin.sym} -300 520 0 1 {name=p14 lab=VCM}
C {devices/iopin.sym} -300 560 0 1 {name=p15 lab=VDD}
C {devices/iopin.sym} -300 600 0 1 {name=p16 lab=VSS}
