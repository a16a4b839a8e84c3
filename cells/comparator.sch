v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -230 -140 -260 {}
N -140 -260 0 -260 {}
N 0 -260 140 -260 {}
N 140 -260 140 -230 {}
N -140 -170 -140 -130 {}
N -140 -130 -140 -90 {}
N 140 -170 140 -130 {}
N 140 -130 140 -90 {}
N -140 -30 -140 20 {}
N -140 20 -140 70 {}
N 140 -30 140 20 {}
N 140 20 140 70 {}
N -140 130 -140 170 {}
N -140 170 0 170 {}
N 0 170 140 170 {}
N 140 170 140 130 {}
N 0 170 0 190 {}
N -180 -200 -200 -200 {}
N -200 -200 -200 -130 {}
N -200 -130 -200 -60 {}
N -200 -60 -180 -60 {}
N 180 -200 200 -200 {}
N 200 -200 200 -110 {}
N 200 -110 200 -60 {}
N 200 -60 180 -60 {}
N -200 -130 -180 -130 {}
N -180 -130 -180 -150 {}
N -180 -150 120 -150 {}
N 120 -150 120 -130 {}
N 120 -130 140 -130 {}
N 200 -110 -120 -110 {}
N -120 -110 -120 -130 {}
N -120 -130 -140 -130 {}
N -180 100 -300 100 {}
N 180 100 300 100 {}
N -40 220 -100 220 {}
N -580 -200 -620 -200 {}
N -580 -20 -620 -20 {}
N 580 -200 620 -200 {}
N 580 -20 620 -20 {}
N -540 -170 -540 -170 {}
N -540 -170 -540 -140 {}
N -540 -140 -300 -140 {}
N -300 -140 -300 -170 {}
N -300 -170 -160 -170 {}
N -160 -170 -160 -130 {}
N -160 -130 -140 -130 {}
N 540 -170 540 -170 {}
N 540 -170 540 -140 {}
N 540 -140 300 -140 {}
N 300 -140 300 -170 {}
N 300 -170 160 -170 {}
N 160 -170 160 -130 {}
N 160 -130 140 -130 {}
N -540 10 -540 20 {}
N -540 20 -140 20 {}
N 540 10 540 20 {}
N 540 20 140 20 {}
N -2180 -470 -2180 -430 {}
N -2220 -500 -2240 -500 {}
N -2240 -500 -2240 -450 {}
N -2240 -450 -2240 -400 {}
N -2240 -400 -2220 -400 {}
N -2240 -450 -2300 -450 {}
N -2180 -450 -2120 -450 {}
N -1880 -530 -1880 -490 {}
N -1880 -430 -1880 -390 {}
N -1880 -330 -1880 -290 {}
N -1920 -560 -1980 -560 {}
N -1980 -560 -1980 -410 {}
N -1980 -410 -1980 -260 {}
N -1980 -260 -1920 -260 {}
N -1980 -410 -2040 -410 {}
N -1920 -460 -1940 -460 {}
N -1920 -360 -1940 -360 {}
N -1880 -410 -1780 -410 {}
N -1580 -430 -1580 -390 {}
N -1620 -460 -1640 -460 {}
N -1640 -460 -1640 -410 {}
N -1640 -410 -1640 -360 {}
N -1640 -360 -1620 -360 {}
N -1780 -410 -1640 -410 {}
N -1580 -410 -1540 -410 {}
N -1280 -530 -1280 -490 {}
N -1280 -430 -1280 -390 {}
N -1280 -330 -1280 -290 {}
N -1320 -560 -1380 -560 {}
N -1380 -560 -1380 -490 {}
N -1380 -490 -1380 -260 {}
N -1380 -260 -1320 -260 {}
N -1540 -410 -1540 -490 {}
N -1540 -490 -1380 -490 {}
N -1320 -460 -1340 -460 {}
N -1320 -360 -1340 -360 {}
N -1280 -410 -1230 -410 {}
N -1230 -410 -1230 -640 {}
N -1230 -640 -1780 -640 {}
N -1780 -640 -1780 -410 {}
N -880 -530 -880 -490 {}
N -880 -430 -880 -400 {}
N -880 -400 -880 -360 {}
N -880 -400 -740 -400 {}
N -740 -400 -740 -360 {}
N -740 -400 -700 -400 {}
N -920 -560 -960 -560 {}
N -920 -460 -940 -460 {}
N -940 -460 -940 -330 {}
N -940 -330 -920 -330 {}
N -940 -460 -980 -460 {}
N -780 -330 -800 -330 {}
N 1020 -530 1020 -490 {}
N 980 -560 960 -560 {}
N 960 -560 960 -510 {}
N 960 -510 960 -460 {}
N 960 -460 980 -460 {}
N 960 -510 960 -510 {}
N 1220 -530 1220 -490 {}
N 1180 -560 1160 -560 {}
N 1160 -560 1160 -510 {}
N 1160 -510 1160 -460 {}
N 1160 -460 1180 -460 {}
N 1020 -510 1160 -510 {}
N 1020 -130 1020 -90 {}
N 980 -160 960 -160 {}
N 960 -160 960 -110 {}
N 960 -110 960 -60 {}
N 960 -60 980 -60 {}
N 960 -110 960 -110 {}
N 1220 -130 1220 -90 {}
N 1180 -160 1160 -160 {}
N 1160 -160 1160 -110 {}
N 1160 -110 1160 -60 {}
N 1160 -60 1180 -60 {}
N 1020 -110 1160 -110 {}
N 1520 -530 1520 -500 {}
N 1520 -500 1520 -470 {}
N 1520 -500 1660 -500 {}
N 1660 -500 1660 -530 {}
N 1520 -410 1520 -370 {}
N 1520 -100 1660 -100 {}
N 1660 -100 1660 -130 {}
N 1520 -130 1520 -100 {}
N 1520 -100 1520 -70 {}
N 1520 -10 1520 30 {}
N 1220 -510 1300 -510 {}
N 1300 -510 1300 -560 {}
N 1300 -560 1480 -560 {}
N 1300 -510 1300 -440 {}
N 1300 -440 1480 -440 {}
N 1220 -110 1300 -110 {}
N 1300 -110 1300 -160 {}
N 1300 -160 1480 -160 {}
N 1300 -110 1300 -40 {}
N 1300 -40 1480 -40 {}
N 1660 -500 1760 -500 {}
N 1760 -500 1760 -240 {}
N 1760 -240 1600 -240 {}
N 1600 -240 1600 -160 {}
N 1600 -160 1620 -160 {}
N 1600 -240 1440 -240 {}
N 1440 -240 1440 60 {}
N 1440 60 1480 60 {}
N 1660 -100 1780 -100 {}
N 1780 -100 1780 -620 {}
N 1780 -620 1600 -620 {}
N 1600 -620 1600 -560 {}
N 1600 -560 1620 -560 {}
N 1600 -620 1460 -620 {}
N 1460 -620 1460 -340 {}
N 1460 -340 1480 -340 {}
N 1760 -500 1840 -500 {}
N -2300 300 -2240 300 {}
N -2300 340 -2240 340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -200 0 0 {name=M5 l=0.3u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 1 {name=M6 l=0.3u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -60 0 0 {name=M3 l=0.4u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -60 0 1 {name=M4 l=0.4u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 100 0 0 {name=M1 l=0.35u w=10.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 100 0 1 {name=M2 l=0.35u w=10.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 220 0 0 {name=M0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -20 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 1 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -20 0 1 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -260 400 0 0 {name=C0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -320 400 0 0 {name=C1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -380 400 0 0 {name=C2 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -440 400 0 0 {name=C3 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -500 400 0 0 {name=C4 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -560 400 0 0 {name=C5 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -620 400 0 0 {name=C6 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -680 400 0 0 {name=C7 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=C8 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=C9 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 380 400 0 0 {name=C10 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 400 0 0 {name=C11 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=C12 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 400 0 0 {name=C13 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 400 0 0 {name=C14 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 400 0 0 {name=C15 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 -500 0 0 {name=M26 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 -400 0 0 {name=M27 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1900 -560 0 0 {name=M20 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1900 -460 0 0 {name=M40 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1900 -360 0 0 {name=M41 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1900 -260 0 0 {name=M21 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -460 0 0 {name=M42 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 -360 0 0 {name=M43 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -560 0 0 {name=M44 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -460 0 0 {name=M45 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 -360 0 0 {name=M46 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 -260 0 0 {name=M47 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -560 0 0 {name=M22 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -460 0 0 {name=M23 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -330 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -330 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -560 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -460 0 0 {name=M31 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -560 0 0 {name=M32 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -460 0 0 {name=M33 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=M35 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=M36 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=M37 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -560 0 0 {name=M11 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -560 0 0 {name=M12 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -440 0 0 {name=M13 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -340 0 0 {name=M14 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -160 0 0 {name=M15 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -160 0 0 {name=M16 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -40 0 0 {name=M17 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=M18 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -200 0 0 {name=l0 lab=VDD}
C {lab_pin.sym} 140 -200 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -140 -60 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 140 -60 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -140 100 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 140 100 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 0 220 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 0 -260 0 0 {name=l7 lab=VDD}
C {iopin.sym} -300 100 0 0 {name=p8 lab=INP}
C {iopin.sym} 300 100 0 0 {name=p9 lab=INN}
C {lab_pin.sym} -100 220 0 1 {name=l10 lab=CLK_EVAL}
C {lab_pin.sym} 0 250 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -540 -200 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -540 -230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -540 -20 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -540 -50 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 540 -200 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 540 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 540 -20 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 540 -50 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -620 -200 0 1 {name=l20 lab=CLK_EVAL}
C {lab_pin.sym} -620 -20 0 1 {name=l21 lab=CLK_EVAL}
C {lab_pin.sym} 620 -200 0 0 {name=l22 lab=CLK_EVAL}
C {lab_pin.sym} 620 -20 0 0 {name=l23 lab=CLK_EVAL}
C {lab_pin.sym} -540 20 0 1 {name=l24 lab=DP}
C {lab_pin.sym} 540 20 0 0 {name=l25 lab=DN}
C {lab_pin.sym} -300 -140 0 1 {name=l26 lab=XP}
C {lab_pin.sym} 300 -140 0 0 {name=l27 lab=XN}
C {lab_pin.sym} -260 370 0 0 {name=l28 lab=DP}
C {lab_pin.sym} -260 430 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} -320 370 0 0 {name=l30 lab=DP}
C {lab_pin.sym} -320 430 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -380 370 0 0 {name=l32 lab=DP}
C {lab_pin.sym} -380 430 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} -440 370 0 0 {name=l34 lab=DP}
C {lab_pin.sym} -440 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -500 370 0 0 {name=l36 lab=DP}
C {lab_pin.sym} -500 430 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} -560 370 0 0 {name=l38 lab=DP}
C {lab_pin.sym} -560 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -620 370 0 0 {name=l40 lab=DP}
C {lab_pin.sym} -620 430 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} -680 370 0 0 {name=l42 lab=DP}
C {lab_pin.sym} -680 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 260 370 0 0 {name=l44 lab=DN}
C {lab_pin.sym} 260 430 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 320 370 0 0 {name=l46 lab=DN}
C {lab_pin.sym} 320 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 380 370 0 0 {name=l48 lab=DN}
C {lab_pin.sym} 380 430 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 440 370 0 0 {name=l50 lab=DN}
C {lab_pin.sym} 440 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 500 370 0 0 {name=l52 lab=DN}
C {lab_pin.sym} 500 430 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 560 370 0 0 {name=l54 lab=DN}
C {lab_pin.sym} 560 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 370 0 0 {name=l56 lab=DN}
C {lab_pin.sym} 620 430 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 680 370 0 0 {name=l58 lab=DN}
C {lab_pin.sym} 680 430 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} -2180 -500 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} -2180 -400 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} -2180 -530 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} -2180 -370 0 0 {name=l63 lab=VSS}
C {iopin.sym} -2300 -450 0 0 {name=p64 lab=CLK}
C {lab_pin.sym} -2120 -450 0 0 {name=l65 lab=CLKB}
C {lab_pin.sym} -1880 -560 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} -1880 -460 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} -1880 -360 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} -1880 -260 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} -1880 -590 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} -1880 -230 0 0 {name=l71 lab=VSS}
C {iopin.sym} -2040 -410 0 0 {name=p72 lab=EN}
C {lab_pin.sym} -1940 -460 0 1 {name=l73 lab=CLKB}
C {lab_pin.sym} -1940 -360 0 1 {name=l74 lab=CLK}
C {lab_pin.sym} -1580 -460 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} -1580 -360 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} -1580 -490 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} -1580 -330 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} -1280 -560 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} -1280 -460 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} -1280 -360 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} -1280 -260 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} -1280 -590 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} -1280 -230 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} -1340 -460 0 1 {name=l85 lab=CLK}
C {lab_pin.sym} -1340 -360 0 1 {name=l86 lab=CLKB}
C {lab_pin.sym} -880 -560 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} -880 -460 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} -880 -590 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} -880 -330 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} -740 -330 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} -880 -300 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} -740 -300 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} -700 -400 0 0 {name=l94 lab=CLK_EVAL}
C {lab_pin.sym} -960 -560 0 1 {name=l95 lab=ENB}
C {lab_pin.sym} -980 -460 0 1 {name=l96 lab=CLK}
C {lab_pin.sym} -800 -330 0 1 {name=l97 lab=ENB}
C {lab_pin.sym} -1780 -410 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 1020 -560 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1020 -460 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1020 -590 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1020 -430 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 960 -510 0 1 {name=l103 lab=XP}
C {lab_pin.sym} 1220 -560 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1220 -460 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1220 -590 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1220 -430 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1020 -160 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 1020 -60 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1020 -190 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1020 -30 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 960 -110 0 1 {name=l112 lab=XN}
C {lab_pin.sym} 1220 -160 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1220 -60 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1220 -190 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1520 -560 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1660 -560 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 1520 -440 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 -340 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1520 -160 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1660 -160 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1520 -40 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1520 60 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1520 -590 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1660 -590 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1520 -190 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1660 -190 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 1520 -310 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1520 90 0 0 {name=l130 lab=VSS}
C {iopin.sym} 1840 -500 0 0 {name=p131 lab=Q}
C {iopin.sym} -2300 300 0 0 {name=p132 lab=VDD}
C {iopin.sym} -2300 340 0 0 {name=p133 lab=VSS}
C {lab_pin.sym} -2240 300 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} -2240 340 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 0 170 0 0 {name=l136 lab=TAIL}
C {lab_pin.sym} -1880 -530 0 0 {name=l137 lab=ENP1}
C {lab_pin.sym} -1880 -290 0 0 {name=l138 lab=ENN1}
C {lab_pin.sym} -1540 -410 0 0 {name=l139 lab=ENL}
C {lab_pin.sym} -1280 -530 0 0 {name=l140 lab=ENP2}
C {lab_pin.sym} -1280 -290 0 0 {name=l141 lab=ENN2}
C {lab_pin.sym} -880 -530 0 0 {name=l142 lab=CKN1}
C {lab_pin.sym} 1020 -510 0 0 {name=l143 lab=XPB}
C {lab_pin.sym} 1220 -510 0 0 {name=l144 lab=SETN}
C {lab_pin.sym} 1020 -110 0 0 {name=l145 lab=XNB}
C {lab_pin.sym} 1220 -110 0 0 {name=l146 lab=RSTN}
C {lab_pin.sym} 1520 -100 0 1 {name=l147 lab=QB}
C {lab_pin.sym} 1520 -410 0 0 {name=l148 lab=SQ}
C {lab_pin.sym} 1520 -10 0 0 {name=l149 lab=SQB}
T {StrongARM latch, mirrored about the centre line} -520 -360 0 0 0.4 0.4 {}
T {latch P, 2/0.3 for offset, holds the loser at VDD} -120 -260 0 0 0.2 0.2 {}
T {matched to M5} 42 -260 0 0 0.2 0.2 {}
T {latch N, 4/0.4: its Vt mismatch set the common-mode shift} -120 -120 0 0 0.2 0.2 {}
T {matched to M3} 42 -120 0 0 0.2 0.2 {}
T {pair, L from the ss -20 C Vt sweep, W for gm/Id at 0.78 V} -120 40 0 0 0.2 0.2 {}
T {matched to M1} 42 40 0 0 0.2 0.2 {}
T {tail, narrow so TAIL follows the common mode} 20 160 0 0 0.2 0.2 {}
T {reset} -720 -360 0 0 0.3 0.3 {}
T {reset, light load on XP} -520 -260 0 0 0.2 0.2 {}
T {reset, light load on DP} -520 -80 0 0 0.2 0.2 {}
T {reset, light load on XN} 382 -260 0 0 0.2 0.2 {}
T {reset, light load on DN} 382 -80 0 0 0.2 0.2 {}
T {integration capacitors, eight units a side (17 fF, noise at ff 85 C)} -520 300 0 0 0.3 0.3 {}
T {DP} -240 340 0 0 0.2 0.2 {}
T {DN} 280 340 0 0 0.2 0.2 {}
T {clock buffer: EN latched while CLK is high, CLK_EVAL = NOR(CLK, ENB)} -2300 -660 0 0 0.4 0.4 {}
T {CLK inverter} -2160 -560 0 0 0.2 0.2 {}
T {EN latch input} -1860 -620 0 0 0.2 0.2 {}
T {latch feedback} -1560 -520 0 0 0.2 0.2 {}
T {latch hold, closed while CLK is low} -1260 -620 0 0 0.2 0.2 {}
T {NOR, 4 um for a 60 ps CLK_EVAL rise at ss} -860 -620 0 0 0.2 0.2 {}
T {CLK device at the output} -860 -520 0 0 0.2 0.2 {}
T {reset edge} -860 -390 0 0 0.2 0.2 {}
T {holds reset while EN is low} -720 -390 0 0 0.2 0.2 {}
T {output buffers keep the latch state off XP and XN; NAND latch, Q high when XP falls} 900 -660 0 0 0.4 0.4 {}
T {light load on XP} 1040 -620 0 0 0.2 0.2 {}
T {weak, the loser stays low} 1040 -520 0 0 0.2 0.2 {}
T {drives the NAND} 1240 -620 0 0 0.2 0.2 {}
T {matched to M30} 1040 -220 0 0 0.2 0.2 {}
T {matched to M31} 1040 -120 0 0 0.2 0.2 {}
T {matched to M32} 1240 -220 0 0 0.2 0.2 {}
T {drives Q into the controller} 1540 -620 0 0 0.2 0.2 {}
T {as M11} 1680 -620 0 0 0.2 0.2 {}
T {series pair} 1540 -500 0 0 0.2 0.2 {}
T {matched to M11} 1540 -220 0 0 0.2 0.2 {}
T {matched to M12} 1680 -220 0 0 0.2 0.2 {}
T {matched to M13} 1540 -100 0 0 0.2 0.2 {}
