Sampler, short record: bootstrapped switch pair on the arrays, 12 frames of a near-Nyquist sine

.param vdd=1.2 vref=0.9
.param frame=80n reset=20n frames=12
.param fin={5/12/frame}
.param amplitude={0.9*pwr(10, -0.5/20)}
.param cm=0.55
.param rise=50p
.param sample_on=4.333n sample_off=14.333n

* supplies, raised from zero inside the reset
* The buffer has a supply of its own, so power_uw counts the two switches alone.
Vsw vdd_sw 0 PWL(0 0 1n 0 3n {vdd})
Vbuf vdd_buf 0 PWL(0 0 1n 0 3n {vdd})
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

* switch pair and arrays in the sampling state
* The lane's on-resistance monitor is left out, which keeps a run near 2 CPU minutes.
Xsw inp inn outp outn sample vdd_sw 0 bootstrap
Xcdacp outp 0 vref vref vref vref vref vref vref vref vref 0 cdac
Xcdacn outn 0 vref vref vref vref vref vref vref vref vref 0 cdac

* comparator on the top plates, held in reset as it is while the switches track
Vcmp vdd_cmp 0 PWL(0 0 1n 0 3n {vdd})
Xcmp outp outn vdd_cmp 0 cmp_q vdd_cmp 0 comparator

* Put 1 Tohm on every node. The operating point failed on the floating top plates without it,
* seen with an earlier NMOS load standing in for the comparator.
* It moves a held plate by less than 0.1 uV in a frame.
.options method=gear reltol=1e-4 rshunt=1e12
.csparam vdd_level={vdd} reset_time={reset} frame_time={frame} frame_count={frames}
.save v(inp) v(inn) v(outp) v(outn) i(vsw)
* every net of both switches, for device stress
.save v(sample) v(vdd_sw) v(xsw.gate_p) v(xsw.boost_hi_p) v(xsw.boost_lo_p) v(xsw.pass_g_p) v(xsw.cascode_p)
+ v(xsw.discharge_p) v(xsw.sample_b_p) v(xsw.delay_p) v(xsw.lo_reset_p)
+ v(xsw.gate_n) v(xsw.boost_hi_n) v(xsw.boost_lo_n) v(xsw.pass_g_n) v(xsw.cascode_n)
+ v(xsw.discharge_n) v(xsw.sample_b_n) v(xsw.delay_n) v(xsw.lo_reset_n)
.tran 20p {reset+frames*frame} 0 20p

.control
set num_threads=1
run

* largest voltage between every two nets of each switch over the run, at the simulator's own points
* The discharge transient lasts about 20 ps, so a resampled grid would miss its peak.
echo "net_a net_b max_v" > stress.txt
set positive = ( inp outp sample vdd_sw xsw.gate_p xsw.boost_hi_p xsw.boost_lo_p xsw.pass_g_p xsw.cascode_p xsw.discharge_p xsw.sample_b_p xsw.delay_p xsw.lo_reset_p )
set negative = ( inn outn sample vdd_sw xsw.gate_n xsw.boost_hi_n xsw.boost_lo_n xsw.pass_g_n xsw.cascode_n xsw.discharge_n xsw.sample_b_n xsw.delay_n xsw.lo_reset_n )
foreach first $positive
  let stress = vecmax(abs(v($first)))
  echo "$first 0 $&stress" >> stress.txt
  foreach second $positive
    let stress = vecmax(abs(v($first) - v($second)))
    echo "$first $second $&stress" >> stress.txt
  end
end
foreach first $negative
  let stress = vecmax(abs(v($first)))
  echo "$first 0 $&stress" >> stress.txt
  foreach second $negative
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
linearize v(inp) v(inn) v(outp) v(outn)
let held_p = vector(frame_count)
let held_n = vector(frame_count)
let track_cm = vector(frame_count)
let k = 0
while k < frame_count
  let start = (reset_time + k*frame_time)/20p
  let hold = floor(start + 20n/20p + 0.5)
  let track = floor(start + 14n/20p + 0.5)
  let held_p[k] = v(outp)[hold]
  let held_n[k] = v(outn)[hold]
  let track_cm[k] = (v(inp)[track] + v(inn)[track])/2
  let k = k + 1
end

* write the held samples for the post script
set wr_vecnames
set wr_singlescale
set run = $curplot
setplot new
let frame = vector({$run}.frame_count)
let held_p = {$run}.held_p
let held_n = {$run}.held_n
let track_cm = {$run}.track_cm
wrdata held.txt held_p held_n track_cm
* log the analysis time, then stop, or batch mode runs the analysis a second time
rusage time
quit
.endc

.end
