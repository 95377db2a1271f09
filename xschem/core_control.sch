v {xschem version=3.4.4 file_version=1.2
* ------------------------------------------------------------------------------
* core_control.sch   core biasing, bank inputs and enable
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=VTUNE}
C {ipin.sym} -600 120 0 0 {name=p4 lab=IREF}
C {ipin.sym} -600 160 0 0 {name=p5 lab=EN}
C {ipin.sym} -600 200 0 0 {name=p6 lab=B0}
C {ipin.sym} -600 240 0 0 {name=p7 lab=B1}
C {ipin.sym} -600 280 0 0 {name=p8 lab=B2}
C {opin.sym} -600 320 0 0 {name=p9 lab=VBV}
C {opin.sym} -600 360 0 0 {name=p10 lab=NC}
C {opin.sym} -600 400 0 0 {name=p11 lab=N0}
C {opin.sym} -600 440 0 0 {name=p12 lab=N1}
C {opin.sym} -600 480 0 0 {name=p13 lab=N2}
C {opin.sym} -600 520 0 0 {name=p14 lab=SBIAS0}
C {opin.sym} -600 560 0 0 {name=p15 lab=SBIAS1}
C {opin.sym} -600 600 0 0 {name=p16 lab=SBIAS2}
C {opin.sym} -600 640 0 0 {name=p17 lab=ENK}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CVT w=52u l=52u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l25 lab=VTUNE}
C {lab_pin.sym} 900 -170 0 0 {name=l26 lab=VSS}
T {4 pF: the varactors return 2f0 current through VTUNE, which would cancel the 2f0 on CS behind the loop filter} 970 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RS1 w=0.5u l=48u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 900 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 900 30 0 0 {name=l28 lab=VBV}
T {4 x 25k string, 12 uA} 970 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RS2 w=0.5u l=48u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 900 170 0 0 {name=l29 lab=VBV}
C {lab_pin.sym} 900 230 0 0 {name=l30 lab=VMID}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RS3 w=0.5u l=48u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 900 370 0 0 {name=l31 lab=VMID}
C {lab_pin.sym} 900 430 0 0 {name=l32 lab=VLOW}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RS4 w=0.5u l=48u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 900 570 0 0 {name=l33 lab=VLOW}
C {lab_pin.sym} 900 630 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CBV w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l35 lab=VBV}
C {lab_pin.sym} 1300 30 0 0 {name=l36 lab=VSS}
T {VBV = 0.75 VDD keeps the varactor oxide under 1.5 V} 1370 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=CBM w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l37 lab=VMID}
C {lab_pin.sym} 1300 230 0 0 {name=l38 lab=VSS}
T {mid-supply bias of off bank switches} 1370 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=D0p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l60 lab=B0}
C {lab_pin.sym} 20 1630 0 1 {name=l61 lab=N0}
C {lab_pin.sym} 20 1600 0 1 {name=l62 lab=VDD}
T {bridge input stage} 70 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=D0n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l63 lab=N0}
C {lab_pin.sym} -20 1800 0 0 {name=l64 lab=B0}
C {lab_pin.sym} 20 1830 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=Z0p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l75 lab=VMID}
C {lab_pin.sym} 780 1600 0 0 {name=l76 lab=B0}
C {lab_pin.sym} 820 1630 0 1 {name=l77 lab=SBIAS0}
C {lab_pin.sym} 820 1600 0 1 {name=l78 lab=VDD}
T {bias inverter fed from VMID} 870 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=Z0n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l79 lab=SBIAS0}
C {lab_pin.sym} 780 1800 0 0 {name=l80 lab=B0}
C {lab_pin.sym} 820 1830 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=D1p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1080 1600 0 0 {name=l104 lab=B1}
C {lab_pin.sym} 1120 1630 0 1 {name=l105 lab=N1}
C {lab_pin.sym} 1120 1600 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=D1n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 1 {name=l107 lab=N1}
C {lab_pin.sym} 1080 1800 0 0 {name=l108 lab=B1}
C {lab_pin.sym} 1120 1830 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1120 1800 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1600 0 0 {name=Z1p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1570 0 1 {name=l119 lab=VMID}
C {lab_pin.sym} 1880 1600 0 0 {name=l120 lab=B1}
C {lab_pin.sym} 1920 1630 0 1 {name=l121 lab=SBIAS1}
C {lab_pin.sym} 1920 1600 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1800 0 0 {name=Z1n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1770 0 1 {name=l123 lab=SBIAS1}
C {lab_pin.sym} 1880 1800 0 0 {name=l124 lab=B1}
C {lab_pin.sym} 1920 1830 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1920 1800 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1600 0 0 {name=D2p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2180 1600 0 0 {name=l148 lab=B2}
C {lab_pin.sym} 2220 1630 0 1 {name=l149 lab=N2}
C {lab_pin.sym} 2220 1600 0 1 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1800 0 0 {name=D2n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 1 {name=l151 lab=N2}
C {lab_pin.sym} 2180 1800 0 0 {name=l152 lab=B2}
C {lab_pin.sym} 2220 1830 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 2220 1800 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1600 0 0 {name=Z2p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 1 {name=l163 lab=VMID}
C {lab_pin.sym} 2980 1600 0 0 {name=l164 lab=B2}
C {lab_pin.sym} 3020 1630 0 1 {name=l165 lab=SBIAS2}
C {lab_pin.sym} 3020 1600 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1800 0 0 {name=Z2n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 1 {name=l167 lab=SBIAS2}
C {lab_pin.sym} 2980 1800 0 0 {name=l168 lab=B2}
C {lab_pin.sym} 3020 1830 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 3020 1800 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=MBN w=24u l=1.04u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l231 lab=PB}
C {lab_pin.sym} 780 1900 0 0 {name=l232 lab=IREF}
C {lab_pin.sym} 820 1930 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 820 1900 0 1 {name=l234 lab=VSS}
T {3 x the reference unit, 300 uA. Its gate stays on IREF: RF2 and CB filter the feed} 870 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=MBP w=180u l=0.5u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 1180 1900 0 0 {name=l236 lab=PB}
C {lab_pin.sym} 1220 1930 0 1 {name=l237 lab=PB}
C {lab_pin.sym} 1220 1900 0 1 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1900 0 0 {name=MBP2 w=180u l=0.5u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 1580 1900 0 0 {name=l240 lab=PB}
C {lab_pin.sym} 1620 1930 0 1 {name=l241 lab=VCG}
C {lab_pin.sym} 1620 1900 0 1 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1900 0 0 {name=MCD w=120u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 1 {name=l243 lab=ND}
C {lab_pin.sym} 1980 1900 0 0 {name=l244 lab=ND}
C {lab_pin.sym} 2020 1930 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 2020 1900 0 1 {name=l246 lab=VSS}
T {wide diode in moderate inversion under RT} 2070 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2400 1900 0 0 {name=RT w=1u l=300u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1870 0 0 {name=l271 lab=VCG}
C {lab_pin.sym} 2400 1930 0 0 {name=l272 lab=ND}
T {rsil, 0.31 %/K like the coil metal: the cascode gate
rises hot and falls cold, so the tail follows the tank's
loss and the drain swing stays under the oxide rating
at -40 C and 1.32 V} 2470 1880 0 0 0.2 0.2 {}
T {0.5 um PMOS, saturated with 0.2 V at 1.2 V} 1670 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 1900 0 0 {name=RF2 w=0.5u l=620u m=1 b=0 model=rhigh spiceprefix=X body=VSS}
C {lab_pin.sym} 2800 1870 0 0 {name=l275 lab=VCG}
C {lab_pin.sym} 2800 1930 0 0 {name=l276 lab=VCB}
T {2 Mohm: MBN, MBP, MBP2, MCD and RT lie 40 dB down at 1 MHz} 2870 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3500 0 0 {name=CB w=52u l=52u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 3470 0 0 {name=l247 lab=VCB}
C {lab_pin.sym} 0 3530 0 0 {name=l248 lab=VSS}
T {8 pF. With RF2 the feed corner is 10 kHz, and CK returns the charge that the cascode gate takes at the EN edge} 70 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3500 0 0 {name=CK w=11u l=11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 3470 0 0 {name=l273 lab=EN}
C {lab_pin.sym} 1200 3530 0 0 {name=l274 lab=VCB}
T {EN edge returns the charge that the cascode gate takes from CB} 1270 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=Ep w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} -20 3900 0 0 {name=l252 lab=EN}
C {lab_pin.sym} 20 3930 0 1 {name=l253 lab=ENB}
C {lab_pin.sym} 20 3900 0 1 {name=l254 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4100 0 0 {name=En w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4070 0 1 {name=l255 lab=ENB}
C {lab_pin.sym} -20 4100 0 0 {name=l256 lab=EN}
C {lab_pin.sym} 20 4130 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 20 4100 0 1 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=Ekp w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4370 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} -20 4400 0 0 {name=l278 lab=EN}
C {lab_pin.sym} 20 4430 0 1 {name=l279 lab=ENK}
C {lab_pin.sym} 20 4400 0 1 {name=l280 lab=VDD}
T {drives the core's mirror-gate charge return, apart from ENB so that the cascode gate's switches keep their timing} 70 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4600 0 0 {name=Ekn w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4570 0 1 {name=l281 lab=ENK}
C {lab_pin.sym} -20 4600 0 0 {name=l282 lab=EN}
C {lab_pin.sym} 20 4630 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 20 4600 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3900 0 0 {name=Tn w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3870 0 1 {name=l259 lab=VCB}
C {lab_pin.sym} 380 3900 0 0 {name=l260 lab=EN}
C {lab_pin.sym} 420 3930 0 1 {name=l261 lab=NC}
C {lab_pin.sym} 420 3900 0 1 {name=l262 lab=VSS}
T {EN passes the cascode bias. Reference and mirror gate stay biased while EN is low. Wide, because its channel noise reaches NC unfiltered} 470 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4100 0 0 {name=Tp w=32u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4070 0 1 {name=l263 lab=VCB}
C {lab_pin.sym} 380 4100 0 0 {name=l264 lab=ENB}
C {lab_pin.sym} 420 4130 0 1 {name=l265 lab=NC}
C {lab_pin.sym} 420 4100 0 1 {name=l266 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3900 0 0 {name=Pd w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3870 0 1 {name=l267 lab=NC}
C {lab_pin.sym} 780 3900 0 0 {name=l268 lab=ENB}
C {lab_pin.sym} 820 3930 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 820 3900 0 1 {name=l270 lab=VSS}
T {cascode gate to VSS when disabled} 870 3880 0 0 0.2 0.2 {}
T {Bias dividers and VTUNE decoupling} 900 -350 0 0 0.3 0.3 {}
T {Bank bit inputs} 0 1450 0 0 0.3 0.3 {}
T {Cascode bias and enable} 0 1750 0 0 0.3 0.3 {}
