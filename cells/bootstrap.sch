v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=VIN}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=SAMPLE}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {switch: 88 ohm at ss and 1.0 V, pedestal 18 mV at ff} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=BOOST_LO}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {boost capacitor onto the input while tracking} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MR l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=BOOST_LO}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=LO_RESET}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {boost capacitor reset, 6 um keeps BOOST_LO within 0.1 V of VSS as the gate boosts} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=GATE}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=BOOST_HI}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=BOOST_HI}
T {recharges the boost capacitor in 65 ns of hold} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l17 lab=BOOST_HI}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=PASS_G}
C {lab_pin.sym} 320 330 0 0 {name=l19 lab=GATE}
C {lab_pin.sym} 320 300 0 0 {name=l20 lab=BOOST_HI}
T {gate rise within 0.3 ns of SAMPLE} 280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MX l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=SAMPLE}
C {lab_pin.sym} 620 330 0 0 {name=l23 lab=PASS_G}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=VDD}
T {keeps MP off while holding} 580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MXG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l25 lab=PASS_G}
C {lab_pin.sym} 880 300 0 0 {name=l26 lab=GATE}
C {lab_pin.sym} 920 330 0 0 {name=l27 lab=BOOST_LO}
C {lab_pin.sym} 920 300 0 0 {name=l28 lab=VSS}
T {holds PASS_G at the input while tracking} 880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MXS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=PASS_G}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=SAMPLE}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=BOOST_LO}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=VSS}
T {starts MP at the rising edge of SAMPLE} 1180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=GATE}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=BOOST_HI}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=CASCODE}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=VSS}
T {gate discharge from a boosted gate, on BOOST_HI so it drops only a threshold; 4 um, as wider speeds the high inputs only} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MD l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l37 lab=DISCHARGE}
C {lab_pin.sym} 280 600 0 0 {name=l38 lab=SAMPLE_B}
C {lab_pin.sym} 320 630 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l40 lab=VSS}
T {discharge switch, sized with MU} 280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l42 lab=SAMPLE_B}
C {lab_pin.sym} 620 630 0 0 {name=l43 lab=DISCHARGE}
C {lab_pin.sym} 620 600 0 0 {name=l44 lab=VDD}
T {holds MU's source at VDD while tracking} 580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l46 lab=SAMPLE}
C {lab_pin.sym} 920 630 0 0 {name=l47 lab=SAMPLE_B}
C {lab_pin.sym} 920 600 0 0 {name=l48 lab=VDD}
T {local inverter} 880 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l49 lab=SAMPLE_B}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=SAMPLE}
C {lab_pin.sym} 1220 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l52 lab=VSS}
T {local inverter} 1180 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MU l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l71 lab=CASCODE}
C {lab_pin.sym} 1480 600 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1520 630 0 0 {name=l73 lab=DISCHARGE}
C {lab_pin.sym} 1520 600 0 0 {name=l74 lab=VSS}
T {stress limiter, gate at VDD, 8 um as MD, 12 um cost 8 mV of gate drive} 1480 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MV l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l75 lab=GATE}
C {lab_pin.sym} 1780 600 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 1820 630 0 0 {name=l77 lab=CASCODE}
C {lab_pin.sym} 1820 600 0 0 {name=l78 lab=VSS}
T {gate discharge below VDD, beside MT; 8 um brings low inputs' turn-off within 12 ps of high ones' at ff, costs 20 mV of drive} 1780 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MLP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l54 lab=SAMPLE_B}
C {lab_pin.sym} 20 930 0 0 {name=l55 lab=DELAY}
C {lab_pin.sym} 20 900 0 0 {name=l56 lab=VDD}
T {reset delay, minimum size} -20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MLN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l57 lab=DELAY}
C {lab_pin.sym} 280 900 0 0 {name=l58 lab=SAMPLE_B}
C {lab_pin.sym} 320 930 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 320 900 0 0 {name=l60 lab=VSS}
T {reset delay, minimum size} 280 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MLP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l62 lab=DELAY}
C {lab_pin.sym} 620 930 0 0 {name=l63 lab=LO_RESET}
C {lab_pin.sym} 620 900 0 0 {name=l64 lab=VDD}
T {reset delay, minimum size} 580 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MLN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l65 lab=LO_RESET}
C {lab_pin.sym} 880 900 0 0 {name=l66 lab=DELAY}
C {lab_pin.sym} 920 930 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=l68 lab=VSS}
T {reset delay, minimum size} 880 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CB1 model=cap_cmim w=13.47e-6 l=13.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l80 lab=BOOST_HI}
C {lab_pin.sym} 900 30 0 0 {name=l81 lab=BOOST_LO}
C {sg13g2_pr/cap_cmim.sym} 1050 0 0 0 {name=CB2 model=cap_cmim w=13.47e-6 l=13.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -30 0 0 {name=l82 lab=BOOST_HI}
C {lab_pin.sym} 1050 30 0 0 {name=l83 lab=BOOST_LO}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CB3 model=cap_cmim w=13.47e-6 l=13.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l84 lab=BOOST_HI}
C {lab_pin.sym} 1200 30 0 0 {name=l85 lab=BOOST_LO}
C {sg13g2_pr/cap_cmim.sym} 1350 0 0 0 {name=CB4 model=cap_cmim w=13.47e-6 l=13.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -30 0 0 {name=l86 lab=BOOST_HI}
C {lab_pin.sym} 1350 30 0 0 {name=l87 lab=BOOST_LO}
T {boost capacitor, four 13.47 um units, 1.10 pF for a gate drive near VDD at ss; 0.87 pF lost 20 mV to MV} 880 50 0 0 0.2 0.2 {}
T {MS has an even finger count with VOUT on its drain, which takes the inner diffusions and keeps the top plate load low.} -300 -520 0 0 0.25 0.25 {}
T {MR turns on two gate delays after SAMPLE_B, so the boost capacitor is grounded only once MB is off.} -300 -495 0 0 0.25 0.25 {}
T {Grounding it sooner pulls the input through MB while MS still conducts.} -300 -470 0 0 0.25 0.25 {}
T {GATE discharges through MT or MV, then MU. MT's gate rides BOOST_HI, so MT drops about a threshold while GATE is boosted,} -300 -445 0 0 0.25 0.25 {}
T {and MU, with its gate at VDD, takes about VIN. MV takes over once GATE is below VDD, so low inputs turn off about as fast as high ones.} -300 -420 0 0 0.25 0.25 {}
