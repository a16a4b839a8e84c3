comparator decision time at 1 mV

.param vdd=1.2 vref=0.9 fclk=150e6
.param tclk={1/fclk} vcm=0.53 vdiff=1m
.csparam vhalf={vdd/2}
.csparam vdd={vdd}
.csparam tclk={tclk}

* supplies, one for each comparator so that its own power can be read
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 5

* clock and enable through kit buffers, one each per comparator
Vclk clk_source 0 PULSE({vdd} 0 {tclk/2} 50p 50p {tclk/2-50p} {tclk})
Xclka clka clk_source vdd 0 sg13g2_buf_1
Xclkb clkb clk_source vdd 0 sg13g2_buf_1
Ven en_source 0 PWL(0 0 1n 0 1.05n {vdd})
Xena ena en_source vdd 0 sg13g2_buf_1
Xenb enb en_source vdd 0 sg13g2_buf_1

* held inputs, a DC source through 10 Mohm onto each array
* comparator a is measured at +1 mV and comparator b at -1 mV
Vinpa inpa_source 0 {vcm+vdiff/2}
Vinna inna_source 0 {vcm-vdiff/2}
Vinpb inpb_source 0 {vcm-vdiff/2}
Vinnb innb_source 0 {vcm+vdiff/2}
Rinpa inpa_source inpa 10meg
Rinna inna_source inna 10meg
Rinpb inpb_source inpb 10meg
Rinnb innb_source innb 10meg

* arrays in the sampling state (B8 low, the rest at VREF)
* B3 to BD of one side (16 units, about 27 mV) drop to VSS for the first decision, which then has
* the other sign even with a few millivolts of offset under mismatch
Vstep step_source 0 PWL(0 {vref} 1.5n {vref} 1.6n 0 {1.1*tclk} 0 {1.1*tclk+100p} {vref})
Rstepa step_source stepa 100
Rstepb step_source stepb 100
Xarraypa inpa 0 vref vref vref vref stepa stepa stepa stepa stepa 0 cdac
Xarrayna inna 0 vref vref vref vref vref vref vref vref vref 0 cdac
Xarraypb inpb 0 vref vref vref vref vref vref vref vref vref 0 cdac
Xarraynb innb 0 vref vref vref vref stepb stepb stepb stepb stepb 0 cdac

* comparators
Xcmpa inpa inna clka ena qa vdda 0 comparator
Xcmpb inpb innb clkb enb qb vddb 0 comparator

* controller input and wire on each Q
Xloada loada qa vdd 0 sg13g2_buf_1
Xloadb loadb qb vdd 0 sg13g2_buf_1
Xwirea qa 0 cap_cmim w=1.75e-6 l=1.75e-6
Xwireb qb 0 cap_cmim w=1.75e-6 l=1.75e-6

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(clka) v(clkb) v(qa) v(qb) v(inpa) v(inna) v(inpb) v(innb) i(vdda)
let tstop = 2 * tclk - 100e-12
tran 5p $&tstop 0 20p

* find the measured clock edges and the held input there
meas tran clka_first when v(clka)=$&vhalf fall=1
meas tran clka_edge when v(clka)=$&vhalf fall=2
meas tran clkb_edge when v(clkb)=$&vhalf fall=2
let settle_a = clka_edge + 2.5e-9
let settle_b = clkb_edge + 2.5e-9
let input_diff_a = v(inpa) - v(inna)
let input_diff_b = v(inpb) - v(innb)
meas tran input_a find input_diff_a at=$&clka_edge
meas tran input_b find input_diff_b at=$&clkb_edge
meas tran qa_before find v(qa) at=$&clka_edge
meas tran qb_before find v(qb) at=$&clkb_edge
meas tran qa_after find v(qa) at=$&settle_a
meas tran qb_after find v(qb) at=$&settle_b

* time each polarity that followed its input after a decision of the other sign
* A polarity that did not follow (offset above 1 mV under mismatch) reads 99 and is left out of resolve_any_ns.
let resolve_a = 99
let resolve_b = 99
let followed = 0
if qa_before < vhalf
  if qa_after > vhalf
    meas tran qa_edge when v(qa)=$&vhalf rise=1 td=$&clka_edge
    let resolve_a = (qa_edge - clka_edge) * 1e9
    let followed = followed + 1
  end
end
if qb_before > vhalf
  if qb_after < vhalf
    meas tran qb_edge when v(qb)=$&vhalf fall=1 td=$&clkb_edge
    let resolve_b = (qb_edge - clkb_edge) * 1e9
    let followed = followed + 1
  end
end
let resolve_ns = resolve_a
if resolve_b > resolve_a
  let resolve_ns = resolve_b
end
let resolve_any_ns = resolve_ns
if resolve_a > 90
  let resolve_any_ns = resolve_b
end
if resolve_b > 90
  let resolve_any_ns = resolve_a
end

* read one comparator's supply over a whole cycle with a decision
meas tran supply_a avg i(vdda) from=$&clka_first to=$&clka_edge
let power_uw = -supply_a * vdd * 1e6
let input_pos_mv = input_a * 1e3
let input_neg_mv = -input_b * 1e3

echo "input_pos_mv = $&input_pos_mv"
echo "input_neg_mv = $&input_neg_mv"
echo "followed = $&followed"
echo "resolve_pos_ns = $&resolve_a"
echo "resolve_neg_ns = $&resolve_b"
echo "resolve_any_ns = $&resolve_any_ns"
echo "resolve_ns = $&resolve_ns"
echo "power_uw = $&power_uw"
* log the analysis time
rusage time
.endc

.end
