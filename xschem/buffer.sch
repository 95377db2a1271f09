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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l109 lab=ENB}
C {lab_pin.sym} 420 30 0 1 {name=l110 lab=TOP}
C {lab_pin.sym} 420 0 0 1 {name=l111 lab=VDD}
T {bias switch, 40 um for about 50 ohm on,
a seventh of R1, so its process
and temperature spread moves
the bias little} 490 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 160 0 0 {name=R1 w=2u l=2.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 130 0 0 {name=l112 lab=TOP}
C {lab_pin.sym} 420 190 0 0 {name=l113 lab=MIRROR}
T {about 350 ohm into the 1:6 mirror,
so the buffer draws 4.0 mA idle
at typical (operating point)} 510 130 0 0 0.2 0.2 {}
C {xschem/npn13G2_st.sym} 400 320 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 selft=0 dtemp=6.4}
C {lab_pin.sym} 420 290 0 1 {name=l114 lab=MIRROR}
C {lab_pin.sym} 380 320 0 0 {name=l115 lab=MIRROR}
C {lab_pin.sym} 420 350 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 420 320 0 1 {name=l117 lab=VSS}
T {mirror diode, one sixth of Q1,
dtemp 6.4 K from 0.56 mW
at 11.4 K/mW} 490 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l118 lab=MIRROR}
C {lab_pin.sym} 380 480 0 0 {name=l119 lab=ENB}
C {lab_pin.sym} 420 510 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 420 480 0 1 {name=l121 lab=VSS}
T {holds the mirror at VSS when EN is low,
so Q1 is off and draws no current} 490 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 160 0 0 {name=R2 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 130 0 0 {name=l122 lab=MIRROR}
C {lab_pin.sym} 800 190 0 0 {name=l123 lab=BASE}
T {5.3 kohm ballast, over 100 times the
base node reactance at 2f0,
drops about 20 mV of base current} 890 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 480 0 0 {name=C1 model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l124 lab=CS}
C {lab_pin.sym} 800 510 0 0 {name=l125 lab=BASE}
T {64 fF in series with the 75 fF base
gives 35 fF at CS, under 40 fF,
top plate on CS to keep the
bottom-plate load off the core} 890 450 0 0 0.2 0.2 {}
C {xschem/npn13G2_st.sym} 1200 320 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=6 selft=0 dtemp=7.8}
C {lab_pin.sym} 1220 290 0 1 {name=l126 lab=COL}
C {lab_pin.sym} 1180 320 0 0 {name=l127 lab=BASE}
C {lab_pin.sym} 1220 350 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1220 320 0 1 {name=l129 lab=VSS}
T {Nx 6 runs about 0.65 mA per emitter,
near peak fT and with current peaks
inside the model range. dtemp 7.8 K
was set from 3.4 mW at 2.26 K/mW with
the first bias, and the present 4 mA
gives near 10 K} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 0 0 0 {name=R3 w=10u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l131 lab=VFEED}
T {33 ohm feed, drops 0.1 V at typical,
keeps the collector peak
under 1.4 V at 1.32 V} 1710 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1620 200 0 0 {name=C2 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l132 lab=VFEED}
C {lab_pin.sym} 1620 230 0 0 {name=l133 lab=VSS}
T {1.8 pF, 3 ohm at 2f0, so the choke
returns to a quiet node} 1710 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1620 420 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 390 0 0 {name=l134 lab=COL}
C {lab_pin.sym} 1620 450 0 0 {name=l135 lab=RFOUT}
T {600 fF, 10 ohm at 2f0, so the
collector sees 52 ohm and no
upward impedance step} 1710 390 0 0 0.2 0.2 {}
