model parameters: array steps of one conversion walked on each side

.param vdd=1.2 vref=0.9 fclk=150e6
.param tclk={1/fclk} vcm=0.55
.param track={1.5*tclk} edge=50p
* first fall of SAMPLE, and the second frame's one twelve cycles later
* The first frame starts at 15 ns, when the boost capacitors have charged from the supply ramp to
* within 10 uV.
.param fall1={15n+track} fall2={fall1+12*tclk}
.param tstop={fall2+10*tclk}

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

* comparator held in reset, so it makes no kickback
Vclk clk_source 0 {vdd}
Xclk clk clk_source vdd 0 sg13g2_buf_4
Ven en_source 0 0
Xen cmp_en en_source vdd 0 sg13g2_buf_2
Xload load q vdd 0 sg13g2_buf_1
Cq q 0 5f

* SAMPLE high for 1.5 cycles before each frame
Vsample sample_source 0 PWL(0 0 {fall1-track} 0 {fall1-track+edge} {vdd} {fall1} {vdd} {fall1+edge} 0
+ {fall2-track} 0 {fall2-track+edge} {vdd} {fall2} {vdd} {fall2+edge} 0)
Xsample sample sample_source vdd 0 sg13g2_buf_4

* DAC lines, positive side walked in the first frame
* Group 8 rises one cycle after SAMPLE falls, then groups 7 to 0 fall one a cycle.
* Every line returns to the sampling state when the next frame starts.
.param back1={fall1+10*tclk}
Vdp8 dp8_source 0 PWL(0 0 {fall1+tclk} 0 {fall1+tclk+edge} {vdd} {back1} {vdd} {back1+edge} 0)
Vdp7 dp7_source 0 PWL(0 {vdd} {fall1+2*tclk} {vdd} {fall1+2*tclk+edge} 0 {back1} 0 {back1+edge} {vdd})
Vdp6 dp6_source 0 PWL(0 {vdd} {fall1+3*tclk} {vdd} {fall1+3*tclk+edge} 0 {back1} 0 {back1+edge} {vdd})
Vdp5 dp5_source 0 PWL(0 {vdd} {fall1+4*tclk} {vdd} {fall1+4*tclk+edge} 0 {back1} 0 {back1+edge} {vdd})
Vdp4 dp4_source 0 PWL(0 {vdd} {fall1+5*tclk} {vdd} {fall1+5*tclk+edge} 0 {back1} 0 {back1+edge} {vdd})
Vdp3 dp3_source 0 PWL(0 {vdd} {fall1+6*tclk} {vdd} {fall1+6*tclk+edge} 0 {back1} 0 {back1+edge} {vdd})
Vdp2 dp2_source 0 PWL(0 {vdd} {fall1+7*tclk} {vdd} {fall1+7*tclk+edge} 0 {back1} 0 {back1+edge} {vdd})
Vdp1 dp1_source 0 PWL(0 {vdd} {fall1+8*tclk} {vdd} {fall1+8*tclk+edge} 0 {back1} 0 {back1+edge} {vdd})
Vdp0 dp0_source 0 PWL(0 {vdd} {fall1+9*tclk} {vdd} {fall1+9*tclk+edge} 0 {back1} 0 {back1+edge} {vdd})

* negative side walked in the second frame
Vdn8 dn8_source 0 PWL(0 0 {fall2+tclk} 0 {fall2+tclk+edge} {vdd})
Vdn7 dn7_source 0 PWL(0 {vdd} {fall2+2*tclk} {vdd} {fall2+2*tclk+edge} 0)
Vdn6 dn6_source 0 PWL(0 {vdd} {fall2+3*tclk} {vdd} {fall2+3*tclk+edge} 0)
Vdn5 dn5_source 0 PWL(0 {vdd} {fall2+4*tclk} {vdd} {fall2+4*tclk+edge} 0)
Vdn4 dn4_source 0 PWL(0 {vdd} {fall2+5*tclk} {vdd} {fall2+5*tclk+edge} 0)
Vdn3 dn3_source 0 PWL(0 {vdd} {fall2+6*tclk} {vdd} {fall2+6*tclk+edge} 0)
Vdn2 dn2_source 0 PWL(0 {vdd} {fall2+7*tclk} {vdd} {fall2+7*tclk+edge} 0)
Vdn1 dn1_source 0 PWL(0 {vdd} {fall2+8*tclk} {vdd} {fall2+8*tclk+edge} 0)
Vdn0 dn0_source 0 PWL(0 {vdd} {fall2+9*tclk} {vdd} {fall2+9*tclk+edge} 0)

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
.csparam tclk={tclk} fall1={fall1} fall2={fall2} tstop={tstop}

.control
set num_threads=1
save v(xcore.topp) v(xcore.topn)
* Skip the operating point, which failed for some mismatch samples even with the supplies at zero.
tran 20p $&tstop 0 100p uic

* read both plates just before each step of a frame, and once more at the decision instant
* The comparator decides 2.7 ns after a step when the controller launches 1 ns after its clock edge.
let reads = 10
let first_p = vector(reads)
let first_n = vector(reads)
let second_p = vector(reads)
let second_n = vector(reads)
let strobe_p = vector(reads)
let strobe_n = vector(reads)
let index = 0
while index < reads
  let late = index * tclk + tclk - 200e-12
  let early = index * tclk + 2.7e-9
  let at_first = fall1 + late
  let at_second = fall2 + late
  let at_strobe_p = fall1 + early
  let at_strobe_n = fall2 + early
  meas tran plate_p find v(xcore.topp) at=$&at_first
  meas tran plate_n find v(xcore.topn) at=$&at_first
  let first_p[index] = plate_p
  let first_n[index] = plate_n
  meas tran plate_p find v(xcore.topp) at=$&at_second
  meas tran plate_n find v(xcore.topn) at=$&at_second
  let second_p[index] = plate_p
  let second_n[index] = plate_n
  meas tran plate_p find v(xcore.topp) at=$&at_strobe_p
  meas tran plate_n find v(xcore.topn) at=$&at_strobe_n
  let strobe_p[index] = plate_p
  let strobe_n[index] = plate_n
  let index = index + 1
end

* write one row a read
set wr_vecnames
set wr_singlescale
set run = $curplot
setplot new
let read = vector({$run}.reads)
let first_p = {$run}.first_p
let first_n = {$run}.first_n
let second_p = {$run}.second_p
let second_n = {$run}.second_n
let strobe_p = {$run}.strobe_p
let strobe_n = {$run}.strobe_n
wrdata array_reads.txt first_p first_n second_p second_n strobe_p strobe_n
rusage time
quit
.endc

.end
