plate driver settling of the 256 group at the top plate

.param vdd=1.2 vref=0.9 vcm=0.55
.param tedge=1n thold=6n
.csparam vhalf={vdd/2}
.csparam thold={thold}
.csparam tedge={tedge}

* supplies, with the reference through 5 ohm and adc_core's distribution
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 5
Rvref vref vrefa 1
Xdecap vrefa 0 vref_decap

* 256 group: a kit buffer as at the controller's outputs, eight units and the line
Vin in_source 0 PULSE(0 {vdd} {tedge} 50p 50p {thold-50p} {2*thold})
Xbuffer in8 in_source vdd 0 sg13g2_buf_2
Xdriver8_0 in8 drive8 vdd vrefa 0 plate_driver
Xdriver8_1 in8 drive8 vdd vrefa 0 plate_driver
Xdriver8_2 in8 drive8 vdd vrefa 0 plate_driver
Xdriver8_3 in8 drive8 vdd vrefa 0 plate_driver
Xdriver8_4 in8 drive8 vdd vrefa 0 plate_driver
Xdriver8_5 in8 drive8 vdd vrefa 0 plate_driver
Xdriver8_6 in8 drive8 vdd vrefa 0 plate_driver
Xdriver8_7 in8 drive8 vdd vrefa 0 plate_driver
Rline8 drive8 plate8 10
Cline8 plate8 0 30f

* other groups held at VREF by their own units, as many as in adc_core
Xdriver7_0 vdd drive7 vdd vrefa 0 plate_driver
Xdriver7_1 vdd drive7 vdd vrefa 0 plate_driver
Xdriver7_2 vdd drive7 vdd vrefa 0 plate_driver
Xdriver7_3 vdd drive7 vdd vrefa 0 plate_driver
Xdriver6_0 vdd drive6 vdd vrefa 0 plate_driver
Xdriver6_1 vdd drive6 vdd vrefa 0 plate_driver
Xdriver5 vdd drive5 vdd vrefa 0 plate_driver
Xdriver4 vdd drive4 vdd vrefa 0 plate_driver
Xdriver3 vdd drive3 vdd vrefa 0 plate_driver
Xdriver2 vdd drive2 vdd vrefa 0 plate_driver
Xdriver1 vdd drive1 vdd vrefa 0 plate_driver
Xdriver0 vdd drive0 vdd vrefa 0 plate_driver
Rline7 drive7 plate7 10
Cline7 plate7 0 18f
Rline6 drive6 plate6 10
Cline6 plate6 0 12f
Rline5 drive5 plate5 10
Cline5 plate5 0 8f
Rline4 drive4 plate4 10
Cline4 plate4 0 6f
Rline3 drive3 plate3 10
Cline3 plate3 0 5f
Rline2 drive2 plate2 10
Cline2 plate2 0 4f
Rline1 drive1 plate1 10
Cline1 plate1 0 4f
Rline0 drive0 plate0 10
Cline0 plate0 0 4f

* array, dummy unit at VREF as in adc_core
Xarray top plate8 plate7 plate6 plate5 plate4 plate3 plate2 plate1 plate0 vrefa 0 cdac

* top plate: switch and comparator, and a bias path far slower than the run
Ctop top 0 30f
Rbias top bias 1g
Vbias bias 0 {vcm}

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(top) v(in8) v(vrefa)
let tstop = tedge + 2 * thold
tran 5p $&tstop 0 20p

* time each step from the 50% crossing of the units' input
meas tran in_rise when v(in8)=$&vhalf rise=1
meas tran in_fall when v(in8)=$&vhalf fall=1
let end_rise = in_rise + thold - 0.5e-9
let end_fall = in_fall + thold - 0.5e-9
meas tran top_low find v(top) at=$&in_rise
meas tran top_high find v(top) at=$&end_rise
meas tran top_end find v(top) at=$&end_fall

* find the last time TOP is a quarter LSB from its value at the end of each window
let window_rise = (time gt in_rise) * (time lt end_rise)
let window_fall = (time gt in_fall) * (time lt end_fall)
let error_rise = abs(v(top) - top_high) * window_rise
let error_fall = abs(v(top) - top_end) * window_fall
meas tran last_rise when error_rise=0.44e-3 cross=last
meas tran last_fall when error_fall=0.44e-3 cross=last
let settle_rise_ns = (last_rise - in_rise) * 1e9
let settle_fall_ns = (last_fall - in_fall) * 1e9
let settle_ns = settle_rise_ns
if settle_fall_ns > settle_rise_ns
  let settle_ns = settle_fall_ns
end

* report the step and the reference dip
let step_mv = (top_high - top_low) * 1e3
meas tran vref_min min v(vrefa) from=$&in_rise to=$&end_rise
meas tran vref_rest find v(vrefa) at=$&in_rise
let vref_dip_mv = (vref_rest - vref_min) * 1e3

echo "step_mv = $&step_mv"
echo "vref_dip_mv = $&vref_dip_mv"
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_ns = $&settle_ns"
rusage time
quit
.endc

.end
