v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -560 0 0 {name=p0 lab=VINP}
C {iopin.sym} -300 -540 0 0 {name=p1 lab=VINN}
C {iopin.sym} -300 -520 0 0 {name=p2 lab=TOPP}
C {iopin.sym} -300 -500 0 0 {name=p3 lab=TOPN}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=SAMPLE}
C {iopin.sym} -300 -460 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -440 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS_P l=0.13u w=7.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1_P lab=TOPP}
C {lab_pin.sym} -20 0 0 0 {name=l2_P lab=GATE_P}
C {lab_pin.sym} 20 30 0 0 {name=l3_P lab=VINP}
C {lab_pin.sym} 20 0 0 0 {name=l4_P lab=VSS}
T {switch; 7.5 um, half the first 15 um, halves its stripes, its replica and its junction on TOP, and sampler_sfdr kept 23 dB of margin at ss} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5_P lab=VINP}
C {lab_pin.sym} 280 0 0 0 {name=l6_P lab=GATE_P}
C {lab_pin.sym} 320 30 0 0 {name=l7_P lab=BOOST_LO_P}
C {lab_pin.sym} 320 0 0 0 {name=l8_P lab=VSS}
T {boost capacitor onto the input while tracking} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MR_P l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9_P lab=BOOST_LO_P}
C {lab_pin.sym} 580 0 0 0 {name=l10_P lab=LO_RESET_P}
C {lab_pin.sym} 620 30 0 0 {name=l11_P lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12_P lab=VSS}
T {boost capacitor reset, 6 um keeps BOOST_LO within 0.1 V of VSS as the gate boosts} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MC_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13_P lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l14_P lab=GATE_P}
C {lab_pin.sym} 20 330 0 0 {name=l15_P lab=BOOST_HI_P}
C {lab_pin.sym} 20 300 0 0 {name=l16_P lab=BOOST_HI_P}
T {recharges the boost capacitor in 65 ns of hold} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP_P l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l17_P lab=BOOST_HI_P}
C {lab_pin.sym} 280 300 0 0 {name=l18_P lab=PASS_G_P}
C {lab_pin.sym} 320 330 0 0 {name=l19_P lab=GATE_P}
C {lab_pin.sym} 320 300 0 0 {name=l20_P lab=BOOST_HI_P}
T {gate rise within 0.3 ns of SAMPLE} 280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MX_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l21_P lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l22_P lab=SAMPLE}
C {lab_pin.sym} 620 330 0 0 {name=l23_P lab=PASS_G_P}
C {lab_pin.sym} 620 300 0 0 {name=l24_P lab=VDD}
T {keeps MP off while holding} 580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MXG_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l25_P lab=PASS_G_P}
C {lab_pin.sym} 880 300 0 0 {name=l26_P lab=GATE_P}
C {lab_pin.sym} 920 330 0 0 {name=l27_P lab=BOOST_LO_P}
C {lab_pin.sym} 920 300 0 0 {name=l28_P lab=VSS}
T {holds PASS_G at the input while tracking} 880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MXS_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l29_P lab=PASS_G_P}
C {lab_pin.sym} 1180 300 0 0 {name=l30_P lab=SAMPLE}
C {lab_pin.sym} 1220 330 0 0 {name=l31_P lab=BOOST_LO_P}
C {lab_pin.sym} 1220 300 0 0 {name=l32_P lab=VSS}
T {starts MP at the rising edge of SAMPLE} 1180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MT_P l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33_P lab=GATE_P}
C {lab_pin.sym} -20 600 0 0 {name=l34_P lab=BOOST_HI_P}
C {lab_pin.sym} 20 630 0 0 {name=l35_P lab=CASCODE_P}
C {lab_pin.sym} 20 600 0 0 {name=l36_P lab=VSS}
T {gate discharge from a boosted gate, on BOOST_HI so it drops only a threshold; 4 um, as wider speeds the high inputs only} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MD_P l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l37_P lab=DISCHARGE_P}
C {lab_pin.sym} 280 600 0 0 {name=l38_P lab=SAMPLE_B_P}
C {lab_pin.sym} 320 630 0 0 {name=l39_P lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l40_P lab=VSS}
T {discharge switch, sized with MU} 280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MDP_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l41_P lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l42_P lab=SAMPLE_B_P}
C {lab_pin.sym} 620 630 0 0 {name=l43_P lab=DISCHARGE_P}
C {lab_pin.sym} 620 600 0 0 {name=l44_P lab=VDD}
T {holds MU's source at VDD while tracking} 580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MIP_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l45_P lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l46_P lab=SAMPLE}
C {lab_pin.sym} 920 630 0 0 {name=l47_P lab=SAMPLE_B_P}
C {lab_pin.sym} 920 600 0 0 {name=l48_P lab=VDD}
T {local inverter} 880 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MIN_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l49_P lab=SAMPLE_B_P}
C {lab_pin.sym} 1180 600 0 0 {name=l50_P lab=SAMPLE}
C {lab_pin.sym} 1220 630 0 0 {name=l51_P lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l52_P lab=VSS}
T {local inverter} 1180 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MU_P l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l71_P lab=CASCODE_P}
C {lab_pin.sym} 1480 600 0 0 {name=l72_P lab=VDD}
C {lab_pin.sym} 1520 630 0 0 {name=l73_P lab=DISCHARGE_P}
C {lab_pin.sym} 1520 600 0 0 {name=l74_P lab=VSS}
T {stress limiter, gate at VDD, 8 um as MD, 12 um cost 8 mV of gate drive} 1480 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MV_P l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l75_P lab=GATE_P}
C {lab_pin.sym} 1780 600 0 0 {name=l76_P lab=VDD}
C {lab_pin.sym} 1820 630 0 0 {name=l77_P lab=CASCODE_P}
C {lab_pin.sym} 1820 600 0 0 {name=l78_P lab=VSS}
T {gate discharge below VDD, beside MT; 8 um brings low inputs' turn-off within 12 ps of high ones' at ff, costs 20 mV of drive} 1780 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MLP1_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l53_P lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l54_P lab=SAMPLE_B_P}
C {lab_pin.sym} 20 930 0 0 {name=l55_P lab=DELAY_P}
C {lab_pin.sym} 20 900 0 0 {name=l56_P lab=VDD}
T {reset delay, minimum size} -20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MLN1_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l57_P lab=DELAY_P}
C {lab_pin.sym} 280 900 0 0 {name=l58_P lab=SAMPLE_B_P}
C {lab_pin.sym} 320 930 0 0 {name=l59_P lab=VSS}
C {lab_pin.sym} 320 900 0 0 {name=l60_P lab=VSS}
T {reset delay, minimum size} 280 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MLP2_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l61_P lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l62_P lab=DELAY_P}
C {lab_pin.sym} 620 930 0 0 {name=l63_P lab=LO_RESET_P}
C {lab_pin.sym} 620 900 0 0 {name=l64_P lab=VDD}
T {reset delay, minimum size} 580 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MLN2_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l65_P lab=LO_RESET_P}
C {lab_pin.sym} 880 900 0 0 {name=l66_P lab=DELAY_P}
C {lab_pin.sym} 920 930 0 0 {name=l67_P lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=l68_P lab=VSS}
T {reset delay, minimum size} 880 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CB1_P model=cap_cmim w=13.47e-6 l=13.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l80_P lab=BOOST_HI_P}
C {lab_pin.sym} 900 30 0 0 {name=l81_P lab=BOOST_LO_P}
C {sg13g2_pr/cap_cmim.sym} 1050 0 0 0 {name=CB2_P model=cap_cmim w=13.47e-6 l=13.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -30 0 0 {name=l82_P lab=BOOST_HI_P}
C {lab_pin.sym} 1050 30 0 0 {name=l83_P lab=BOOST_LO_P}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CB3_P model=cap_cmim w=13.47e-6 l=13.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l84_P lab=BOOST_HI_P}
C {lab_pin.sym} 1200 30 0 0 {name=l85_P lab=BOOST_LO_P}
C {sg13g2_pr/cap_cmim.sym} 1350 0 0 0 {name=CB4_P model=cap_cmim w=13.47e-6 l=13.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -30 0 0 {name=l86_P lab=BOOST_HI_P}
C {lab_pin.sym} 1350 30 0 0 {name=l87_P lab=BOOST_LO_P}
T {boost capacitor, four 13.47 um units, 1.10 pF for a gate drive near VDD at ss; 0.87 pF lost 20 mV to MV} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MS_N l=0.13u w=7.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l1_N lab=TOPN}
C {lab_pin.sym} 2380 0 0 0 {name=l2_N lab=GATE_N}
C {lab_pin.sym} 2420 30 0 0 {name=l3_N lab=VINN}
C {lab_pin.sym} 2420 0 0 0 {name=l4_N lab=VSS}
T {switch; 7.5 um, half the first 15 um, halves its stripes, its replica and its junction on TOP, and sampler_sfdr kept 23 dB of margin at ss} 2380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MB_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l5_N lab=VINN}
C {lab_pin.sym} 2680 0 0 0 {name=l6_N lab=GATE_N}
C {lab_pin.sym} 2720 30 0 0 {name=l7_N lab=BOOST_LO_N}
C {lab_pin.sym} 2720 0 0 0 {name=l8_N lab=VSS}
T {boost capacitor onto the input while tracking} 2680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MR_N l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l9_N lab=BOOST_LO_N}
C {lab_pin.sym} 2980 0 0 0 {name=l10_N lab=LO_RESET_N}
C {lab_pin.sym} 3020 30 0 0 {name=l11_N lab=VSS}
C {lab_pin.sym} 3020 0 0 0 {name=l12_N lab=VSS}
T {boost capacitor reset, 6 um keeps BOOST_LO within 0.1 V of VSS as the gate boosts} 2980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MC_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l13_N lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l14_N lab=GATE_N}
C {lab_pin.sym} 2420 330 0 0 {name=l15_N lab=BOOST_HI_N}
C {lab_pin.sym} 2420 300 0 0 {name=l16_N lab=BOOST_HI_N}
T {recharges the boost capacitor in 65 ns of hold} 2380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 300 0 0 {name=MP_N l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 0 {name=l17_N lab=BOOST_HI_N}
C {lab_pin.sym} 2680 300 0 0 {name=l18_N lab=PASS_G_N}
C {lab_pin.sym} 2720 330 0 0 {name=l19_N lab=GATE_N}
C {lab_pin.sym} 2720 300 0 0 {name=l20_N lab=BOOST_HI_N}
T {gate rise within 0.3 ns of SAMPLE} 2680 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=MX_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l21_N lab=VDD}
C {lab_pin.sym} 2980 300 0 0 {name=l22_N lab=SAMPLE}
C {lab_pin.sym} 3020 330 0 0 {name=l23_N lab=PASS_G_N}
C {lab_pin.sym} 3020 300 0 0 {name=l24_N lab=VDD}
T {keeps MP off while holding} 2980 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 300 0 0 {name=MXG_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 270 0 0 {name=l25_N lab=PASS_G_N}
C {lab_pin.sym} 3280 300 0 0 {name=l26_N lab=GATE_N}
C {lab_pin.sym} 3320 330 0 0 {name=l27_N lab=BOOST_LO_N}
C {lab_pin.sym} 3320 300 0 0 {name=l28_N lab=VSS}
T {holds PASS_G at the input while tracking} 3280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MXS_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l29_N lab=PASS_G_N}
C {lab_pin.sym} 3580 300 0 0 {name=l30_N lab=SAMPLE}
C {lab_pin.sym} 3620 330 0 0 {name=l31_N lab=BOOST_LO_N}
C {lab_pin.sym} 3620 300 0 0 {name=l32_N lab=VSS}
T {starts MP at the rising edge of SAMPLE} 3580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MT_N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l33_N lab=GATE_N}
C {lab_pin.sym} 2380 600 0 0 {name=l34_N lab=BOOST_HI_N}
C {lab_pin.sym} 2420 630 0 0 {name=l35_N lab=CASCODE_N}
C {lab_pin.sym} 2420 600 0 0 {name=l36_N lab=VSS}
T {gate discharge from a boosted gate, on BOOST_HI so it drops only a threshold; 4 um, as wider speeds the high inputs only} 2380 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MD_N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l37_N lab=DISCHARGE_N}
C {lab_pin.sym} 2680 600 0 0 {name=l38_N lab=SAMPLE_B_N}
C {lab_pin.sym} 2720 630 0 0 {name=l39_N lab=VSS}
C {lab_pin.sym} 2720 600 0 0 {name=l40_N lab=VSS}
T {discharge switch, sized with MU} 2680 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MDP_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l41_N lab=VDD}
C {lab_pin.sym} 2980 600 0 0 {name=l42_N lab=SAMPLE_B_N}
C {lab_pin.sym} 3020 630 0 0 {name=l43_N lab=DISCHARGE_N}
C {lab_pin.sym} 3020 600 0 0 {name=l44_N lab=VDD}
T {holds MU's source at VDD while tracking} 2980 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 600 0 0 {name=MIP_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 570 0 0 {name=l45_N lab=VDD}
C {lab_pin.sym} 3280 600 0 0 {name=l46_N lab=SAMPLE}
C {lab_pin.sym} 3320 630 0 0 {name=l47_N lab=SAMPLE_B_N}
C {lab_pin.sym} 3320 600 0 0 {name=l48_N lab=VDD}
T {local inverter} 3280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=MIN_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 0 {name=l49_N lab=SAMPLE_B_N}
C {lab_pin.sym} 3580 600 0 0 {name=l50_N lab=SAMPLE}
C {lab_pin.sym} 3620 630 0 0 {name=l51_N lab=VSS}
C {lab_pin.sym} 3620 600 0 0 {name=l52_N lab=VSS}
T {local inverter} 3580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 600 0 0 {name=MU_N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 570 0 0 {name=l71_N lab=CASCODE_N}
C {lab_pin.sym} 3880 600 0 0 {name=l72_N lab=VDD}
C {lab_pin.sym} 3920 630 0 0 {name=l73_N lab=DISCHARGE_N}
C {lab_pin.sym} 3920 600 0 0 {name=l74_N lab=VSS}
T {stress limiter, gate at VDD, 8 um as MD, 12 um cost 8 mV of gate drive} 3880 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 600 0 0 {name=MV_N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 570 0 0 {name=l75_N lab=GATE_N}
C {lab_pin.sym} 4180 600 0 0 {name=l76_N lab=VDD}
C {lab_pin.sym} 4220 630 0 0 {name=l77_N lab=CASCODE_N}
C {lab_pin.sym} 4220 600 0 0 {name=l78_N lab=VSS}
T {gate discharge below VDD, beside MT; 8 um brings low inputs' turn-off within 12 ps of high ones' at ff, costs 20 mV of drive} 4180 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MLP1_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l53_N lab=VDD}
C {lab_pin.sym} 2380 900 0 0 {name=l54_N lab=SAMPLE_B_N}
C {lab_pin.sym} 2420 930 0 0 {name=l55_N lab=DELAY_N}
C {lab_pin.sym} 2420 900 0 0 {name=l56_N lab=VDD}
T {reset delay, minimum size} 2380 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 900 0 0 {name=MLN1_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 870 0 0 {name=l57_N lab=DELAY_N}
C {lab_pin.sym} 2680 900 0 0 {name=l58_N lab=SAMPLE_B_N}
C {lab_pin.sym} 2720 930 0 0 {name=l59_N lab=VSS}
C {lab_pin.sym} 2720 900 0 0 {name=l60_N lab=VSS}
T {reset delay, minimum size} 2680 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=MLP2_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=l61_N lab=VDD}
C {lab_pin.sym} 2980 900 0 0 {name=l62_N lab=DELAY_N}
C {lab_pin.sym} 3020 930 0 0 {name=l63_N lab=LO_RESET_N}
C {lab_pin.sym} 3020 900 0 0 {name=l64_N lab=VDD}
T {reset delay, minimum size} 2980 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 900 0 0 {name=MLN2_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 870 0 0 {name=l65_N lab=LO_RESET_N}
C {lab_pin.sym} 3280 900 0 0 {name=l66_N lab=DELAY_N}
C {lab_pin.sym} 3320 930 0 0 {name=l67_N lab=VSS}
C {lab_pin.sym} 3320 900 0 0 {name=l68_N lab=VSS}
T {reset delay, minimum size} 3280 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 0 {name=CB1_N model=cap_cmim w=13.47e-6 l=13.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=l80_N lab=BOOST_HI_N}
C {lab_pin.sym} 3300 30 0 0 {name=l81_N lab=BOOST_LO_N}
C {sg13g2_pr/cap_cmim.sym} 3450 0 0 0 {name=CB2_N model=cap_cmim w=13.47e-6 l=13.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 -30 0 0 {name=l82_N lab=BOOST_HI_N}
C {lab_pin.sym} 3450 30 0 0 {name=l83_N lab=BOOST_LO_N}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=CB3_N model=cap_cmim w=13.47e-6 l=13.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l84_N lab=BOOST_HI_N}
C {lab_pin.sym} 3600 30 0 0 {name=l85_N lab=BOOST_LO_N}
C {sg13g2_pr/cap_cmim.sym} 3750 0 0 0 {name=CB4_N model=cap_cmim w=13.47e-6 l=13.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3750 -30 0 0 {name=l86_N lab=BOOST_HI_N}
C {lab_pin.sym} 3750 30 0 0 {name=l87_N lab=BOOST_LO_N}
T {boost capacitor, four 13.47 um units, 1.10 pF for a gate drive near VDD at ss; 0.87 pF lost 20 mV to MV} 3280 50 0 0 0.2 0.2 {}
T {MS has an even finger count with VOUT on its drain, which takes the inner diffusions and keeps the top plate load low.} -300 -520 0 0 0.25 0.25 {}
T {MR turns on two gate delays after SAMPLE_B, so the boost capacitor is grounded only once MB is off.} -300 -495 0 0 0.25 0.25 {}
T {Grounding it sooner pulls the input through MB while MS still conducts.} -300 -470 0 0 0.25 0.25 {}
T {GATE discharges through MT or MV, then MU. MT's gate rides BOOST_HI, so MT drops about a threshold while GATE is boosted,} -300 -445 0 0 0.25 0.25 {}
T {and MU, with its gate at VDD, takes about VIN. MV takes over once GATE is below VDD, so low inputs turn off about as fast as high ones.} -300 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 150 -150 0 0 {name=CREPLICA_P model=cparasitic C=1.8f spiceprefix=X spice_ignore=true}
C {lab_pin.sym} 150 -180 0 0 {name=lr1_P lab=TOPP}
C {lab_pin.sym} 150 -120 0 0 {name=lr2_P lab=VINN}
T {replica of MS's input-to-TOP stripes in metal alone, fed from the other input; kept out of the netlist (spice_ignore), since LVS refuses an ideal capacitor and the kit has no metal capacitor, so only the extraction carries it, like the coupling it cancels} 180 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2550 -150 0 0 {name=CREPLICA_N model=cparasitic C=1.8f spiceprefix=X spice_ignore=true}
C {lab_pin.sym} 2550 -180 0 0 {name=lr1_N lab=TOPN}
C {lab_pin.sym} 2550 -120 0 0 {name=lr2_N lab=VINP}
T {replica of MS's input-to-TOP stripes in metal alone, fed from the other input; kept out of the netlist (spice_ignore), since LVS refuses an ideal capacitor and the kit has no metal capacitor, so only the extraction carries it, like the coupling it cancels} 2580 -150 0 0 0.2 0.2 {}
