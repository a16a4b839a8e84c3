model parameters: comparator offset at the common modes of the decisions

* Each trial starts from the reset phase with the input held on the top plates of two arrays,
* then makes one decision. A bisection on the held differential input finds the offset at
* each common mode. The inputs are changed with alter, so the netlist is parsed once and every
* trial sees the same sample.

.param vdd=1.2 vref=0.9 fclk=150e6
.param tclk={1/fclk} span=32m steps=11 check=0.25m
* common modes of decisions 0 to 4, from the nominal steps and pedestal
.param cm0=0.537 cm1=0.756 cm2=0.647 cm3=0.592 cm4=0.565
.param fall=0.3n edge=50p
.csparam vhalf={vdd/2} tclk={tclk} fall={fall}
.csparam span={span} steps={steps} check={check}
.csparam cm0={cm0} cm1={cm1} cm2={cm2} cm3={cm3} cm4={cm4}

* comparator and its clock delay as in the converter core, placed first so that the noise deck draws the same sample
Xcmp inp inn clkd en q vdd 0 comparator
Xclock_delay clkd clk vdd 0 sg13g2_dlygate4sd3_1

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* held inputs, a DC source through 10 Mohm onto each array in the sampling state
Vinp inp_source 0 {cm0}
Vinn inn_source 0 {cm0}
Rinp inp_source inp 10meg
Rinn inn_source inn 10meg
Xarrayp inp 0 vref vref vref vref vref vref vref vref vref 0 cdac
Xarrayn inn 0 vref vref vref vref vref vref vref vref vref 0 cdac

* clock and enable through kit buffers, one decision at the falling edge
Vclk clk_source 0 PWL(0 {vdd} {fall} {vdd} {fall+edge} 0)
Xclk clk clk_source vdd 0 sg13g2_buf_4
Ven en_source 0 {vdd}
Xen en en_source vdd 0 sg13g2_buf_2

* controller input on Q
Xload load q vdd 0 sg13g2_buf_1
Cq q 0 5f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(q)

* keep the search state in the constant plot, which every later plot can read
setplot const
let tstop = fall + tclk / 2 - 200e-12
let levels = vector(5)
let levels[0] = cm0
let levels[1] = cm1
let levels[2] = cm2
let levels[3] = cm3
let levels[4] = cm4
let offsets = vector(5)
let pinned = 0
let point = 0
while point < 5
  let low = -span
  let high = span
  let trial = 0
  while trial < steps
    let middle = (low + high) / 2
    let plus = levels[point] + middle / 2
    let minus = levels[point] - middle / 2
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    tran 5p $&tstop 0 20p
    meas tran decision find v(q) at=$&tstop
    set decision = $&decision
    destroy all
    setplot const
    * a 1 means INP was taken as higher, so the threshold lies below this input
    if $decision > vhalf
      let high = middle
    else
      let low = middle
    end
    let trial = trial + 1
  end
  let offsets[point] = (low + high) / 2
  if low <= -span
    let pinned = 1
  end
  if high >= span
    let pinned = 1
  end
  let point = point + 1
end

* decide just above and just below the first offset, for the sense of Q
let plus = levels[0] + (offsets[0] + check) / 2
let minus = levels[0] - (offsets[0] + check) / 2
alter vinp dc = $&plus
alter vinn dc = $&minus
tran 5p $&tstop 0 20p
meas tran q_above find v(q) at=$&tstop
set q_above = $&q_above
destroy all
setplot const
let plus = levels[0] + (offsets[0] - check) / 2
let minus = levels[0] - (offsets[0] - check) / 2
alter vinp dc = $&plus
alter vinn dc = $&minus
tran 5p $&tstop 0 20p
meas tran q_below find v(q) at=$&tstop
set q_below = $&q_below
destroy all
setplot const

* report
let resolution_v = 2 * span / 2^steps
let offset0_v = offsets[0]
let offset1_v = offsets[1]
let offset2_v = offsets[2]
let offset3_v = offsets[3]
let offset4_v = offsets[4]
let q_above_v = $q_above
let q_below_v = $q_below
print pinned resolution_v offset0_v offset1_v offset2_v offset3_v offset4_v q_above_v q_below_v
rusage time
quit
.endc

.end
