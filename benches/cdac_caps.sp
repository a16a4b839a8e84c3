sampling array capacitances at 1 MHz

.param vdd=1.2 vref=0.9

* one copy of the array for each driven net, the other nets held at 0 V
* Each held net that is read goes through a 0 V source, whose current gives the
* capacitance to the driven net.
Vb8 b8_b8 0 dc 0 ac 1
Vtop_b8 top_b8 0 0
Vvss_b8 vss_b8 0 0
Xb8 top_b8 b8_b8 0 0 0 0 0 0 0 0 0 vss_b8 cdac

Vb7 b7_b7 0 dc 0 ac 1
Vtop_b7 top_b7 0 0
Vvss_b7 vss_b7 0 0
Xb7 top_b7 0 b7_b7 0 0 0 0 0 0 0 0 vss_b7 cdac

Vb6 b6_b6 0 dc 0 ac 1
Vtop_b6 top_b6 0 0
Vvss_b6 vss_b6 0 0
Xb6 top_b6 0 0 b6_b6 0 0 0 0 0 0 0 vss_b6 cdac

Vb5 b5_b5 0 dc 0 ac 1
Vtop_b5 top_b5 0 0
Vvss_b5 vss_b5 0 0
Xb5 top_b5 0 0 0 b5_b5 0 0 0 0 0 0 vss_b5 cdac

Vb4 b4_b4 0 dc 0 ac 1
Vtop_b4 top_b4 0 0
Vvss_b4 vss_b4 0 0
Xb4 top_b4 0 0 0 0 b4_b4 0 0 0 0 0 vss_b4 cdac

Vb3 b3_b3 0 dc 0 ac 1
Vtop_b3 top_b3 0 0
Vvss_b3 vss_b3 0 0
Xb3 top_b3 0 0 0 0 0 b3_b3 0 0 0 0 vss_b3 cdac

Vb2 b2_b2 0 dc 0 ac 1
Vtop_b2 top_b2 0 0
Vvss_b2 vss_b2 0 0
Xb2 top_b2 0 0 0 0 0 0 b2_b2 0 0 0 vss_b2 cdac

Vb1 b1_b1 0 dc 0 ac 1
Vtop_b1 top_b1 0 0
Vvss_b1 vss_b1 0 0
Xb1 top_b1 0 0 0 0 0 0 0 b1_b1 0 0 vss_b1 cdac

Vb0 b0_b0 0 dc 0 ac 1
Vtop_b0 top_b0 0 0
Vvss_b0 vss_b0 0 0
Xb0 top_b0 0 0 0 0 0 0 0 0 b0_b0 0 vss_b0 cdac

Vbd bd_bd 0 dc 0 ac 1
Vtop_bd top_bd 0 0
Vvss_bd vss_bd 0 0
Xbd top_bd 0 0 0 0 0 0 0 0 0 bd_bd vss_bd cdac

* VSS driven, for TOP to VSS and the dummies alone
Vvss vss_vss 0 dc 0 ac 1
Vtop_vss top_vss 0 0
Xvss top_vss 0 0 0 0 0 0 0 0 0 0 vss_vss cdac

* TOP driven, for its whole load
Vtop top_top 0 dc 0 ac 1
Xtop top_top 0 0 0 0 0 0 0 0 0 0 0 cdac

.control
set num_threads=1
ac lin 1 1e6 1e6

* A 1 V source draws j*omega*C out of a driven net; a held net returns it
* through its 0 V source, which reads it as a positive current.
let omega = 2 * pi * 1e6
foreach line b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
  let top_ff = imag(i(vtop_$line)) / omega * 1e15
  let vss_ff = imag(i(vvss_$line)) / omega * 1e15
  let total_ff = -imag(i(v$line)) / omega * 1e15
  echo "top_fF_$line = $&top_ff"
  echo "vss_fF_$line = $&vss_ff"
  echo "total_fF_$line = $&total_ff"
end
let top_vss_ff = imag(i(vtop_vss)) / omega * 1e15
let top_total_ff = -imag(i(vtop)) / omega * 1e15
echo "top_fF_vss = $&top_vss_ff"
echo "total_fF_top = $&top_total_ff"
rusage time
quit
.endc

.end
