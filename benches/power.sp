guibisar power bench: two frames with the synthesized controller on kit cells

.param vdd=1.2 vref=0.9 fclk=150e6
.param tclk={1/fclk} vcm=0.55 lsb={1.8/1024}
* first rising clock edge after the 20 ns reset
.param t0={tclk*(floor(20n/tclk-0.5)+1.5)}
.param tstop={t0+25*tclk}
* largest time step, where the edges' breakpoints do not bound it
.param maxstep=40p

.include spice/adc_core.spice
.include build/synth/sar_ctrl.spice

* codes 200 and 850 at their centres
.param vd0={(200-511.5)*lsb} vd1={(850-511.5)*lsb}

* supplies ramped from rest. VDD feeds the lane and its clock buffer, VBENCH the rest.
VDD vdd 0 PWL(0 0 1n {vdd})
VBENCH vdd_bench 0 PWL(0 0 1n {vdd})
VREF vref_source 0 PWL(0 0 1n {vref})
Rvref vref_source vref 5

* differential input through 50 ohm a side
VINP inp_source 0 PWL(0 {vcm+vd0/2} {t0+6*tclk} {vcm+vd0/2} {t0+6*tclk+100p} {vcm+vd1/2})
VINN inn_source 0 PWL(0 {vcm-vd0/2} {t0+6*tclk} {vcm-vd0/2} {t0+6*tclk+100p} {vcm-vd1/2})
Rinp inp_source inp 50
Rinn inn_source inn 50

* bit clock through the lane's clock buffer, reset from the bench
VCLK clk_source 0 PULSE(0 {vdd} {tclk/2} 50p 50p {tclk/2-50p} {tclk})
Xclock_buffer clk clk_source vdd 0 sg13g2_buf_4
VRST rst_source 0 PWL(0 0 20n 0 20.1n {vdd})
Xreset_buffer rst_n rst_source vdd_bench 0 sg13g2_buf_1
Xtie_low tm vdd_bench 0 sg13g2_tielo

* controller on the kit's cells, outputs buffered onto the plate lines
Xcontroller clk rst_n tm tm tm tm tm tm tm tm tm tm tm q
+ sample_raw cmp_en_raw dpr8 dpr7 dpr6 dpr5 dpr4 dpr3 dpr2 dpr1 dpr0 dnr8 dnr7 dnr6 dnr5 dnr4 dnr3 dnr2 dnr1 dnr0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid bit vdd 0 sar_ctrl_gates
Xbuffer_sample sample sample_raw vdd 0 sg13g2_buf_2
Xbuffer_enable cmp_en cmp_en_raw vdd 0 sg13g2_buf_2
Xbuffer_p8 dp8 dpr8 vdd 0 sg13g2_buf_2
Xbuffer_p7 dp7 dpr7 vdd 0 sg13g2_buf_2
Xbuffer_p6 dp6 dpr6 vdd 0 sg13g2_buf_2
Xbuffer_p5 dp5 dpr5 vdd 0 sg13g2_buf_2
Xbuffer_p4 dp4 dpr4 vdd 0 sg13g2_buf_2
Xbuffer_p3 dp3 dpr3 vdd 0 sg13g2_buf_2
Xbuffer_p2 dp2 dpr2 vdd 0 sg13g2_buf_2
Xbuffer_p1 dp1 dpr1 vdd 0 sg13g2_buf_2
Xbuffer_p0 dp0 dpr0 vdd 0 sg13g2_buf_2
Xbuffer_n8 dn8 dnr8 vdd 0 sg13g2_buf_2
Xbuffer_n7 dn7 dnr7 vdd 0 sg13g2_buf_2
Xbuffer_n6 dn6 dnr6 vdd 0 sg13g2_buf_2
Xbuffer_n5 dn5 dnr5 vdd 0 sg13g2_buf_2
Xbuffer_n4 dn4 dnr4 vdd 0 sg13g2_buf_2
Xbuffer_n3 dn3 dnr3 vdd 0 sg13g2_buf_2
Xbuffer_n2 dn2 dnr2 vdd 0 sg13g2_buf_2
Xbuffer_n1 dn1 dnr1 vdd 0 sg13g2_buf_2
Xbuffer_n0 dn0 dnr0 vdd 0 sg13g2_buf_2

Xcore inp inn vref clk sample cmp_en dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 q vdd 0 adc_core

* output loads of the data port
Cdata9 data9 0 5f
Cdata8 data8 0 5f
Cdata7 data7 0 5f
Cdata6 data6 0 5f
Cdata5 data5 0 5f
Cdata4 data4 0 5f
Cdata3 data3 0 5f
Cdata2 data2 0 5f
Cdata1 data1 0 5f
Cdata0 data0 0 5f
Cvalid valid 0 5f
Cbit bit 0 5f

* The gate-level controller has 2794 transistors. In its own run, default tolerances gave
* the supply current of gear with reltol=1e-4 within 0.1% in a quarter less time.
.options reltol=1e-3
.save i(VDD) i(VREF) v(valid) v(rst_n) v(clk) v(xcore.xcomparator.clk_eval)
.tran 50p {tstop} 0 {maxstep} uic

* average over two whole frames after reset
* Each window starts half a cycle after a cycle-0 edge, as the frames are judged. From the
* cycle-0 edge itself the first frame would lack the plate return, which reset has already done.
.meas tran vdd_charge integ i(VDD) from={t0+0.5*tclk} to={t0+24.5*tclk}
.meas tran vref_charge integ i(VREF) from={t0+0.5*tclk} to={t0+24.5*tclk}
.meas tran vdd_mw param='-vdd_charge*vdd/(24*tclk)*1000'
.meas tran vref_mw param='-vref_charge*vref/(24*tclk)*1000'
.meas tran total_mw param='vdd_mw+vref_mw'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(valid) v(rst_n) v(clk) v(xcore.xcomparator.clk_eval)
wrdata power.txt v(valid) v(rst_n) v(clk) v(xcore.xcomparator.clk_eval)
* log the analysis time, then stop, or batch mode runs the analysis a second time
rusage time
quit
.endc
.end
