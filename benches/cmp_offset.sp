comparator offset at the MSB and second-decision common modes

* Each trial starts from the reset phase with the input held on the top plates of two arrays,
* then makes one decision. A bisection on the held differential input finds the offset at
* each common mode, and the same sample is kept across the trials.

.param vdd=1.2 vref=0.9 fclk=150e6
.param tclk={1/fclk} vcm=0.53 vdiff=0
.param cm_low=0.53 cm_high=0.78 span=32m steps=11
.csparam vhalf={vdd/2}
.csparam tclk={tclk}
.csparam cm_low={cm_low}
.csparam cm_high={cm_high}
.csparam span={span}
.csparam steps={steps}

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* clock and enable through kit buffers, one decision at the first falling edge
Vclk clk_source 0 PULSE({vdd} 0 {tclk/2} 50p 50p {tclk/2-50p} {tclk})
Xclk clk clk_source vdd 0 sg13g2_buf_1
Ven en_source 0 {vdd}
Xen en en_source vdd 0 sg13g2_buf_1

* held inputs, a DC source through 10 Mohm onto each array in the sampling state
Vinp inp_source 0 {vcm+vdiff/2}
Vinn inn_source 0 {vcm-vdiff/2}
Rinp inp_source inp 10meg
Rinn inn_source inn 10meg
Xarrayp inp 0 vref vref vref vref vref vref vref vref vref 0 cdac
Xarrayn inn 0 vref vref vref vref vref vref vref vref vref 0 cdac

* comparator with the controller's input on Q
Xcmp inp inn clk en q vdd 0 comparator
Xload load q vdd 0 sg13g2_buf_1
Cq q 0 5f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(q)

* keep the search state in the constant plot, which every later plot can read
setplot const
let tstop = tclk - 200e-12
let offsets = vector(2)
let pinned = 0
let point = 0
while point < 2
  let low = -span
  let high = span
  let level = cm_low
  if point > 0
    let level = cm_high
  end
  let trial = 0
  while trial < steps
    let middle = (low + high) / 2
    alterparam vcm = $&level
    alterparam vdiff = $&middle
    reset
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

* An offset beyond the span leaves the search at its edge, which is no measurement, so no figure is printed.
if pinned > 0
  echo "cmp_offset: an offset lies outside plus and minus the search span"
  quit 1
end

* report in millivolts
let offset_low_mv = offsets[0] * 1e3
let offset_high_mv = offsets[1] * 1e3
let shift_mv = offset_high_mv - offset_low_mv
let shift_abs_mv = abs(shift_mv)
let resolution_mv = 2 * span / 2^steps * 1e3
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "shift_mv = $&shift_mv"
echo "shift_abs_mv = $&shift_abs_mv"
echo "resolution_mv = $&resolution_mv"
rusage time
.endc

.end
