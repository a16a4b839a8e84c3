guibisar convert bench: an offset frame, then sixteen DC frames across the range and beside the first transitions

.param vdd=1.2 vref=0.9 fclk=150e6
.param tclk={1/fclk} vcm=0.55 lsb={1.8/1024}
* first rising clock edge after the 20 ns reset
.param t0={tclk*(floor(20n/tclk-0.5)+1.5)}
* largest time step, where the edges' breakpoints do not bound it
.param maxstep=80p

.include spice/adc_core.spice
.include benches/cosim/sar_ctrl_cosim.spice

* supplies, ramped from rest
VDD vdd 0 PWL(0 0 1n {vdd})
VREF vref_source 0 PWL(0 0 1n {vref})
Rvref vref_source vref 5

* differential input through 50 ohm a side
* The shift held on Cshift moves every judged frame's input so that the probes stand at their
* places on the sample's own transfer, and v(inp_source)-v(inn_source) stays the true input.
Rinp inp_source inp 50
Rinn inn_source inn 50

* input frames, written by benches/stimulus.py
* frame, input in LSB, code at the nominal gain, probe
*  -    22.88   535  offset
*  0   481.99  1007  end
*  1  -481.99    16  end
*  2   459.57   984  end
*  3  -459.57    39  end
*  4   251.68   770  768 +
*  5  -246.81   258  256 +
*  6   246.81   765  768 -
*  7  -251.68   253  256 -
*  8   377.09   899  896 +
*  9  -371.25   130  128 +
* 10   371.25   893  896 -
* 11  -377.09   124  128 -
* 12   126.76   642  640 +
* 13  -122.19   386  384 +
* 14   122.19   637  640 -
* 15  -126.76   381  384 -
.param vdoffset={22.88*lsb}
.param vd0={481.99*lsb}
.param vd1={-481.99*lsb}
.param vd2={459.57*lsb}
.param vd3={-459.57*lsb}
.param vd4={251.68*lsb}
.param vd5={-246.81*lsb}
.param vd6={246.81*lsb}
.param vd7={-251.68*lsb}
.param vd8={377.09*lsb}
.param vd9={-371.25*lsb}
.param vd10={371.25*lsb}
.param vd11={-377.09*lsb}
.param vd12={126.76*lsb}
.param vd13={-122.19*lsb}
.param vd14={122.19*lsb}
.param vd15={-126.76*lsb}
.param tlast={t0+204*tclk}
.param tstop={tlast+tclk}
VINP inp_level 0 PWL(0 {vcm+vdoffset/2} {t0+12.25*tclk} {vcm+vdoffset/2} {t0+12.25*tclk+100p} {vcm+vd0/2} {t0+18*tclk} {vcm+vd0/2} {t0+18*tclk+100p} {vcm+vd1/2} {t0+30*tclk} {vcm+vd1/2} {t0+30*tclk+100p} {vcm+vd2/2} {t0+42*tclk} {vcm+vd2/2} {t0+42*tclk+100p} {vcm+vd3/2} {t0+54*tclk} {vcm+vd3/2} {t0+54*tclk+100p} {vcm+vd4/2} {t0+66*tclk} {vcm+vd4/2} {t0+66*tclk+100p} {vcm+vd5/2} {t0+78*tclk} {vcm+vd5/2} {t0+78*tclk+100p} {vcm+vd6/2} {t0+90*tclk} {vcm+vd6/2} {t0+90*tclk+100p} {vcm+vd7/2} {t0+102*tclk} {vcm+vd7/2} {t0+102*tclk+100p} {vcm+vd8/2} {t0+114*tclk} {vcm+vd8/2} {t0+114*tclk+100p} {vcm+vd9/2} {t0+126*tclk} {vcm+vd9/2} {t0+126*tclk+100p} {vcm+vd10/2} {t0+138*tclk} {vcm+vd10/2} {t0+138*tclk+100p} {vcm+vd11/2} {t0+150*tclk} {vcm+vd11/2} {t0+150*tclk+100p} {vcm+vd12/2} {t0+162*tclk} {vcm+vd12/2} {t0+162*tclk+100p} {vcm+vd13/2} {t0+174*tclk} {vcm+vd13/2} {t0+174*tclk+100p} {vcm+vd14/2} {t0+186*tclk} {vcm+vd14/2} {t0+186*tclk+100p} {vcm+vd15/2})
VINN inn_level 0 PWL(0 {vcm-vdoffset/2} {t0+12.25*tclk} {vcm-vdoffset/2} {t0+12.25*tclk+100p} {vcm-vd0/2} {t0+18*tclk} {vcm-vd0/2} {t0+18*tclk+100p} {vcm-vd1/2} {t0+30*tclk} {vcm-vd1/2} {t0+30*tclk+100p} {vcm-vd2/2} {t0+42*tclk} {vcm-vd2/2} {t0+42*tclk+100p} {vcm-vd3/2} {t0+54*tclk} {vcm-vd3/2} {t0+54*tclk+100p} {vcm-vd4/2} {t0+66*tclk} {vcm-vd4/2} {t0+66*tclk+100p} {vcm-vd5/2} {t0+78*tclk} {vcm-vd5/2} {t0+78*tclk+100p} {vcm-vd6/2} {t0+90*tclk} {vcm-vd6/2} {t0+90*tclk+100p} {vcm-vd7/2} {t0+102*tclk} {vcm-vd7/2} {t0+102*tclk+100p} {vcm-vd8/2} {t0+114*tclk} {vcm-vd8/2} {t0+114*tclk+100p} {vcm-vd9/2} {t0+126*tclk} {vcm-vd9/2} {t0+126*tclk+100p} {vcm-vd10/2} {t0+138*tclk} {vcm-vd10/2} {t0+138*tclk+100p} {vcm-vd11/2} {t0+150*tclk} {vcm-vd11/2} {t0+150*tclk+100p} {vcm-vd12/2} {t0+162*tclk} {vcm-vd12/2} {t0+162*tclk+100p} {vcm-vd13/2} {t0+174*tclk} {vcm-vd13/2} {t0+174*tclk+100p} {vcm-vd14/2} {t0+186*tclk} {vcm-vd14/2} {t0+186*tclk+100p} {vcm-vd15/2})
Einp inp_source inp_level shift 0 0.5
Einn inn_source inn_level shift 0 -0.5
Bshift_estimate shift_estimate 0 V={lsb/1.0271}*(535.00005-(512*v(data9)+256*v(data8)+128*v(data7)+64*v(data6)+32*v(data5)+16*v(data4)+8*v(data3)+4*v(data2)+2*v(data1)+1*v(data0))/{vdd})
Sshift shift_estimate shift shift_gate 0 shift_switch
.model shift_switch sw vt=0.5 vh=0 ron=1 roff=1e12
Cshift shift 0 1p
Vshift_gate shift_gate 0 PWL(0 0 {t0+12.5*tclk} 0 {t0+12.5*tclk+10p} 1 {t0+12.5*tclk+0.5n} 1 {t0+12.5*tclk+0.5n+10p} 0)
* end of input frames

* bit clock and reset
VCLK clk_source 0 PULSE(0 {vdd} {tclk/2} 50p 50p {tclk/2-50p} {tclk})
Xclock_buffer clk clk_source vdd 0 sg13g2_buf_4
VRST rst_n 0 PWL(0 0 20n 0 20.1n {vdd})
VTM tm 0 0
VTMC tmc 0 0

Xcontroller clk rst_n tm tmc tmc tmc tmc tmc tmc tmc tmc tmc tmc q
+ sample cmp_en dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid bit vdd 0 ctrl_cosim

Xcore inp inn vref clk sample cmp_en dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 q vdd 0 adc_core

* controller input load on Q
Cq q 0 5f

* XSPICE would cut trtol to 1 and double the time steps. Set it to 12, above the analog default
* of 7, because a convert run at ss_1p08V_m20C gave the same codes and a residue within 10 uV.
* Keep reltol at 2e-4: 3e-4 gave the codes of 1e-4 at all three corners but moved one code of a
* mismatch sample, which 2e-4, 1.5e-4 and 3e-5 read as 1e-4 does, and 1e-3 moved codes at corners.
.options method=gear reltol=2e-4 xtrtol=12
.save v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xcore.xcomparator.clk_eval) v(inp_source) v(inn_source) v(rst_n) v(clk) v(sample) v(xcore.topp) v(xcore.topn)
.tran 50p {tstop} 0 {maxstep} uic

* top-plate extremes after reset, for the stress rule
.meas tran top_p_max max v(xcore.topp) from=20n
.meas tran top_n_max max v(xcore.topn) from=20n
.meas tran top_p_min min v(xcore.topp) from=20n
.meas tran top_n_min min v(xcore.topn) from=20n
.meas tran top_max_v param='max(top_p_max,top_n_max)'
.meas tran top_min_v param='min(top_p_min,top_n_min)'

* residue of the last frame, just before its plates return
.meas tran residue_p find v(xcore.topp) at={tlast-0.3n}
.meas tran residue_n find v(xcore.topn) at={tlast-0.3n}
.meas tran residue_mv param='(residue_p-residue_n)*1000'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xcore.xcomparator.clk_eval) v(inp_source) v(inn_source) v(rst_n) v(clk) v(sample) v(xcore.topp) v(xcore.topn)
wrdata convert.txt v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xcore.xcomparator.clk_eval) v(inp_source) v(inn_source) v(rst_n) v(clk) v(sample) v(xcore.topp) v(xcore.topn)
* log the analysis time, then stop, or batch mode runs the analysis a second time
rusage time
quit
.endc
.end
