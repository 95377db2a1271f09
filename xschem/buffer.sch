v {xschem version=3.4.4 file_version=1.2
* ------------------------------------------------------------------------------
* buffer.sch   2f0 common-emitter buffer with its bias
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=COL}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VFEED}
C {opin.sym} -400 240 0 0 {name=p7 lab=RFOUT}
C {ipin.sym} -400 280 0 0 {name=p8 lab=IREF}
T {Enable} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=ENB}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=VDD}
T {EN inverter, minimum size,
EN is static} 90 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l104 lab=ENB}
C {lab_pin.sym} -20 160 0 0 {name=l105 lab=EN}
C {lab_pin.sym} 20 190 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l107 lab=VSS}
T {Bias from IREF} 400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=M5 l=1.04u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l108 lab=NREF}
C {lab_pin.sym} 380 320 0 0 {name=l109 lab=IREF}
C {lab_pin.sym} 420 350 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 420 320 0 1 {name=l111 lab=VSS}
T {copy of the core's reference diode,
100 uA from IREF. A resistor from VDD
spread the buffer current from 2.9
to 4.7 mA over the corners} 490 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l112 lab=PB}
C {lab_pin.sym} 380 160 0 0 {name=l113 lab=EN}
C {lab_pin.sym} 420 190 0 1 {name=l114 lab=NREF}
C {lab_pin.sym} 420 160 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l117 lab=PB}
C {lab_pin.sym} 420 30 0 1 {name=l118 lab=PB}
C {lab_pin.sym} 420 0 0 1 {name=l119 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.5u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l121 lab=PB}
C {lab_pin.sym} 820 30 0 1 {name=l122 lab=MIRROR}
C {lab_pin.sym} 820 0 0 1 {name=l123 lab=VDD}
T {10 x M7, about 0.93 mA into Q2 at tt.
At 1.08 V and -40 C Q2 needs 0.94 V,
which leaves M3 0.14 V, in triode
at 0.72 mA} 890 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 780 160 0 0 {name=l125 lab=EN}
C {lab_pin.sym} 820 190 0 1 {name=l126 lab=PB}
C {lab_pin.sym} 820 160 0 1 {name=l127 lab=VDD}
T {EN low: PB to VDD and M6 open,
so the bias draws nothing} 890 130 0 0 0.2 0.2 {}
C {xschem/npn13G2_st.sym} 800 320 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 selft=0 dtemp=4.7}
C {lab_pin.sym} 820 290 0 1 {name=l128 lab=MIRROR}
C {lab_pin.sym} 780 320 0 0 {name=l129 lab=QB}
C {lab_pin.sym} 820 350 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 820 320 0 1 {name=l131 lab=VSS}
T {mirror diode, one eighth of Q1,
dtemp from 0.41 mW at 11.4 K/mW} 890 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 640 0 0 {name=R4 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 610 0 0 {name=l150 lab=MIRROR}
C {lab_pin.sym} 400 670 0 0 {name=l151 lab=QB}
T {8 x R2, so Q2 drops the same base
voltage as Q1 and the 1:8 ratio holds
when beta falls (wcs HBT, hot)} 490 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l132 lab=MIRROR}
C {lab_pin.sym} 780 480 0 0 {name=l133 lab=ENB}
C {lab_pin.sym} 820 510 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 820 480 0 1 {name=l135 lab=VSS}
T {holds the mirror at VSS when EN is low,
so Q1 is off and draws no current} 890 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 640 0 0 {name=R2 w=0.5u l=2.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 610 0 0 {name=l136 lab=MIRROR}
C {lab_pin.sym} 800 670 0 0 {name=l137 lab=BASE}
T {1.3 kohm ballast, 15 times the base
impedance at 2f0. 5.3 kohm dropped
20 to 43 mV of base current, which
cut Q1 to a half to a quarter of
the mirror ratio} 890 610 0 0 0.2 0.2 {}
T {Input and output} 1200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 160 0 0 {name=C1 model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l138 lab=CS}
C {lab_pin.sym} 1200 190 0 0 {name=l139 lab=BASE}
T {64 fF, in series with the base coil
outside the cell, top plate on CS} 1290 130 0 0 0.2 0.2 {}
C {xschem/npn13G2_st.sym} 1200 320 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8 selft=0 dtemp=6.8}
C {lab_pin.sym} 1220 290 0 1 {name=l140 lab=COL}
C {lab_pin.sym} 1180 320 0 0 {name=l141 lab=BASE}
C {lab_pin.sym} 1220 350 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1220 320 0 1 {name=l143 lab=VSS}
T {Nx 8 for a knee (IKF) of 18 mA. The
matched drive peaks at 14 mA at tt and
20 mA fast and cold at 1.32 V.
dtemp from 3.9 mW at 1.75 K/mW, the
mean over codes while oscillating at tt} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R3 w=10u l=1.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 1600 30 0 0 {name=l145 lab=VFEED}
T {about 40 ohm feed, so the collector
peak stays under 1.4 V at 1.32 V} 1690 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C2 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l146 lab=VFEED}
C {lab_pin.sym} 1600 230 0 0 {name=l147 lab=VSS}
T {1.8 pF, 3 ohm at 2f0, so the choke
returns to a quiet node} 1690 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 420 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 390 0 0 {name=l148 lab=COL}
C {lab_pin.sym} 1600 450 0 0 {name=l149 lab=RFOUT}
T {600 fF, 10 ohm at 2f0, so the
collector sees 52 ohm and no
upward impedance step} 1690 390 0 0 0.2 0.2 {}
