model parameters: input feedthrough onto the held top plates through the open switches

* The switches sample the common mode, then open, and the inputs swing to the levels of the
* extreme codes, one up and one down. Each top plate's move is read against its own input's move.
* Each drawn switch couples its own input to its plate through about 1.8 fF of interleaved
* stripes, and its replica couples the other input through about as much. With the inputs moving
* in opposite directions, each plate's move against its own input's move is the difference of
* the two shares.

.param vdd=1.2 vref=0.9
.param cm=0.55 input_low=0.125 input_high=0.975
* SAMPLE is high from 2 to 8 ns, the inputs move at 11 ns, and the plates are read before and
* 3 ns after the move, once the switch's gate has settled again.
.param open=8n step=11n edge=100p before=10.9n after=14n
.csparam before={before} after={after}
.param tstop={after+0.1n}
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

* inputs through 50 ohm a side, stepped in opposite directions while the switches are open
Vinp inp_source 0 PWL(0 {cm} {step} {cm} {step+edge} {input_high})
Vinn inn_source 0 PWL(0 {cm} {step} {cm} {step+edge} {input_low})
Rinp inp_source inp 50
Rinn inn_source inn 50

* one sample of the common mode, then the switches open; comparator in reset, DAC lines in the
* sampling state
Vsample sample_source 0 PWL(0 0 2n 0 2.05n {vdd} {open} {vdd} {open+50p} 0)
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
meas tran in_p_before find v(inp) at=$&before
meas tran in_p_after find v(inp) at=$&after
meas tran in_n_before find v(inn) at=$&before
meas tran in_n_after find v(inn) at=$&after
meas tran top_p_before find v(xcore.topp) at=$&before
meas tran top_p_after find v(xcore.topp) at=$&after
meas tran top_n_before find v(xcore.topn) at=$&before
meas tran top_n_after find v(xcore.topn) at=$&after
print in_p_before in_p_after in_n_before in_n_after top_p_before top_p_after top_n_before top_n_after
rusage time
quit
.endc
