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
C {ipin.sym} -600 360 0 0 {name=p10 lab=VBV}
C {ipin.sym} -600 400 0 0 {name=p11 lab=NC}
C {ipin.sym} -600 440 0 0 {name=p12 lab=N0}
C {ipin.sym} -600 480 0 0 {name=p13 lab=N1}
C {ipin.sym} -600 520 0 0 {name=p14 lab=N2}
C {ipin.sym} -600 560 0 0 {name=p15 lab=SBIAS0}
C {ipin.sym} -600 600 0 0 {name=p16 lab=SBIAS1}
C {ipin.sym} -600 640 0 0 {name=p17 lab=SBIAS2}
C {ipin.sym} -600 680 0 0 {name=p18 lab=ENK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=64u l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {64u pair: its gate and drain capacitance is fixed load on both tanks, and the base coil keeps the 2f0 output} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 w=64u l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=V1 w=192u l=0.2u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=VTUNE}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=VG1}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=VTUNE}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=VSS}
T {thin-oxide varactor at 0.2u: the per-finger fringe is a smaller part of its capacitance than at 0.13u} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=V2 w=192u l=0.2u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C0a w=7.4u l=7.4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l39 lab=DP}
C {lab_pin.sym} 0 930 0 0 {name=l40 lab=SA0}
T {82 fF unit} 70 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C0b w=7.4u l=7.4u m=1 model=cap_cmim spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 1100 900 0 0 {name=C1a w=7.4u l=7.4u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l83 lab=DP}
C {lab_pin.sym} 1100 930 0 0 {name=l84 lab=SA1}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=C1b w=7.4u l=7.4u m=2 model=cap_cmim spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 2200 900 0 0 {name=C2a w=7.4u l=7.4u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2200 870 0 0 {name=l127 lab=DP}
C {lab_pin.sym} 2200 930 0 0 {name=l128 lab=SA2}
C {sg13g2_pr/cap_cmim.sym} 2600 900 0 0 {name=C2b w=7.4u l=7.4u m=4 model=cap_cmim spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MR w=8u l=1.04u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l_mr_d lab=IREF}
C {lab_pin.sym} -20 2500 0 0 {name=l_mr_g lab=IREF}
C {lab_pin.sym} 20 2530 0 1 {name=l_mr_s lab=VSS}
C {lab_pin.sym} 20 2500 0 1 {name=l_mr_b lab=VSS}
T {one mirror unit at 100 uA} 70 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2800 0 0 {name=RF w=0.5u l=200u m=1 b=0 model=rhigh spiceprefix=X body=VSS}
C {lab_pin.sym} 0 2770 0 0 {name=l_rf_p lab=IREF}
C {lab_pin.sym} 0 2830 0 0 {name=l_rf_m lab=NF}
T {650k with CF and the mirror gates, corner near 13 kHz. Larger R moves the tail by the gates' leakage, 1.3 percent at fast_hot} 70 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3100 0 0 {name=CF w=35u l=35u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 3070 0 0 {name=l_cf_p lab=NF}
C {lab_pin.sym} 0 3130 0 0 {name=l_cf_m lab=VSS}
T {14.6 pF MIM over the tail, bottom plate on VSS. MIM leaks nothing, unlike a thin-oxide gate} 70 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 3400 0 0 {name=CS0 w=2.65u l=2.65u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 3370 0 0 {name=l_cs0_p lab=NF}
C {lab_pin.sym} 800 3430 0 0 {name=l_cs0_m lab=N0}
C {sg13g2_pr/cap_cmim.sym} 1200 3400 0 0 {name=CS1 w=3.75u l=3.75u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 3370 0 0 {name=l_cs1_p lab=NF}
C {lab_pin.sym} 1200 3430 0 0 {name=l_cs1_m lab=N1}
C {sg13g2_pr/cap_cmim.sym} 1600 3400 0 0 {name=CS2 w=4.95u l=4.95u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 3370 0 0 {name=l_cs2_p lab=NF}
C {lab_pin.sym} 1600 3430 0 0 {name=l_cs2_m lab=N2}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=CE w=14.5u l=14.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 3370 0 0 {name=l_ce_p lab=NF}
C {lab_pin.sym} 0 3430 0 0 {name=l_ce_m lab=ENK}
T {ENK falls as TX rises on the EN edge, and returns the charge that the mirror's gate-drain capacitance takes from NF. Without it NF rose 24 mV at tt and needed 11 us to recover. Sized for the 60 main units} 70 3380 0 0 0.2 0.2 {}
T {Each N falls as its segment's drain switch closes, and returns that segment's charge in proportion to its units. Without them a step from code 0 to 7 moved f0 by 14 MHz} 870 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2500 0 0 {name=MT w=480u l=1.04u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2470 0 1 {name=l_mt_d lab=TX}
C {lab_pin.sym} 380 2500 0 0 {name=l_mt_g lab=NF}
C {lab_pin.sym} 420 2530 0 1 {name=l_mt_s lab=VSS}
C {lab_pin.sym} 420 2500 0 1 {name=l_mt_b lab=VSS}
T {60 units always on. 1.04u for 9 dB less flicker than 0.26u at the same W/L} 470 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2500 0 0 {name=MT0 w=16u l=1.04u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2470 0 1 {name=l_mt0_d lab=TD0}
C {lab_pin.sym} 780 2500 0 0 {name=l_mt0_g lab=NF}
C {lab_pin.sym} 820 2530 0 1 {name=l_mt0_s lab=VSS}
C {lab_pin.sym} 820 2500 0 1 {name=l_mt0_b lab=VSS}
T {segments stay on the filtered gate and switch in the drain} 870 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=W0 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 1 {name=l_w0_d lab=TX}
C {lab_pin.sym} 780 2800 0 0 {name=l_w0_g lab=G0}
C {lab_pin.sym} 820 2830 0 1 {name=l_w0_s lab=TD0}
C {lab_pin.sym} 820 2800 0 1 {name=l_w0_b lab=VSS}
T {8u a unit, under 20 mV at every corner} 870 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2500 0 0 {name=MT1 w=32u l=1.04u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 1 {name=l_mt1_d lab=TD1}
C {lab_pin.sym} 1180 2500 0 0 {name=l_mt1_g lab=NF}
C {lab_pin.sym} 1220 2530 0 1 {name=l_mt1_s lab=VSS}
C {lab_pin.sym} 1220 2500 0 1 {name=l_mt1_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=W1 w=32u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 1 {name=l_w1_d lab=TX}
C {lab_pin.sym} 1180 2800 0 0 {name=l_w1_g lab=G1}
C {lab_pin.sym} 1220 2830 0 1 {name=l_w1_s lab=TD1}
C {lab_pin.sym} 1220 2800 0 1 {name=l_w1_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2500 0 0 {name=MT2 w=56u l=1.04u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2470 0 1 {name=l_mt2_d lab=TD2}
C {lab_pin.sym} 1580 2500 0 0 {name=l_mt2_g lab=NF}
C {lab_pin.sym} 1620 2530 0 1 {name=l_mt2_s lab=VSS}
C {lab_pin.sym} 1620 2500 0 1 {name=l_mt2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=W2 w=56u l=0.13u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 1 {name=l_w2_d lab=TX}
C {lab_pin.sym} 1580 2800 0 0 {name=l_w2_g lab=G2}
C {lab_pin.sym} 1620 2830 0 1 {name=l_w2_s lab=TD2}
C {lab_pin.sym} 1620 2800 0 1 {name=l_w2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MC w=128u l=0.13u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l227 lab=CS}
C {lab_pin.sym} 380 2200 0 0 {name=l228 lab=NC}
C {lab_pin.sym} 420 2230 0 1 {name=l229 lab=TX}
C {lab_pin.sym} 420 2200 0 1 {name=l230 lab=VSS}
T {cascode, minimum length for headroom at slow_cold} 470 2180 0 0 0.2 0.2 {}
T {Pair and varactors} 0 -150 0 0 0.3 0.3 {}
T {Band switches and drivers} 0 750 0 0 0.3 0.3 {}
T {Tail mirror, segments and cascode} 0 2050 0 0 0.3 0.3 {}
