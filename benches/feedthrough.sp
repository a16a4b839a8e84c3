Feedthrough: inputs stepped one at a time onto the held top plates through the open switch pair

.param vdd=1.2 vref=0.9
.param cm=0.55 step_size=0.4 edge=100p stepped=1
.param rise=50p close=25n open=35n
* SAMPLE rises 24 ns after the supplies, as after the lane's reset, because the boost capacitor
* charges only while the switches are open. The plates are read at three times 3.5 ns apart, with
* VINP stepped in the first window and VINN in the second.
.param read0=41n read1=44.5n read2=48n
.param step_p={read0+0.2n} step_n={read1+0.2n}
.csparam read0={read0} read1={read1} read2={read2}
.csparam tstop={read2+0.1n}

* supplies, raised from zero
Vsw vdd_sw 0 PWL(0 0 0.2n 0 1.2n {vdd})
Vbuf vdd_buf 0 PWL(0 0 0.2n 0 1.2n {vdd})
Vref vref_src 0 {vref}
Rref vref_src vref 5

* inputs through 50 ohm a side, both stepped up so that each open switch keeps its gate well below both ends
Vinp inp_src 0 PWL(0 {cm} {step_p} {cm} {step_p+edge} {cm+stepped*step_size})
Vinn inn_src 0 PWL(0 {cm} {step_n} {cm} {step_n+edge} {cm+stepped*step_size})
Rinp inp_src inp 50
Rinn inn_src inn 50

* one sample of the common mode for 10 ns, then the switches open
Vsample sample_src 0 PWL(0 0 {close} 0 {close+rise} {vdd} {open} {vdd} {open+rise} 0)
Xbuf sample sample_src vdd_buf 0 sg13g2_buf_2

* switch pair and arrays in the sampling state, comparator in reset
Xsw inp inn outp outn sample vdd_sw 0 bootstrap
Xcdacp outp 0 vref vref vref vref vref vref vref vref vref 0 cdac
Xcdacn outn 0 vref vref vref vref vref vref vref vref vref 0 cdac
Vcmp vdd_cmp 0 PWL(0 0 0.2n 0 1.2n {vdd})
Xcmp outp outn vdd_cmp 0 cmp_q vdd_cmp 0 comparator

* Put 1 Tohm on every node, as in the sampler bench, for the floating top plates.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)

* run once with the inputs still, for the plates' own drift after the switches open
* The plates still creep by tens of microvolts a window, which would otherwise bias each share.
alterparam stepped=0
reset
tran 10p $&tstop 0 20p
let reads = vector(3)
let reads[0] = read0
let reads[1] = read1
let reads[2] = read2
let still_outp = vector(3)
let still_outn = vector(3)
let k = 0
while k < 3
  let at = reads[k]
  meas tran found_outp find v(outp) at=$&at
  meas tran found_outn find v(outn) at=$&at
  let still_outp[k] = found_outp
  let still_outn[k] = found_outn
  let k = k + 1
end
set still = $curplot

* run again with the steps
alterparam stepped=1
reset
tran 10p $&tstop 0 20p
let level_inp = vector(3)
let level_inn = vector(3)
let level_outp = vector(3)
let level_outn = vector(3)
let k = 0
while k < 3
  let at = {$still}.reads[k]
  meas tran found_inp find v(inp) at=$&at
  meas tran found_inn find v(inn) at=$&at
  meas tran found_outp find v(outp) at=$&at
  meas tran found_outn find v(outn) at=$&at
  let level_inp[k] = found_inp
  let level_inn[k] = found_inn
  let level_outp[k] = found_outp
  let level_outn[k] = found_outn
  let k = k + 1
end

* write both runs at full precision for the post script
set wr_vecnames
set wr_singlescale
set run = $curplot
setplot new
let time = {$still}.reads
let inp = {$run}.level_inp
let inn = {$run}.level_inn
let outp = {$run}.level_outp
let outn = {$run}.level_outn
let still_outp = {$still}.still_outp
let still_outn = {$still}.still_outn
wrdata levels.txt inp inn outp outn still_outp still_outn
rusage time
quit
.endc

.end
