v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=VREF}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
T {One unit drives a group of 32 units (69 fF) or fewer. adc_core repeats it 2, 4 and 8 times for the 64, 128 and 256 groups.} -300 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=MID}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDD}
T {drives the 11 um of the last stage in 40 ps} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=MID}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
T {half the PMOS width for equal edges} 60 -20 0 0 0.2 0.2 {}
T {one finger each in the last stage, so the drawn unit extracts to four devices like this schematic and the lane runs stay short} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l9 lab=VREF}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 320 -120 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 320 -150 0 0 {name=l12 lab=VREF}
T {pull-up to VREF, only 0.9 V of drive at 1.08 V, so 2.7 times the NMOS} 360 -170 0 0 0.2 0.2 {}
T {own well at VREF to avoid body effect} 360 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VSS}
T {eight units give the 256 group under 200 ohm at ss, -20 C} 360 -20 0 0 0.2 0.2 {}
