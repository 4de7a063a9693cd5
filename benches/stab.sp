HEMP loop gain by injection between FBD and FBI at one load
.include ../spice/hemp_analog.spice
.include supplies.spice
.include running.spice

* defaults for runs by hand; `python3 -m hemp.stab run` runs the deck at 100 uA
* and at no load side by side, each in a folder of its own
.param vdd=1.8 vref=1.2
.param t_step=1 iload_a=100u iload_b=100u

xdut vdd 0 clk en vref vout fbd fbi pgood discharge drive_en ready clkseq hemp_analog
xsequencer vdd power_on clkseq en pgood discharge drive_en ready hemp_sequencer
xload vout hemp_load

* Three tones in series around crossover share a 2.5 us period, so each window holds
* whole periods of each. They are kept small because at no load the pump can pull
* VOUT down only through the divider.
vtone1 fbi tone12 sin(0 1.5m 400k)
vtone2 tone12 tone23 sin(0 1.5m 800k)
vtone3 tone23 fbd sin(0 1.5m 1.2meg)

* The window is the common period from 2 us, four time constants of VOUT's last
* settling after its start near the operating point. Limit the step to 50 ps.
* The tones are a few millivolts at VOUT, and with steps of 100 ps the loop gain
* read at 400 kHz and no load was four times that read at 50 ps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fbd) v(fbi) v(vout)
tran 2n 4.52u 0 50p
wrdata stab.txt v(fbd) v(fbi) v(vout)
.endc
