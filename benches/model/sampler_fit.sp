model parameters: held top-plate voltage of the bootstrapped switches over a near-Nyquist sine

.param vdd=1.2 vref=0.9 fclk=150e6
.param tclk={1/fclk} cm=0.55
.param amplitude={0.9*pwr(10, -0.5/20)}
.param fin={31/64/80n}
.param frames=17
* Each frame advances the sine by 3/16 of a period, so sixteen frames fall on sixteen evenly spaced phases.
* The first frame starts from the supply ramp and is left out of the fit.
* The frames are 31 ns long instead of the converter's 80 ns. Only the hold is shorter, the plate
* still tracks for 10 ns, and the boost capacitor is full again before every frame, which the run checks.
.param period={3/(16*fin)}
* The plates are read 2 ns after SAMPLE falls, ahead of the first decision 2.7 ns after it.
.param track={1.5*tclk} first=4n edge=50p settle=2n

* converter core, placed first so that the array, sampler and leakage decks draw the same sample
Xcore inp inn vref clk sample cmp_en low high high high high high high high high
+ low high high high high high high high high q vdd 0 adc_core

* supplies, raised from zero before the first frame
* The run starts from rest, with every supply at zero.
Vdd vdd 0 PWL(0 0 0.2n 0 1.2n {vdd})
Vref vref_source 0 PWL(0 0 0.2n 0 1.2n {vref})
Rvref vref_source vref 5

* differential sine, 50 ohm a side
Vinp inp_source 0 SIN({cm} {amplitude/2} {fin})
Vinn inn_source 0 SIN({cm} {-amplitude/2} {fin})
Rinp inp_source inp 50
Rinn inn_source inn 50

* comparator held in reset, as while the switches track
Vclk clk_source 0 {vdd}
Xclk clk clk_source vdd 0 sg13g2_buf_4
Ven en_source 0 0
Xen cmp_en en_source vdd 0 sg13g2_buf_2
Xload load q vdd 0 sg13g2_buf_1
Cq q 0 5f

* DAC lines held in the sampling state
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Xhigh high high_source vdd 0 sg13g2_buf_2
Xlow low low_source vdd 0 sg13g2_buf_2

* SAMPLE high for 1.5 cycles in each frame
Vsample sample_source 0 PULSE(0 {vdd} {first} {edge} {edge} {track-edge} {period})
Xsample sample sample_source vdd 0 sg13g2_buf_4

* The top plates float while SAMPLE is low, so 1 Tohm is put on every node.
.options method=gear reltol=1e-4 rshunt=1e12
.csparam vhalf={vdd/2} frames={frames} period={period} first={first} settle={settle}
.csparam fin={fin} amplitude={amplitude} cm={cm}
.param tstop={first+(frames-1)*period+track+settle+0.2n}
.csparam tstop={tstop}

.control
set num_threads=1
save v(sample) v(xcore.topp) v(xcore.topn) v(xcore.xswitch.boost_hi_p) v(xcore.xswitch.boost_lo_p)
+ v(xcore.xswitch.boost_hi_n) v(xcore.xswitch.boost_lo_n)
* Skip the operating point, which failed for some mismatch samples even with the supplies at zero.
tran 20p $&tstop 0 100p uic
print fin amplitude cm

* find SAMPLE's fall at the switches, then read the held plates, and the boost voltage before SAMPLE rises
let boost_p = v(xcore.xswitch.boost_hi_p) - v(xcore.xswitch.boost_lo_p)
let boost_n = v(xcore.xswitch.boost_hi_n) - v(xcore.xswitch.boost_lo_n)
let opened_all = vector(frames)
let held_p_all = vector(frames)
let held_n_all = vector(frames)
let early_p_all = vector(frames)
let early_n_all = vector(frames)
let charge_p_all = vector(frames)
let charge_n_all = vector(frames)
let index = 0
while index < frames
  let fall = index + 1
  meas tran opened when v(sample)=$&vhalf fall=$&fall
  let read = opened + settle
  let early = opened + settle / 2
  let before = first + index * period
  meas tran held_p find v(xcore.topp) at=$&read
  meas tran held_n find v(xcore.topn) at=$&read
  meas tran early_p find v(xcore.topp) at=$&early
  meas tran early_n find v(xcore.topn) at=$&early
  meas tran charge_p find boost_p at=$&before
  meas tran charge_n find boost_n at=$&before
  let opened_all[index] = opened
  let held_p_all[index] = held_p
  let held_n_all[index] = held_n
  let early_p_all[index] = early_p
  let early_n_all[index] = early_n
  let charge_p_all[index] = charge_p
  let charge_n_all[index] = charge_n
  let index = index + 1
end

* write one row a frame
set wr_vecnames
set wr_singlescale
set run = $curplot
setplot new
let frame = vector({$run}.frames)
let opened = {$run}.opened_all
let held_p = {$run}.held_p_all
let held_n = {$run}.held_n_all
let early_p = {$run}.early_p_all
let early_n = {$run}.early_n_all
let charge_p = {$run}.charge_p_all
let charge_n = {$run}.charge_n_all
wrdata sampler_frames.txt opened held_p held_n early_p early_n charge_p charge_n
rusage time
quit
.endc

.end
