model parameters: input feedthrough onto the held top plates through the open switches

* The switches sample the common mode, then open, and each input swings alone to the level of an
* extreme code, the positive one up and then the negative one down. Both top plates are read
* across each step, so each plate's own and cross share are kept apart with their signs.

.param vdd=1.2 vref=0.9
.param cm=0.55 input_low=0.125 input_high=0.975
* SAMPLE is high from 20 to 26 ns, the inputs move at 29 and 33 ns, and the plates are read before
* and 3 ns after each move, once the switch's gate has settled again. SAMPLE waits for the boost
* capacitors, which a rise 0.8 ns after the supplies left uncharged at ss_1p08V_m20C.
.param sample=20n open=26n step1=29n step2=33n edge=100p
.param before1={step1-0.1n} after1={step1+3n} before2={step2-0.1n} after2={step2+3n}
.csparam before1={before1} after1={after1} before2={before2} after2={after2}
.param tstop={after2+0.1n}
.csparam tstop={tstop}

* converter core, placed first so that the array, sampler and leakage decks draw the same sample
Xcore inp inn vref clk sample cmp_en low high high high high high high high high
+ low high high high high high high high high q vdd 0 adc_core

* supplies, raised from zero
* The run starts from rest with every supply at zero and skips the operating point, which
* failed on the floating top plates.
Vdd vdd 0 PWL(0 0 0.2n 0 1.2n {vdd})
Vref vref_source 0 PWL(0 0 0.2n 0 1.2n {vref})
Rvref vref_source vref 5

* inputs through 50 ohm a side, stepped one at a time while the switches are open
Vinp inp_source 0 PWL(0 {cm} {step1} {cm} {step1+edge} {input_high})
Vinn inn_source 0 PWL(0 {cm} {step2} {cm} {step2+edge} {input_low})
Rinp inp_source inp 50
Rinn inn_source inn 50

* one sample of the common mode, then the switches open; comparator in reset, DAC lines in the
* sampling state
Vsample sample_source 0 PWL(0 0 {sample} 0 {sample+50p} {vdd} {open} {vdd} {open+50p} 0)
Xsample sample sample_source vdd 0 sg13g2_buf_4
Vclk clk_source 0 {vdd}
Xclk clk clk_source vdd 0 sg13g2_buf_4
Ven en_source 0 0
Xen cmp_en en_source vdd 0 sg13g2_buf_2
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Xhigh high high_source vdd 0 sg13g2_buf_2
Xlow low low_source vdd 0 sg13g2_buf_2
Xload load q vdd 0 sg13g2_buf_1
Cq q 0 5f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(inp) v(inn) v(xcore.topp) v(xcore.topn)
tran 10p $&tstop 0 20p uic
meas tran in_p_before1 find v(inp) at=$&before1
meas tran in_p_after1 find v(inp) at=$&after1
meas tran top_p_before1 find v(xcore.topp) at=$&before1
meas tran top_p_after1 find v(xcore.topp) at=$&after1
meas tran in_n_before1 find v(inn) at=$&before1
meas tran in_n_after1 find v(inn) at=$&after1
meas tran top_n_before1 find v(xcore.topn) at=$&before1
meas tran top_n_after1 find v(xcore.topn) at=$&after1
meas tran in_p_before2 find v(inp) at=$&before2
meas tran in_p_after2 find v(inp) at=$&after2
meas tran top_p_before2 find v(xcore.topp) at=$&before2
meas tran top_p_after2 find v(xcore.topp) at=$&after2
meas tran in_n_before2 find v(inn) at=$&before2
meas tran in_n_after2 find v(inn) at=$&after2
meas tran top_n_before2 find v(xcore.topn) at=$&before2
meas tran top_n_after2 find v(xcore.topn) at=$&after2
print in_p_before1 in_p_after1 top_p_before1 top_p_after1 in_n_before1 in_n_after1 top_n_before1 top_n_after1
print in_p_before2 in_p_after2 top_p_before2 top_p_after2 in_n_before2 in_n_after2 top_n_before2 top_n_after2
rusage time
quit
.endc
