* clkgen shutdown current
.include header.spice
.include ../../spice/clkgen.spice

* EN and DRIVE_EN low, CLK running, VPMP held at ground by the regulator
Vdd vdd 0 {supply}
Vpmp vpmp 0 0
Vclk clk 0 pulse(0 {supply} 0 100p 100p 9.9n 20n)
Ven en 0 0
Vde de 0 0

Xdut vdd vpmp 0 clk en de 0 0 clkseq afly aflyn agate agaten bfly bflyn bgate bgaten clkgen

* loads
Cseq clkseq 0 20f
Cla afly 0 24p
Clan aflyn 0 24p
Clb bfly 0 24p
Clbn bflyn 0 24p
Cga agate 0 2p
Cgan agaten 0 2p
Cgb bgate 0 2p
Cgbn bgaten 0 2p

.save i(vdd) i(vpmp) v(clkseq) v(afly) v(agate) v(bfly) v(bgaten)

* Default tolerances leave about 45 nA of error in the average of the CLK
* displacement currents. The result is unchanged from reltol 1e-4 to 1e-5.
.option reltol=1e-4 abstol=1e-15 chgtol=1e-18

.control
set num_threads=1
tran 20p 1010n 0 100p

* whole clock periods between edges, after the start-up settles
meas tran i_vdd avg i(vdd) from=105n to=1005n
meas tran i_vpmp avg i(vpmp) from=105n to=1005n
meas tran clkseq_max max v(clkseq) from=105n to=1005n
meas tran fly_max max v(afly) from=105n to=1005n
meas tran gate_min min v(agate) from=105n to=1005n
let i_shutdown = -i_vdd - i_vpmp
print i_vdd i_vpmp i_shutdown clkseq_max fly_max gate_min
.endc
.end
