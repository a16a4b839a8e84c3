model parameters: top-plate leakage with the switches open

* Each top plate is held by a source 0.45 V above or below its input, at the input levels of the
* extreme codes, and the current of the holding source is averaged once it has settled.

.param vdd=1.2 vref=0.9
.param across=0.45 input_low=0.125 input_high=0.975
.param settle=1n window=3n
.csparam across={across} input_low={input_low} input_high={input_high}
.csparam settle={settle} window={window}

* converter core, placed first so that the array, sampler and leakage decks draw the same sample
Xcore inp inn vref clk sample cmp_en low high high high high high high high high
+ low high high high high high high high high q vdd 0 adc_core

* supplies
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rvref vref_source vref 5

* inputs and held top plates, positive side above its input and negative side below
Vinp inp 0 {input_low}
Vinn inn 0 {input_high}
Vholdp xcore.topp 0 {input_low+across}
Vholdn xcore.topn 0 {input_high-across}

* switches open, comparator in reset, DAC lines in the sampling state
Vsample sample_source 0 0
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
save i(vholdp) i(vholdn)
let tstop = settle + window

* positive side above, negative side below
tran 10p $&tstop 0 50p
meas tran current_p_above avg i(vholdp) from=$&settle to=$&tstop
meas tran current_n_below avg i(vholdn) from=$&settle to=$&tstop
set current_p_above = $&current_p_above
set current_n_below = $&current_n_below
destroy all

* positive side below, negative side above
let top_low = input_low + across
let top_high = input_high - across
alter vinp dc = $&input_high
alter vinn dc = $&input_low
alter vholdp dc = $&top_high
alter vholdn dc = $&top_low
tran 10p $&tstop 0 50p
meas tran current_p_below avg i(vholdp) from=$&settle to=$&tstop
meas tran current_n_above avg i(vholdn) from=$&settle to=$&tstop
set current_p_below = $&current_p_below
set current_n_above = $&current_n_above
destroy all

* report the currents into the top plates from their holding sources
let p_above_a = $current_p_above
let p_below_a = $current_p_below
let n_above_a = $current_n_above
let n_below_a = $current_n_below
let across_v = across
print across_v p_above_a p_below_a n_above_a n_below_a
rusage time
quit
.endc

.end
