model parameters: comparator input-referred noise at the final-bit common mode

* Estimate from .noise, because ngspice devices are silent in transient. The comparator is held at the mean
* integration-node voltage of one simulated decision, and its input-referred noise is integrated up to 1/(2 Tint).

.param vdd=1.2 vref=0.9 fclk=150e6
.param tclk={1/fclk} vcm=0.538 vdiff=1m
.param vmid=0.9
.csparam vhalf={vdd/2}
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam vcm={vcm}
.csparam vdiff={vdiff}

* comparator, placed first so that the offset deck draws the same sample
Xcmp inp inn clk en q vdd 0 comparator

* supplies
Vdd vdd 0 {vdd}
Vmid mid 0 {vmid}

* clock and enable through kit buffers, CLK held low in the operating point of .noise
Vclk clk_source 0 DC 0 PULSE({vdd} 0 {tclk/2} 50p 50p {tclk/2-50p} {tclk})
Xclk clk clk_source vdd 0 sg13g2_buf_1
Ven en_source 0 {vdd}
Xen en en_source vdd 0 sg13g2_buf_1

* inputs through 50 ohm, the noise input on INP
Vinp inp_source 0 DC {vcm+vdiff/2} AC 1
Vinn inn_source 0 {vcm-vdiff/2}
Rinp inp_source inp 50
Rinn inn_source inn 50


* The EN latch holds while CLK is low, so the operating point needs its enabled state named.
.nodeset v(xcmp.enb)=0
Xload load q vdd 0 sg13g2_buf_1

* holding branches, open in the transient and closed for .noise
* The inductors add no noise, and since signal and noise currents share the held nodes the
* input-referred figure does not depend on their value.
Ldp xcmp.dp hold_dp 1e3
Ldn xcmp.dn hold_dn 1e3
Lxp xcmp.xp hold_xp 1e3
Lxn xcmp.xn hold_xn 1e3
Rdp hold_dp mid 1e12
Rdn hold_dn mid 1e12
Rxp hold_xp vdd 1e12
Rxn hold_xn vdd 1e12

* probe of the integration-node capacitance, open except in its own AC analysis
Iprobe 0 xcmp.dp DC 0 AC 0

* temperature readout for kT/C
Btemp kelvin 0 V=temper+273.15
Rtemp kelvin 0 1meg

.options method=gear reltol=1e-4

.control
set num_threads=1

* stop short of the next clock edge, where a failing fast-corner step once voided the run
let tstop = 0.9 * tclk
save v(xcmp.clk_eval) v(xcmp.dp) v(xcmp.dn) v(xcmp.xp) v(xcmp.xn) v(kelvin)
tran 5p $&tstop 0 20p

* integration from the tail clock edge until the latch outputs fall 5% of VDD
let common_x = (v(xcmp.xp) + v(xcmp.xn)) / 2
let common_d = (v(xcmp.dp) + v(xcmp.dn)) / 2
let split_d = v(xcmp.dp) - v(xcmp.dn)
let limit = 0.95 * vdd
meas tran eval_start when v(xcmp.clk_eval)=$&vhalf rise=1
meas tran eval_end when common_x=$&limit fall=1 td=$&eval_start
meas tran mid_level avg common_d from=$&eval_start to=$&eval_end
meas tran split_pos find split_d at=$&eval_end
meas tran kelvin find v(kelvin) at=$&eval_start
let tint = eval_end - eval_start
let band = 1 / (2 * tint)
let tint_ps = tint * 1e12
let band_mhz = band * 1e-6
echo "tint_ps = $&tint_ps"
echo "mid_v = $&mid_level"
echo "band_mhz = $&band_mhz"
set mid_level = $&mid_level
set split_pos = $&split_pos
set kelvin = $&kelvin
set band = $&band

* repeat with the input reversed for the integration gain at the same instant
alter vinp dc = $&vcm - $&vdiff / 2
alter vinn dc = $&vcm + $&vdiff / 2
tran 5p $&tstop 0 20p
let common_x = (v(xcmp.xp) + v(xcmp.xn)) / 2
let split_d = v(xcmp.dp) - v(xcmp.dn)
let limit = 0.95 * vdd
meas tran reverse_start when v(xcmp.clk_eval)=$&vhalf rise=1
meas tran reverse_end when common_x=$&limit fall=1 td=$&reverse_start
meas tran split_neg find split_d at=$&reverse_end
let gain = (split_neg - $split_pos) / (2 * vdiff)
echo "integration_gain = $&gain"
set gain = $&gain
alter vinp dc = $&vcm + $&vdiff / 2
alter vinn dc = $&vcm - $&vdiff / 2

* capacitance of DP with the nodes held at VDD, as when the reset devices open
alter rdp = 1m
alter rdn = 1m
alter rxp = 1m
alter rxn = 1m
alter vmid dc = $&vdd
alter @iprobe[acmag] = 1
alter @vinp[acmag] = 0
delete all
ac lin 1 1e9 1e9
let cnode = imag(1 / v(xcmp.dp)) / (2 * pi * 1e9)
let cnode_ff = cnode * 1e15
echo "node_cap_ff = $&cnode_ff"
set cnode = $&cnode
alter @iprobe[acmag] = 0
alter @vinp[acmag] = 1

* hold the comparator at the mean integration-node voltage
alter vmid dc = $mid_level
noise v(xcmp.dp, xcmp.dn) vinp dec 20 1e3 $band

* add the reset kT/C of both integration nodes, referred through the integration gain
* A gain or capacitance that is not positive is a failed measurement, so no figure is printed.
if $gain <= 0
  echo "cmp_noise_cm: integration gain $gain is not positive"
  quit 1
end
if $cnode <= 0
  echo "cmp_noise_cm: node capacitance $cnode is not positive"
  quit 1
end
let reset_v = sqrt(2 * 1.380649e-23 * $kelvin / $cnode) / $gain
let integration_v = inoise_total
let noise_v = sqrt(integration_v^2 + reset_v^2)
let common_mode_v = vcm
print common_mode_v integration_v reset_v noise_v
rusage time
quit
.endc

.end
