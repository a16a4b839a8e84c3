TOP of the sampling array split into the dummy ring, the plane and the substrate at 1 MHz

.param vdd=1.2 vref=0.9

* TOP driven on the array, with VSS held through a 0 V source, for TOP to VSS
Vtop top 0 dc 0 ac 1
Vvss vss 0 0
Xarray top 0 0 0 0 0 0 0 0 0 0 vss cdac

* TOP driven on the split array, the same drawing made by layout/cdac.tcl with
* CDAC_SPLIT=1: the dummy ring on RING, the Metal4 plane with the bare plates of
* the sites with no unit on PLANE, and VSS left on the substrate tie alone
Vtop_split top_split 0 dc 0 ac 1
Vring_split ring_split 0 0
Vplane_split plane_split 0 0
Vvss_split vss_split 0 0
Xsplit top_split 0 0 0 0 0 0 0 0 0 0 vss_split ring_split plane_split cdac_split

.control
set num_threads=1
ac lin 1 1e6 1e6

* A 1 V source draws j*omega*C out of a driven net; a held net returns it
* through its 0 V source, which reads it as a positive current.
let omega = 2 * pi * 1e6
let top_vss_ff = imag(i(vvss)) / omega * 1e15
let top_total_ff = -imag(i(vtop)) / omega * 1e15
let split_ring_ff = imag(i(vring_split)) / omega * 1e15
let split_plane_ff = imag(i(vplane_split)) / omega * 1e15
let split_vss_ff = imag(i(vvss_split)) / omega * 1e15
let split_total_ff = -imag(i(vtop_split)) / omega * 1e15
echo "top_fF_vss = $&top_vss_ff"
echo "total_fF_top = $&top_total_ff"
echo "split_fF_ring = $&split_ring_ff"
echo "split_fF_plane = $&split_plane_ff"
echo "split_fF_vss = $&split_vss_ff"
echo "split_fF_top = $&split_total_ff"
rusage time
quit
.endc

.end
