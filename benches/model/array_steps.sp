model parameters: array steps of one conversion walked on one side

.param vdd=1.2 vref=0.9 fclk=150e6
.param tclk={1/fclk} vcm=0.55 launch=1n
.param track={1.5*tclk} edge=50p
* fall of SAMPLE, and the walk of each side: a walk starts with this frame, or after the run
* The frame starts at 15 ns, when the boost capacitors have charged from the supply ramp to
* within 10 uV. Each side is walked in a run of its own from the same start.
.param fall1={15n+track} walk_p=1
.param start_p={walk_p > 0.5 ? fall1 : 1} start_n={walk_p > 0.5 ? 1 : fall1}
.param tstop={fall1+10*tclk}
* first rising clock edge, three cycles ahead of the one that opens the switches
.param clock_delay={fall1-launch-3*tclk}

* converter core, placed first so that the array, sampler and leakage decks draw the same sample
Xcore inp inn vref clk sample cmp_en dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 q vdd 0 adc_core

* supplies, raised from zero before the first frame
* The run starts from rest, with every supply at zero.
Vdd vdd 0 PWL(0 0 0.2n 0 1.2n {vdd})
Vref vref_source 0 PWL(0 0 0.2n 0 1.2n {vref})
Rvref vref_source vref 5

* input at 0 V differential, 50 ohm a side
Vinp inp_source 0 {vcm}
Vinn inn_source 0 {vcm}
Rinp inp_source inp 50
Rinn inn_source inn 50

* comparator clocked as in the lane, enabled for the ten decisions, which are discarded
* A comparator held in reset leaves its tail floating, and the plates' coupling through the
* input pair then depends on the walk's history.
Vclk clk_source 0 PULSE(0 {vdd} {clock_delay} {edge} {edge} {tclk/2-edge} {tclk})
Xclk clk clk_source vdd 0 sg13g2_buf_4
Ven en_source 0 PWL(0 0 {fall1} 0 {fall1+edge} {vdd})
Xen cmp_en en_source vdd 0 sg13g2_buf_2
Xload load q vdd 0 sg13g2_buf_1
Cq q 0 5f

* SAMPLE high for 1.5 cycles before the frame
Vsample sample_source 0 PWL(0 0 {fall1-track} 0 {fall1-track+edge} {vdd} {fall1} {vdd} {fall1+edge} 0)
Xsample sample sample_source vdd 0 sg13g2_buf_4

* DAC lines of the walked side
* Group 8 rises one cycle after SAMPLE falls, then groups 7 to 0 fall one a cycle.
Vdp8 dp8_source 0 PWL(0 0 {start_p+tclk} 0 {start_p+tclk+edge} {vdd})
Vdp7 dp7_source 0 PWL(0 {vdd} {start_p+2*tclk} {vdd} {start_p+2*tclk+edge} 0)
Vdp6 dp6_source 0 PWL(0 {vdd} {start_p+3*tclk} {vdd} {start_p+3*tclk+edge} 0)
Vdp5 dp5_source 0 PWL(0 {vdd} {start_p+4*tclk} {vdd} {start_p+4*tclk+edge} 0)
Vdp4 dp4_source 0 PWL(0 {vdd} {start_p+5*tclk} {vdd} {start_p+5*tclk+edge} 0)
Vdp3 dp3_source 0 PWL(0 {vdd} {start_p+6*tclk} {vdd} {start_p+6*tclk+edge} 0)
Vdp2 dp2_source 0 PWL(0 {vdd} {start_p+7*tclk} {vdd} {start_p+7*tclk+edge} 0)
Vdp1 dp1_source 0 PWL(0 {vdd} {start_p+8*tclk} {vdd} {start_p+8*tclk+edge} 0)
Vdp0 dp0_source 0 PWL(0 {vdd} {start_p+9*tclk} {vdd} {start_p+9*tclk+edge} 0)
Vdn8 dn8_source 0 PWL(0 0 {start_n+tclk} 0 {start_n+tclk+edge} {vdd})
Vdn7 dn7_source 0 PWL(0 {vdd} {start_n+2*tclk} {vdd} {start_n+2*tclk+edge} 0)
Vdn6 dn6_source 0 PWL(0 {vdd} {start_n+3*tclk} {vdd} {start_n+3*tclk+edge} 0)
Vdn5 dn5_source 0 PWL(0 {vdd} {start_n+4*tclk} {vdd} {start_n+4*tclk+edge} 0)
Vdn4 dn4_source 0 PWL(0 {vdd} {start_n+5*tclk} {vdd} {start_n+5*tclk+edge} 0)
Vdn3 dn3_source 0 PWL(0 {vdd} {start_n+6*tclk} {vdd} {start_n+6*tclk+edge} 0)
Vdn2 dn2_source 0 PWL(0 {vdd} {start_n+7*tclk} {vdd} {start_n+7*tclk+edge} 0)
Vdn1 dn1_source 0 PWL(0 {vdd} {start_n+8*tclk} {vdd} {start_n+8*tclk+edge} 0)
Vdn0 dn0_source 0 PWL(0 {vdd} {start_n+9*tclk} {vdd} {start_n+9*tclk+edge} 0)

* DAC line buffers, as the controller's
Xbdp8 dp8 dp8_source vdd 0 sg13g2_buf_2
Xbdp7 dp7 dp7_source vdd 0 sg13g2_buf_2
Xbdp6 dp6 dp6_source vdd 0 sg13g2_buf_2
Xbdp5 dp5 dp5_source vdd 0 sg13g2_buf_2
Xbdp4 dp4 dp4_source vdd 0 sg13g2_buf_2
Xbdp3 dp3 dp3_source vdd 0 sg13g2_buf_2
Xbdp2 dp2 dp2_source vdd 0 sg13g2_buf_2
Xbdp1 dp1 dp1_source vdd 0 sg13g2_buf_2
Xbdp0 dp0 dp0_source vdd 0 sg13g2_buf_2
Xbdn8 dn8 dn8_source vdd 0 sg13g2_buf_2
Xbdn7 dn7 dn7_source vdd 0 sg13g2_buf_2
Xbdn6 dn6 dn6_source vdd 0 sg13g2_buf_2
Xbdn5 dn5 dn5_source vdd 0 sg13g2_buf_2
Xbdn4 dn4 dn4_source vdd 0 sg13g2_buf_2
Xbdn3 dn3 dn3_source vdd 0 sg13g2_buf_2
Xbdn2 dn2 dn2_source vdd 0 sg13g2_buf_2
Xbdn1 dn1 dn1_source vdd 0 sg13g2_buf_2
Xbdn0 dn0 dn0_source vdd 0 sg13g2_buf_2

* The top plates float while SAMPLE is low, so 1 Tohm is put on every node.
.options method=gear reltol=1e-4 rshunt=1e12
.csparam tclk={tclk} fall1={fall1} tstop={tstop} launch={launch}

.control
set num_threads=1
save v(xcore.topp) v(xcore.topn)
* Skip the operating point, which failed for some mismatch samples even with the supplies at zero.
tran 20p $&tstop 0 100p uic

* read both plates at each decision, and just before each step
* A decision starts one delay cell after the falling clock edge, so the plates are read 50 ps ahead
* of that edge, with the comparator still in reset.
let reads = 10
let plate_p = vector(reads)
let plate_n = vector(reads)
let late_p = vector(reads)
let late_n = vector(reads)
let index = 0
while index < reads
  let at_decision = fall1 - launch + index * tclk + tclk / 2 - 50e-12
  let at_late = fall1 + index * tclk + tclk - 200e-12
  meas tran read_p find v(xcore.topp) at=$&at_decision
  meas tran read_n find v(xcore.topn) at=$&at_decision
  let plate_p[index] = read_p
  let plate_n[index] = read_n
  meas tran read_p find v(xcore.topp) at=$&at_late
  meas tran read_n find v(xcore.topn) at=$&at_late
  let late_p[index] = read_p
  let late_n[index] = read_n
  let index = index + 1
end

* write one row a read
set wr_vecnames
set wr_singlescale
set run = $curplot
setplot new
let read = vector({$run}.reads)
let plate_p = {$run}.plate_p
let plate_n = {$run}.plate_n
let late_p = {$run}.late_p
let late_n = {$run}.late_n
wrdata array_reads.txt plate_p plate_n late_p late_n
rusage time
quit
.endc

.end
