guibisar testmode bench: transition at 768 in normal and test mode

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
Rinp inp_source inp 50
Rinn inn_source inn 50

* bit clock, reset and test-mode controls
VCLK clk_source 0 PULSE(0 {vdd} {tclk/2} 50p 50p {tclk/2-50p} {tclk})
Xclock_buffer clk clk_source vdd 0 sg13g2_buf_4
VRST rst_n 0 PWL(0 0 20n 0 20.1n {vdd})
VTMC tmc 0 0

* input frames, written by benches/stimulus.py
* frame, mode, TM_CODE, input in LSB about the corner's own edge
.param edge768={vdd<1.14 ? 249.930 : (vdd<1.26 ? 249.180 : (248.560))}
*  0 normal    0  -1.00
*  1 normal    0  -0.50
*  2 normal    0  +0.00
*  3 normal    0  +0.50
*  4 normal    0  +1.00
*  5 test    768  -1.00
*  6 test    768  -0.50
*  7 test    768  +0.00
*  8 test    768  +0.50
*  9 test    768  +1.00
.param vd0={(edge768-1.000)*lsb}
.param vd1={(edge768-0.500)*lsb}
.param vd2={(edge768+0.000)*lsb}
.param vd3={(edge768+0.500)*lsb}
.param vd4={(edge768+1.000)*lsb}
.param vd5={(edge768-1.000)*lsb}
.param vd6={(edge768-0.500)*lsb}
.param vd7={(edge768+0.000)*lsb}
.param vd8={(edge768+0.500)*lsb}
.param vd9={(edge768+1.000)*lsb}
.param tstop={t0+121*tclk}
VINP inp_source 0 PWL(0 {vcm+vd0/2} {t0+6*tclk} {vcm+vd0/2} {t0+6*tclk+100p} {vcm+vd1/2} {t0+18*tclk} {vcm+vd1/2} {t0+18*tclk+100p} {vcm+vd2/2} {t0+30*tclk} {vcm+vd2/2} {t0+30*tclk+100p} {vcm+vd3/2} {t0+42*tclk} {vcm+vd3/2} {t0+42*tclk+100p} {vcm+vd4/2} {t0+54*tclk} {vcm+vd4/2} {t0+54*tclk+100p} {vcm+vd5/2} {t0+66*tclk} {vcm+vd5/2} {t0+66*tclk+100p} {vcm+vd6/2} {t0+78*tclk} {vcm+vd6/2} {t0+78*tclk+100p} {vcm+vd7/2} {t0+90*tclk} {vcm+vd7/2} {t0+90*tclk+100p} {vcm+vd8/2} {t0+102*tclk} {vcm+vd8/2} {t0+102*tclk+100p} {vcm+vd9/2})
VINN inn_source 0 PWL(0 {vcm-vd0/2} {t0+6*tclk} {vcm-vd0/2} {t0+6*tclk+100p} {vcm-vd1/2} {t0+18*tclk} {vcm-vd1/2} {t0+18*tclk+100p} {vcm-vd2/2} {t0+30*tclk} {vcm-vd2/2} {t0+30*tclk+100p} {vcm-vd3/2} {t0+42*tclk} {vcm-vd3/2} {t0+42*tclk+100p} {vcm-vd4/2} {t0+54*tclk} {vcm-vd4/2} {t0+54*tclk+100p} {vcm-vd5/2} {t0+66*tclk} {vcm-vd5/2} {t0+66*tclk+100p} {vcm-vd6/2} {t0+78*tclk} {vcm-vd6/2} {t0+78*tclk+100p} {vcm-vd7/2} {t0+90*tclk} {vcm-vd7/2} {t0+90*tclk+100p} {vcm-vd8/2} {t0+102*tclk} {vcm-vd8/2} {t0+102*tclk+100p} {vcm-vd9/2})
VTM tm 0 PWL(0 0 {t0+6*tclk} 0 {t0+6*tclk+100p} 0 {t0+18*tclk} 0 {t0+18*tclk+100p} 0 {t0+30*tclk} 0 {t0+30*tclk+100p} 0 {t0+42*tclk} 0 {t0+42*tclk+100p} 0 {t0+54*tclk} 0 {t0+54*tclk+100p} {vdd} {t0+66*tclk} {vdd} {t0+66*tclk+100p} {vdd} {t0+78*tclk} {vdd} {t0+78*tclk+100p} {vdd} {t0+90*tclk} {vdd} {t0+90*tclk+100p} {vdd} {t0+102*tclk} {vdd} {t0+102*tclk+100p} {vdd})
VTMC9 tmc9 0 PWL(0 0 {t0+6*tclk} 0 {t0+6*tclk+100p} 0 {t0+18*tclk} 0 {t0+18*tclk+100p} 0 {t0+30*tclk} 0 {t0+30*tclk+100p} 0 {t0+42*tclk} 0 {t0+42*tclk+100p} 0 {t0+54*tclk} 0 {t0+54*tclk+100p} {vdd} {t0+66*tclk} {vdd} {t0+66*tclk+100p} {vdd} {t0+78*tclk} {vdd} {t0+78*tclk+100p} {vdd} {t0+90*tclk} {vdd} {t0+90*tclk+100p} {vdd} {t0+102*tclk} {vdd} {t0+102*tclk+100p} {vdd})
VTMC8 tmc8 0 PWL(0 0 {t0+6*tclk} 0 {t0+6*tclk+100p} 0 {t0+18*tclk} 0 {t0+18*tclk+100p} 0 {t0+30*tclk} 0 {t0+30*tclk+100p} 0 {t0+42*tclk} 0 {t0+42*tclk+100p} 0 {t0+54*tclk} 0 {t0+54*tclk+100p} {vdd} {t0+66*tclk} {vdd} {t0+66*tclk+100p} {vdd} {t0+78*tclk} {vdd} {t0+78*tclk+100p} {vdd} {t0+90*tclk} {vdd} {t0+90*tclk+100p} {vdd} {t0+102*tclk} {vdd} {t0+102*tclk+100p} {vdd})
* end of input frames

Xcontroller clk rst_n tm tmc9 tmc8 tmc tmc tmc tmc tmc tmc tmc tmc q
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
.save v(valid) v(bit) v(data9) v(data8) v(inp_source) v(inn_source) v(rst_n) v(clk) v(tm)
.tran 50p {tstop} 0 {maxstep} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(valid) v(bit) v(data9) v(data8) v(inp_source) v(inn_source) v(rst_n) v(clk) v(tm)
wrdata testmode.txt v(valid) v(bit) v(data9) v(data8) v(inp_source) v(inn_source) v(rst_n) v(clk) v(tm)
* log the analysis time, then stop, or batch mode runs the analysis a second time
rusage time
quit
.endc
.end
