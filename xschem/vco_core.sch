v {xschem version=3.4.4 file_version=1.2
* ------------------------------------------------------------------------------
* vco_core.sch   pair, varactors, bank and tail
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 80 0 0 {name=p3 lab=DP}
C {iopin.sym} -600 120 0 0 {name=p4 lab=DN}
C {iopin.sym} -600 160 0 0 {name=p5 lab=GP}
C {iopin.sym} -600 200 0 0 {name=p6 lab=GN}
C {iopin.sym} -600 240 0 0 {name=p7 lab=CS}
C {ipin.sym} -600 280 0 0 {name=p8 lab=VTUNE}
C {ipin.sym} -600 320 0 0 {name=p9 lab=IREF}
C {ipin.sym} -600 360 0 0 {name=p10 lab=EN}
C {ipin.sym} -600 400 0 0 {name=p11 lab=B0}
C {ipin.sym} -600 440 0 0 {name=p12 lab=B1}
C {ipin.sym} -600 480 0 0 {name=p13 lab=B2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=96u l=0.13u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {wide pair: CS follows the higher gate, which sets the 2f0 drive of the buffer} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 w=96u l=0.13u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=CS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CV1 w=24u l=24u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=GP}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=VG1}
T {0.86 pF coupling} 70 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CV2 w=24u l=24u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l11 lab=GN}
C {lab_pin.sym} 400 230 0 0 {name=l12 lab=VG2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=V1 w=256u l=0.13u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=VTUNE}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=VG1}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=VTUNE}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=VSS}
T {thin-oxide varactor: Q near 100 at f0, where hv devices gave 6 to 13} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=V2 w=256u l=0.13u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l17 lab=VTUNE}
C {lab_pin.sym} 380 400 0 0 {name=l18 lab=VG2}
C {lab_pin.sym} 420 430 0 1 {name=l19 lab=VTUNE}
C {lab_pin.sym} 420 400 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RV1 w=1u l=7.5u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 0 570 0 0 {name=l21 lab=VG1}
C {lab_pin.sym} 0 630 0 0 {name=l22 lab=VBV}
T {2k gate bias: the varactor node recovers its DC in 2 ns after start-up, Q of the path stays near 200} 70 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RV2 w=1u l=7.5u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 400 570 0 0 {name=l23 lab=VG2}
C {lab_pin.sym} 400 630 0 0 {name=l24 lab=VBV}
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
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C0a w=6.2u l=6.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l39 lab=DP}
C {lab_pin.sym} 0 930 0 0 {name=l40 lab=SA0}
T {58 fF unit, one step of about 2 percent} 70 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C0b w=6.2u l=6.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l41 lab=DN}
C {lab_pin.sym} 400 930 0 0 {name=l42 lab=SB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=S0 w=36u l=0.13u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l43 lab=SA0}
C {lab_pin.sym} 180 1100 0 0 {name=l44 lab=G0}
C {lab_pin.sym} 220 1130 0 1 {name=l45 lab=SB0}
C {lab_pin.sym} 220 1100 0 1 {name=l46 lab=VSS}
T {36u per unit, switch Q near 20 on the unit} 270 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R0a w=0.5u l=38u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 0 1270 0 0 {name=l47 lab=SA0}
C {lab_pin.sym} 0 1330 0 0 {name=l48 lab=SBIAS0}
T {20k to VSS when on, to VMID when off} 70 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=R0b w=0.5u l=38u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 400 1270 0 0 {name=l49 lab=SB0}
C {lab_pin.sym} 400 1330 0 0 {name=l50 lab=SBIAS0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=P0a w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l51 lab=SA0}
C {lab_pin.sym} 580 1100 0 0 {name=l52 lab=G0}
C {lab_pin.sym} 620 1130 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 620 1100 0 1 {name=l54 lab=VSS}
T {pull-downs: the 20k bias alone took 7 ns to bring an on switch to VSS} 670 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=P0b w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l55 lab=SB0}
C {lab_pin.sym} 780 1100 0 0 {name=l56 lab=G0}
C {lab_pin.sym} 820 1130 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 820 1100 0 1 {name=l58 lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=G0p w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l68 lab=N0}
C {lab_pin.sym} 420 1630 0 1 {name=l69 lab=G0}
C {lab_pin.sym} 420 1600 0 1 {name=l70 lab=VDD}
T {switch gate driver, 50 ps into the switch gate} 470 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=G0n w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l71 lab=G0}
C {lab_pin.sym} 380 1800 0 0 {name=l72 lab=N0}
C {lab_pin.sym} 420 1830 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 420 1800 0 1 {name=l74 lab=VSS}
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
C {sg13g2_pr/cap_cmim.sym} 1100 900 0 0 {name=C1a w=6.2u l=6.2u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l83 lab=DP}
C {lab_pin.sym} 1100 930 0 0 {name=l84 lab=SA1}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=C1b w=6.2u l=6.2u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l85 lab=DN}
C {lab_pin.sym} 1500 930 0 0 {name=l86 lab=SB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=S1 w=72u l=0.13u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l87 lab=SA1}
C {lab_pin.sym} 1280 1100 0 0 {name=l88 lab=G1}
C {lab_pin.sym} 1320 1130 0 1 {name=l89 lab=SB1}
C {lab_pin.sym} 1320 1100 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/rppd.sym} 1100 1300 0 0 {name=R1a w=0.5u l=38u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 1100 1270 0 0 {name=l91 lab=SA1}
C {lab_pin.sym} 1100 1330 0 0 {name=l92 lab=SBIAS1}
C {sg13g2_pr/rppd.sym} 1500 1300 0 0 {name=R1b w=0.5u l=38u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 1500 1270 0 0 {name=l93 lab=SB1}
C {lab_pin.sym} 1500 1330 0 0 {name=l94 lab=SBIAS1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=P1a w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l95 lab=SA1}
C {lab_pin.sym} 1680 1100 0 0 {name=l96 lab=G1}
C {lab_pin.sym} 1720 1130 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1720 1100 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1100 0 0 {name=P1b w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 1 {name=l99 lab=SB1}
C {lab_pin.sym} 1880 1100 0 0 {name=l100 lab=G1}
C {lab_pin.sym} 1920 1130 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1920 1100 0 1 {name=l102 lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=G1p w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1480 1600 0 0 {name=l112 lab=N1}
C {lab_pin.sym} 1520 1630 0 1 {name=l113 lab=G1}
C {lab_pin.sym} 1520 1600 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=G1n w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l115 lab=G1}
C {lab_pin.sym} 1480 1800 0 0 {name=l116 lab=N1}
C {lab_pin.sym} 1520 1830 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1520 1800 0 1 {name=l118 lab=VSS}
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
C {sg13g2_pr/cap_cmim.sym} 2200 900 0 0 {name=C2a w=6.2u l=6.2u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2200 870 0 0 {name=l127 lab=DP}
C {lab_pin.sym} 2200 930 0 0 {name=l128 lab=SA2}
C {sg13g2_pr/cap_cmim.sym} 2600 900 0 0 {name=C2b w=6.2u l=6.2u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2600 870 0 0 {name=l129 lab=DN}
C {lab_pin.sym} 2600 930 0 0 {name=l130 lab=SB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=S2 w=144u l=0.13u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l131 lab=SA2}
C {lab_pin.sym} 2380 1100 0 0 {name=l132 lab=G2}
C {lab_pin.sym} 2420 1130 0 1 {name=l133 lab=SB2}
C {lab_pin.sym} 2420 1100 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/rppd.sym} 2200 1300 0 0 {name=R2a w=0.5u l=38u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 2200 1270 0 0 {name=l135 lab=SA2}
C {lab_pin.sym} 2200 1330 0 0 {name=l136 lab=SBIAS2}
C {sg13g2_pr/rppd.sym} 2600 1300 0 0 {name=R2b w=0.5u l=38u m=1 b=0 model=rppd spiceprefix=X body=VSS}
C {lab_pin.sym} 2600 1270 0 0 {name=l137 lab=SB2}
C {lab_pin.sym} 2600 1330 0 0 {name=l138 lab=SBIAS2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1100 0 0 {name=P2a w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 1 {name=l139 lab=SA2}
C {lab_pin.sym} 2780 1100 0 0 {name=l140 lab=G2}
C {lab_pin.sym} 2820 1130 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 2820 1100 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1100 0 0 {name=P2b w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 1 {name=l143 lab=SB2}
C {lab_pin.sym} 2980 1100 0 0 {name=l144 lab=G2}
C {lab_pin.sym} 3020 1130 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 3020 1100 0 1 {name=l146 lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1600 0 0 {name=G2p w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2580 1600 0 0 {name=l156 lab=N2}
C {lab_pin.sym} 2620 1630 0 1 {name=l157 lab=G2}
C {lab_pin.sym} 2620 1600 0 1 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1800 0 0 {name=G2n w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=l159 lab=G2}
C {lab_pin.sym} 2580 1800 0 0 {name=l160 lab=N2}
C {lab_pin.sym} 2620 1830 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 2620 1800 0 1 {name=l162 lab=VSS}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MR w=2u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l171 lab=IREF}
C {lab_pin.sym} -20 2500 0 0 {name=l172 lab=IREF}
C {lab_pin.sym} 20 2530 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 20 2500 0 1 {name=l174 lab=VSS}
T {one 2u finger at 100 uA} 70 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2500 0 0 {name=MT w=144u l=0.26u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2470 0 1 {name=l175 lab=TX}
C {lab_pin.sym} 380 2500 0 0 {name=l176 lab=IREF}
C {lab_pin.sym} 420 2530 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 420 2500 0 1 {name=l178 lab=VSS}
T {72 fingers always on, 5 mA at code 0} 470 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2500 0 0 {name=MT0 w=4u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2470 0 1 {name=l179 lab=TX}
C {lab_pin.sym} 780 2500 0 0 {name=l180 lab=GS0}
C {lab_pin.sym} 820 2530 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 820 2500 0 1 {name=l182 lab=VSS}
T {segments add current with the bank bits, which keeps the swing flat over codes} 870 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2500 0 0 {name=MT1 w=8u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 1 {name=l183 lab=TX}
C {lab_pin.sym} 1180 2500 0 0 {name=l184 lab=GS1}
C {lab_pin.sym} 1220 2530 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1220 2500 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2500 0 0 {name=MT2 w=16u l=0.26u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2470 0 1 {name=l187 lab=TX}
C {lab_pin.sym} 1580 2500 0 0 {name=l188 lab=GS2}
C {lab_pin.sym} 1620 2530 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1620 2500 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=Q0n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 1 {name=l191 lab=IREF}
C {lab_pin.sym} 780 2800 0 0 {name=l192 lab=G0}
C {lab_pin.sym} 820 2830 0 1 {name=l193 lab=GS0}
C {lab_pin.sym} 820 2800 0 1 {name=l194 lab=VSS}
T {segment gate to the mirror gate} 870 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=Q0p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=l195 lab=IREF}
C {lab_pin.sym} 780 3000 0 0 {name=l196 lab=N0}
C {lab_pin.sym} 820 3030 0 1 {name=l197 lab=GS0}
C {lab_pin.sym} 820 3000 0 1 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=Q0d w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 1 {name=l199 lab=GS0}
C {lab_pin.sym} 780 3200 0 0 {name=l200 lab=N0}
C {lab_pin.sym} 820 3230 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 820 3200 0 1 {name=l202 lab=VSS}
T {segment off to VSS} 870 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=Q1n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 1 {name=l203 lab=IREF}
C {lab_pin.sym} 1180 2800 0 0 {name=l204 lab=G1}
C {lab_pin.sym} 1220 2830 0 1 {name=l205 lab=GS1}
C {lab_pin.sym} 1220 2800 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=Q1p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l207 lab=IREF}
C {lab_pin.sym} 1180 3000 0 0 {name=l208 lab=N1}
C {lab_pin.sym} 1220 3030 0 1 {name=l209 lab=GS1}
C {lab_pin.sym} 1220 3000 0 1 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=Q1d w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 1 {name=l211 lab=GS1}
C {lab_pin.sym} 1180 3200 0 0 {name=l212 lab=N1}
C {lab_pin.sym} 1220 3230 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1220 3200 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=Q2n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 1 {name=l215 lab=IREF}
C {lab_pin.sym} 1580 2800 0 0 {name=l216 lab=G2}
C {lab_pin.sym} 1620 2830 0 1 {name=l217 lab=GS2}
C {lab_pin.sym} 1620 2800 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3000 0 0 {name=Q2p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=l219 lab=IREF}
C {lab_pin.sym} 1580 3000 0 0 {name=l220 lab=N2}
C {lab_pin.sym} 1620 3030 0 1 {name=l221 lab=GS2}
C {lab_pin.sym} 1620 3000 0 1 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3200 0 0 {name=Q2d w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 1 {name=l223 lab=GS2}
C {lab_pin.sym} 1580 3200 0 0 {name=l224 lab=N2}
C {lab_pin.sym} 1620 3230 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 1620 3200 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MC w=128u l=0.13u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l227 lab=CS}
C {lab_pin.sym} 380 2200 0 0 {name=l228 lab=NC}
C {lab_pin.sym} 420 2230 0 1 {name=l229 lab=TX}
C {lab_pin.sym} 420 2200 0 1 {name=l230 lab=VSS}
T {cascode, minimum length for headroom at slow_cold} 470 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=MBN w=8u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l231 lab=PB}
C {lab_pin.sym} 780 1900 0 0 {name=l232 lab=IREF}
C {lab_pin.sym} 820 1930 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 820 1900 0 1 {name=l234 lab=VSS}
T {4 x the reference, 400 uA} 870 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=MBP w=10u l=0.26u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 1180 1900 0 0 {name=l236 lab=PB}
C {lab_pin.sym} 1220 1930 0 1 {name=l237 lab=PB}
C {lab_pin.sym} 1220 1900 0 1 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1900 0 0 {name=MBP2 w=10u l=0.26u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 1580 1900 0 0 {name=l240 lab=PB}
C {lab_pin.sym} 1620 1930 0 1 {name=l241 lab=VCB}
C {lab_pin.sym} 1620 1900 0 1 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1900 0 0 {name=MCD w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 1 {name=l243 lab=VCB}
C {lab_pin.sym} 1980 1900 0 0 {name=l244 lab=VCB}
C {lab_pin.sym} 2020 1930 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 2020 1900 0 1 {name=l246 lab=VSS}
T {cascode bias 0.33 V above the mirror gate, from a node of about 700 ohm (1/gm at 400 uA)} 2070 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3500 0 0 {name=CB w=52u l=52u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 3470 0 0 {name=l247 lab=VCB}
C {lab_pin.sym} 0 3530 0 0 {name=l248 lab=VSS}
T {4 pF, 16x the cascode gate, so EN turns the tail on in under 1 ns} 70 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3500 0 0 {name=CG w=40u l=40u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 3470 0 0 {name=l249 lab=IREF}
C {lab_pin.sym} 400 3530 0 0 {name=l250 lab=VSS}
T {2.4 pF holds the mirror gate within 2 percent while segments switch} 470 3480 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3900 0 0 {name=Tn w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3870 0 1 {name=l259 lab=VCB}
C {lab_pin.sym} 380 3900 0 0 {name=l260 lab=EN}
C {lab_pin.sym} 420 3930 0 1 {name=l261 lab=NC}
C {lab_pin.sym} 420 3900 0 1 {name=l262 lab=VSS}
T {EN passes the cascode bias. Reference and mirror gate stay biased while EN is low} 470 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4100 0 0 {name=Tp w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {Pair and varactors} 0 -150 0 0 0.3 0.3 {}
T {Band switches and drivers} 0 750 0 0 0.3 0.3 {}
T {Tail mirror, segments and enable} 0 2050 0 0 0.3 0.3 {}
