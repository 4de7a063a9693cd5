HEMP loop gain by injection between FBD and FBI at 0 and 100 uA
.include ../spice/hemp_analog.spice
.include supplies.spice
.include running.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_step=4.5u iload_a=100u iload_b=0

xdut vdd 0 clk en vref vout fbd fbi pgood discharge drive_en ready clkseq hemp_analog
xsequencer vdd power_on clkseq en pgood discharge drive_en ready hemp_sequencer
xload vout hemp_load

* Three tones in series around crossover share a 2.5 us period, so each window holds
* whole periods of each. They are kept small because at no load the pump can pull
* VOUT down only through the divider.
vtone1 fbi tone12 sin(0 1.5m 400k)
vtone2 tone12 tone23 sin(0 1.5m 800k)
vtone3 tone23 fbd sin(0 1.5m 1.2meg)

* Limit the step to 50 ps. The tones are a few millivolts at VOUT, and with
* steps of 100 ps the loop gain read at 400 kHz and no load was four times
* that read at 50 ps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fbd) v(fbi) v(vout)
tran 2n 9.02u 0 50p
wrdata stab.txt v(fbd) v(fbi) v(vout)
.endc
