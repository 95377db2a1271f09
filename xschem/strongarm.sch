v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0_D sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0_B sig_type=std_logic lab=VDD}
T {clock inverter} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l1_D sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 520 0 0 1 {name=l1_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 560 30 0 0 {name=l1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 0 0 0 {name=l1_B sig_type=std_logic lab=VSS}
T {clock inverter} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 30 0 0 {name=l2_D sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 860 0 0 1 {name=l2_G sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l2_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 0 0 0 {name=l2_B sig_type=std_logic lab=VDD}
T {drives the tail and four resets} 920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l3_D sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l3_G sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l3_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l3_B sig_type=std_logic lab=VSS}
T {drives the tail and four resets} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l4_D sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l4_G sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l4_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l4_B sig_type=std_logic lab=VSS}
T {tail limited to about 20 uA, so the input pair never reaches deep inversion and its channel charge stays off VPK} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l5_D sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l5_G sig_type=std_logic lab=INPF}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l5_S sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l5_B sig_type=std_logic lab=VSS}
T {WL 8 um2, sized from the decision budget} 1940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M7 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l6_D sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 180 260 0 1 {name=l6_G sig_type=std_logic lab=INNF}
C {devices/lab_pin.sym} 220 290 0 0 {name=l6_S sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 260 0 0 {name=l6_B sig_type=std_logic lab=VSS}
T {same as M6} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 260 0 0 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 0 {name=l7_D sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 520 260 0 1 {name=l7_G sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 560 290 0 0 {name=l7_S sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 560 260 0 0 {name=l7_B sig_type=std_logic lab=VSS}
T {WL 2 um2, latch offset held under the input pair's} 580 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 260 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 0 {name=l8_D sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 860 260 0 1 {name=l8_G sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 900 290 0 0 {name=l8_S sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 900 260 0 0 {name=l8_B sig_type=std_logic lab=VSS}
T {same as M8} 920 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 260 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 290 0 0 {name=l9_D sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1200 260 0 1 {name=l9_G sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1240 230 0 0 {name=l9_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l9_B sig_type=std_logic lab=VDD}
T {same area as M8} 1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l10_D sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1540 260 0 1 {name=l10_G sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l10_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l10_B sig_type=std_logic lab=VDD}
T {same as M10} 1600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 260 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l11_D sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1880 260 0 1 {name=l11_G sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l11_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 260 0 0 {name=l11_B sig_type=std_logic lab=VDD}
T {reset} 1940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 550 0 0 {name=l12_D sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 180 520 0 1 {name=l12_G sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 220 490 0 0 {name=l12_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 520 0 0 {name=l12_B sig_type=std_logic lab=VDD}
T {reset} 240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 520 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 550 0 0 {name=l13_D sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 520 520 0 1 {name=l13_G sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 560 490 0 0 {name=l13_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 520 0 0 {name=l13_B sig_type=std_logic lab=VDD}
T {reset} 580 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 520 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 550 0 0 {name=l14_D sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 860 520 0 1 {name=l14_G sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 900 490 0 0 {name=l14_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 520 0 0 {name=l14_B sig_type=std_logic lab=VDD}
T {reset} 920 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 520 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 550 0 0 {name=l15_D sig_type=std_logic lab=SETH}
C {devices/lab_pin.sym} 1200 520 0 1 {name=l15_G sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1240 490 0 0 {name=l15_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l15_B sig_type=std_logic lab=VDD}
T {buffer keeps the SR state off OUTN} 1260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l16_D sig_type=std_logic lab=SETH}
C {devices/lab_pin.sym} 1540 520 0 1 {name=l16_G sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l16_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l16_B sig_type=std_logic lab=VSS}
T {minimum size} 1600 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 520 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 550 0 0 {name=l17_D sig_type=std_logic lab=RESETH}
C {devices/lab_pin.sym} 1880 520 0 1 {name=l17_G sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1920 490 0 0 {name=l17_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 520 0 0 {name=l17_B sig_type=std_logic lab=VDD}
T {buffer keeps the SR state off OUTP} 1940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l18_D sig_type=std_logic lab=RESETH}
C {devices/lab_pin.sym} 180 780 0 1 {name=l18_G sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 220 810 0 0 {name=l18_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 780 0 0 {name=l18_B sig_type=std_logic lab=VSS}
T {minimum size} 240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 780 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 810 0 0 {name=l19_D sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} 520 780 0 1 {name=l19_G sig_type=std_logic lab=RESETH}
C {devices/lab_pin.sym} 560 750 0 0 {name=l19_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 780 0 0 {name=l19_B sig_type=std_logic lab=VDD}
T {NOR latch, minimum size} 580 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 780 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 810 0 0 {name=l20_D sig_type=std_logic lab=STATE}
C {devices/lab_pin.sym} 860 780 0 1 {name=l20_G sig_type=std_logic lab=STATEB}
C {devices/lab_pin.sym} 900 750 0 0 {name=l20_S sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} 900 780 0 0 {name=l20_B sig_type=std_logic lab=VDD}
T {minimum size} 920 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 780 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 750 0 0 {name=l21_D sig_type=std_logic lab=STATE}
C {devices/lab_pin.sym} 1200 780 0 1 {name=l21_G sig_type=std_logic lab=RESETH}
C {devices/lab_pin.sym} 1240 810 0 0 {name=l21_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l21_B sig_type=std_logic lab=VSS}
T {minimum size} 1260 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 780 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l22_D sig_type=std_logic lab=STATE}
C {devices/lab_pin.sym} 1540 780 0 1 {name=l22_G sig_type=std_logic lab=STATEB}
C {devices/lab_pin.sym} 1580 810 0 0 {name=l22_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l22_B sig_type=std_logic lab=VSS}
T {minimum size} 1600 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 780 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 810 0 0 {name=l23_D sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 1880 780 0 1 {name=l23_G sig_type=std_logic lab=SETH}
C {devices/lab_pin.sym} 1920 750 0 0 {name=l23_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 780 0 0 {name=l23_B sig_type=std_logic lab=VDD}
T {NOR latch, minimum size} 1940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l24_D sig_type=std_logic lab=STATEB}
C {devices/lab_pin.sym} 180 1040 0 1 {name=l24_G sig_type=std_logic lab=STATE}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l24_S sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l24_B sig_type=std_logic lab=VDD}
T {minimum size} 240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1040 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 1010 0 0 {name=l25_D sig_type=std_logic lab=STATEB}
C {devices/lab_pin.sym} 520 1040 0 1 {name=l25_G sig_type=std_logic lab=SETH}
C {devices/lab_pin.sym} 560 1070 0 0 {name=l25_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 1040 0 0 {name=l25_B sig_type=std_logic lab=VSS}
T {minimum size} 580 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1040 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 1010 0 0 {name=l26_D sig_type=std_logic lab=STATEB}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l26_G sig_type=std_logic lab=STATE}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l26_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1040 0 0 {name=l26_B sig_type=std_logic lab=VSS}
T {minimum size} 920 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1040 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1070 0 0 {name=l27_D sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1200 1040 0 1 {name=l27_G sig_type=std_logic lab=STATEB}
C {devices/lab_pin.sym} 1240 1010 0 0 {name=l27_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l27_B sig_type=std_logic lab=VDD}
T {drives the bridge and a few fF} 1260 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1040 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1010 0 0 {name=l28_D sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1540 1040 0 1 {name=l28_G sig_type=std_logic lab=STATEB}
C {devices/lab_pin.sym} 1580 1070 0 0 {name=l28_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l28_B sig_type=std_logic lab=VSS}
T {minimum size} 1600 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1040 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1070 0 0 {name=l29_D sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 1880 1040 0 1 {name=l29_G sig_type=std_logic lab=STATE}
C {devices/lab_pin.sym} 1920 1010 0 0 {name=l29_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 1040 0 0 {name=l29_B sig_type=std_logic lab=VDD}
T {matches the load of the output inverter} 1940 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l30_D sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 180 1300 0 1 {name=l30_G sig_type=std_logic lab=STATE}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l30_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l30_B sig_type=std_logic lab=VSS}
T {minimum size} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 1300 0 0 {name=R1 w=0.5u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l31_P sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l31_M sig_type=std_logic lab=INPF}
T {2 k input filter, 0.3 ns against 2f0 ripple on VPK} 580 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 1300 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 1270 0 1 {name=l32_P sig_type=std_logic lab=INPF}
C {devices/lab_pin.sym} 880 1330 0 1 {name=l32_M sig_type=std_logic lab=VSS}
T {0.3 pF takes the input pair's kickback} 920 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 1300 0 0 {name=R2 w=0.5u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l33_P sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l33_M sig_type=std_logic lab=INNF}
T {same as R1, so both inputs see the same kickback} 1260 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1300 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1270 0 1 {name=l34_P sig_type=std_logic lab=INNF}
C {devices/lab_pin.sym} 1560 1330 0 1 {name=l34_M sig_type=std_logic lab=VSS}
T {same as C1} 1600 1340 0 0 0.2 0.2 {}
T {strongarm.sch   clocked comparator with SR output latch} 200 -160 0 0 0.3 0.3 {}
