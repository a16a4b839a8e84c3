Sampler: bootstrapped switches on the arrays, 16 frames of a near-Nyquist sine

.param vdd=1.2 vref=0.9
.param frame=80n reset=20n frames=16
.param fin={7/16/frame}
.param amplitude={0.9*pwr(10, -0.5/20)}
.param cm=0.55
.param rise=50p
.param sample_on=4.333n sample_off=14.333n

* supplies, raised from zero inside the reset
* The buffers and the monitor have supplies of their own, so power_uw counts the two switches alone.
Vsw vdd_sw 0 PWL(0 0 1n 0 3n {vdd})
Vbuf vdd_buf 0 PWL(0 0 1n 0 3n {vdd})
Vmon vdd_mon 0 PWL(0 0 1n 0 3n {vdd})
Vref vref_src 0 {vref}
Rref vref_src vref 5

* differential input, 50 ohm a side
Vinp inp_src 0 SIN({cm} {amplitude/2} {fin})
Vinn inn_src 0 SIN({cm} {-amplitude/2} {fin})
Rinp inp_src inp 50
Rinn inn_src inn 50

* SAMPLE through kit buffers
Vsample sample_src 0 PULSE(0 {vdd} {reset+sample_on-rise/2} {rise} {rise} {sample_off-sample_on-rise} {frame})
Xbuf sample sample_src vdd_buf 0 sg13g2_buf_2
Xbufmon sample_mon sample_src vdd_buf 0 sg13g2_buf_1

* switches and arrays in the sampling state
Xswp inp outp sample vdd_sw 0 bootstrap
Xswn inn outn sample vdd_sw 0 bootstrap
Xcdacp outp 0 vref vref vref vref vref vref vref vref vref 0 cdac
Xcdacn outn 0 vref vref vref vref vref vref vref vref vref 0 cdac

* comparator on the top plates, held in reset as it is while the switches track
Vcmp vdd_cmp 0 PWL(0 0 1n 0 3n {vdd})
Xcmp outp outn vdd_cmp 0 cmp_q vdd_cmp 0 comparator

* on-resistance monitor, a third switch held 5 mV across while its input ramps 0.1 to 1.0 V
Vramp mon_in 0 PWL(0 0.1 {reset+13n} 0.1 {reset+13n+(frames-1)*frame} 1.0)
Vdrop mon_in mon_out 5m
Xmon mon_in mon_out sample_mon vdd_mon 0 bootstrap

* Put 1 Tohm on every node. The operating point failed on the floating top plates without it,
* seen with an earlier NMOS load standing in for the comparator.
* It moves a held plate by less than 0.1 uV in a frame.
.options method=gear reltol=1e-4 rshunt=1e12
.csparam vdd_level={vdd} reset_time={reset} frame_time={frame} frame_count={frames}
.save v(inp) v(inn) v(outp) v(outn) i(vsw) i(vdrop)
* every net of the sampled switch and of the monitor, for device stress
.save v(sample) v(vdd_sw) v(xswp.gate) v(xswp.boost_hi) v(xswp.boost_lo) v(xswp.pass_g) v(xswp.cascode)
+ v(xswp.discharge) v(xswp.sample_b) v(xswp.delay) v(xswp.lo_reset)
.save v(mon_in) v(mon_out) v(sample_mon) v(vdd_mon) v(xmon.gate) v(xmon.boost_hi) v(xmon.boost_lo) v(xmon.pass_g)
+ v(xmon.cascode) v(xmon.discharge) v(xmon.sample_b) v(xmon.delay) v(xmon.lo_reset)
.tran 20p {reset+frames*frame} 0 20p

.control
set num_threads=1
run

* largest voltage between every two nets of one switch over the run, at the simulator's own points
* The discharge transient lasts about 20 ps, so a resampled grid would miss its peak.
echo "net_a net_b max_v" > stress.txt
set sampled = ( inp outp sample vdd_sw xswp.gate xswp.boost_hi xswp.boost_lo xswp.pass_g xswp.cascode xswp.discharge xswp.sample_b xswp.delay xswp.lo_reset )
set monitor = ( mon_in mon_out sample_mon vdd_mon xmon.gate xmon.boost_hi xmon.boost_lo xmon.pass_g xmon.cascode xmon.discharge xmon.sample_b xmon.delay xmon.lo_reset )
foreach first $sampled
  let stress = vecmax(abs(v($first)))
  echo "$first 0 $&stress" >> stress.txt
  foreach second $sampled
    let stress = vecmax(abs(v($first) - v($second)))
    echo "$first $second $&stress" >> stress.txt
  end
end
foreach first $monitor
  let stress = vecmax(abs(v($first)))
  echo "$first 0 $&stress" >> stress.txt
  foreach second $monitor
    let stress = vecmax(abs(v($first) - v($second)))
    echo "$first $second $&stress" >> stress.txt
  end
end

* switch supply power over the frames
let stop_time = reset_time + frame_count*frame_time
meas tran switch_current avg i(vsw) from=$&reset_time to=$&stop_time
let power_uw = -switch_current*vdd_level*1e6
echo "power_uw = $&power_uw"

* read each frame on a uniform 20 ps grid
linearize v(inp) v(inn) v(outp) v(outn) i(vdrop)
let held_p = vector(frame_count)
let held_n = vector(frame_count)
let track_cm = vector(frame_count)
let ron = vector(frame_count)
let k = 0
while k < frame_count
  let start = (reset_time + k*frame_time)/20p
  let hold = floor(start + 20n/20p + 0.5)
  let track = floor(start + 14n/20p + 0.5)
  let late = floor(start + 13n/20p + 0.5)
  let held_p[k] = v(outp)[hold]
  let held_n[k] = v(outn)[hold]
  let track_cm[k] = (v(inp)[track] + v(inn)[track])/2
  let ron[k] = 5m/abs(i(vdrop)[late])
  let k = k + 1
end
let ron_max_ohm = vecmax(ron)
echo "ron_max_ohm = $&ron_max_ohm"

* write the held samples for the post script
set wr_vecnames
set wr_singlescale
set run = $curplot
setplot new
let frame = vector({$run}.frame_count)
let held_p = {$run}.held_p
let held_n = {$run}.held_n
let track_cm = {$run}.track_cm
let ron = {$run}.ron
wrdata held.txt held_p held_n track_cm ron
* log the analysis time, then stop, or batch mode runs the analysis a second time
rusage time
quit
.endc

.end
