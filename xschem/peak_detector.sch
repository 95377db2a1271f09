v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=DP}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=DN}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=TEST}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=VPK}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=VREP}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=AMPP}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=AMPN}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l0_P sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 200 30 0 1 {name=l0_M sig_type=std_logic lab=DP}
T {96 fF, twice the conducting gate, so the reading gain stays near 3} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 0 0 0 {name=R1 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l1_P sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 540 30 0 1 {name=l1_M sig_type=std_logic lab=VB}
T {20 k, gate corner near 80 MHz} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M1 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l2_D sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 0 0 1 {name=l2_G sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 900 30 0 0 {name=l2_S sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 900 0 0 0 {name=l2_B sig_type=std_logic lab=VSS}
T {W/L 53 keeps 10 uA in weak inversion, WL 4.8 um2 for Vt match} 920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1220 0 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l3_P sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l3_M sig_type=std_logic lab=DN}
T {same as C1} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=R2 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l4_P sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l4_M sig_type=std_logic lab=VB}
T {same as R1} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M2 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l5_D sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l5_G sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l5_S sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l5_B sig_type=std_logic lab=VSS}
T {same as M1} 1940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 260 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 230 0 1 {name=l6_P sig_type=std_logic lab=GRA}
C {devices/lab_pin.sym} 200 290 0 1 {name=l6_M sig_type=std_logic lab=VDD}
T {quiet copy of C1} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 260 0 0 {name=R3 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 230 0 1 {name=l7_P sig_type=std_logic lab=GRA}
C {devices/lab_pin.sym} 540 290 0 1 {name=l7_M sig_type=std_logic lab=VB}
T {copy of R1} 580 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 260 0 0 {name=M3 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 0 {name=l8_D sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 260 0 1 {name=l8_G sig_type=std_logic lab=GRA}
C {devices/lab_pin.sym} 900 290 0 0 {name=l8_S sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 900 260 0 0 {name=l8_B sig_type=std_logic lab=VSS}
T {copy of M1} 920 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1220 260 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l9_P sig_type=std_logic lab=GRB}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l9_M sig_type=std_logic lab=VDD}
T {quiet copy of C2} 1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 260 0 0 {name=R4 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l10_P sig_type=std_logic lab=GRB}
C {devices/lab_pin.sym} 1560 290 0 1 {name=l10_M sig_type=std_logic lab=VB}
T {copy of R2} 1600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 260 0 0 {name=M4 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l11_D sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 260 0 1 {name=l11_G sig_type=std_logic lab=GRB}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l11_S sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 1920 260 0 0 {name=l11_B sig_type=std_logic lab=VSS}
T {copy of M2} 1940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 520 0 0 {name=C5 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 490 0 1 {name=l12_P sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 200 550 0 1 {name=l12_M sig_type=std_logic lab=CMN}
T {0.6 pF hold, returned to the drains' common mode so the followers see only the difference} 240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 520 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 490 0 0 {name=l13_D sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 520 520 0 1 {name=l13_G sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 560 550 0 0 {name=l13_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 520 0 0 {name=l13_B sig_type=std_logic lab=VSS}
T {20 uA sink, fast enough to drain comparator kickback} 580 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 520 0 0 {name=C6 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 490 0 1 {name=l14_P sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 880 550 0 1 {name=l14_M sig_type=std_logic lab=VSS}
T {same as C5} 920 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 520 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 490 0 0 {name=l15_D sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 1200 520 0 1 {name=l15_G sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1240 550 0 0 {name=l15_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l15_B sig_type=std_logic lab=VSS}
T {same as M5} 1260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 520 0 0 {name=R5 w=0.5u l=48u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 1560 490 0 1 {name=l16_P sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 1560 550 0 1 {name=l16_M sig_type=std_logic lab=AMPP}
T {50 k, pad load kept off VPK} 1600 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 520 0 0 {name=R6 w=0.5u l=48u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l17_P sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 1900 550 0 1 {name=l17_M sig_type=std_logic lab=AMPN}
T {same as R5} 1940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 810 0 0 {name=l18_D sig_type=std_logic lab=TESTB}
C {devices/lab_pin.sym} 180 780 0 1 {name=l18_G sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 220 750 0 0 {name=l18_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 780 0 0 {name=l18_B sig_type=std_logic lab=VDD}
T {minimum inverter for TEST} 240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 780 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 750 0 0 {name=l19_D sig_type=std_logic lab=TESTB}
C {devices/lab_pin.sym} 520 780 0 1 {name=l19_G sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 560 810 0 0 {name=l19_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 780 0 0 {name=l19_B sig_type=std_logic lab=VSS}
T {minimum inverter for TEST} 580 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 780 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 810 0 0 {name=l20_D sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 860 780 0 1 {name=l20_G sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 900 750 0 0 {name=l20_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 780 0 0 {name=l20_B sig_type=std_logic lab=VDD}
T {holds the mirror off in normal mode} 920 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 780 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 810 0 0 {name=l21_D sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1200 780 0 1 {name=l21_G sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1240 750 0 0 {name=l21_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l21_B sig_type=std_logic lab=VDD}
T {5 uA reference, small gate for a fast PG} 1260 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 780 0 0 {name=R7 w=0.5u l=34.4u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 750 0 1 {name=l22_P sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1560 810 0 1 {name=l22_M sig_type=std_logic lab=RS}
T {100 k sets 5 uA from VDD} 1600 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 780 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 750 0 0 {name=l23_D sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1880 780 0 1 {name=l23_G sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 1920 810 0 0 {name=l23_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 780 0 0 {name=l23_B sig_type=std_logic lab=VSS}
T {opens the reference in normal mode} 1940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l24_D sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 180 1040 0 1 {name=l24_G sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l24_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l24_B sig_type=std_logic lab=VDD}
T {1:4 mirror, 20 uA charges VB and the gate nodes within 50 ns} 240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1040 0 0 {name=M13 l=0.3u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 1010 0 0 {name=l25_D sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 520 1040 0 1 {name=l25_G sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 560 1070 0 0 {name=l25_S sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 560 1040 0 0 {name=l25_B sig_type=std_logic lab=VSS}
T {two followers in parallel at 20 uA, sets VB} 580 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1040 0 0 {name=M14 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 1010 0 0 {name=l26_D sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l26_G sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l26_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1040 0 0 {name=l26_B sig_type=std_logic lab=VSS}
T {20 uA diode, small gate so VGN settles within 50 ns of TEST} 920 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1040 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1010 0 0 {name=l27_D sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1200 1040 0 1 {name=l27_G sig_type=std_logic lab=TESTB}
C {devices/lab_pin.sym} 1240 1070 0 0 {name=l27_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l27_B sig_type=std_logic lab=VSS}
T {pulls the sinks off in normal mode} 1260 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1040 0 0 {name=C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1010 0 1 {name=l28_P sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1560 1070 0 1 {name=l28_M sig_type=std_logic lab=VSS}
T {37 fF, VB decoupling, small so VB settles fast} 1600 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=C8 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1270 0 1 {name=l29_P sig_type=std_logic lab=CMN}
C {devices/lab_pin.sym} 200 1330 0 1 {name=l29_M sig_type=std_logic lab=DP}
T {45 fF, sets CMN to the gates' share of the common mode} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 1300 0 0 {name=C9 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l30_P sig_type=std_logic lab=CMN}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l30_M sig_type=std_logic lab=DN}
T {same as C8} 580 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 1300 0 0 {name=R8 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 880 1270 0 1 {name=l31_P sig_type=std_logic lab=CMN}
C {devices/lab_pin.sym} 880 1330 0 1 {name=l31_M sig_type=std_logic lab=VSS}
T {5 k, CMN follows the hold charge within 3 ns} 920 1340 0 0 0.2 0.2 {}
T {peak_detector.sch   drain peak detector with replica and bias} 200 -160 0 0 0.3 0.3 {}
