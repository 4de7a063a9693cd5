* PMOS switch drain current sign
.include header.spice

* One pump switch, gate low and n-well on the drain as in the pump. The source
* stands for the flying node and the drain for the stage output.
vgate g 0 0
vsource s 0 pwl(0 3.3 10n 3.3 20n 3.1 30n 3.1)
vammeter d out 0
vout out 0 3.2
xswitch d g s d sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=30 as=30 pd=101.2 ps=101.2

.control
set num_threads=1
save @m.xswitch.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xswitch.msky130_fd_pr__pfet_g5v0d10v5[vds] i(vammeter)
tran 0.1n 30n

* forward, source 100 mV above the drain, so current leaves the drain
meas tran forward_id find @m.xswitch.msky130_fd_pr__pfet_g5v0d10v5[id] at=5n
meas tran forward_vds find @m.xswitch.msky130_fd_pr__pfet_g5v0d10v5[vds] at=5n
meas tran forward_out find i(vammeter) at=5n

* reverse, drain 100 mV above the source, so current enters the drain
meas tran reverse_id find @m.xswitch.msky130_fd_pr__pfet_g5v0d10v5[id] at=25n
meas tran reverse_vds find @m.xswitch.msky130_fd_pr__pfet_g5v0d10v5[vds] at=25n
meas tran reverse_out find i(vammeter) at=25n

* Both ratios read +1 where [id] is the magnitude of the channel current and
* [vds] is source minus drain, as in the steady bench's reading.
let forward_ratio = forward_id * forward_vds / (forward_out * abs(forward_vds))
let reverse_ratio = reverse_id * reverse_vds / (reverse_out * abs(reverse_vds))
print forward_ratio reverse_ratio
.endc
.end
