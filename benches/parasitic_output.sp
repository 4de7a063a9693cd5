HEMP wake-up with and without the well parasitics, n-wells on VOUT
.include ../spice/hemp_analog.spice
.include harness.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_en=100n t_off=2.7u t_step=1 iload_a=100u iload_b=100u

* macro with and without parasitics
xoutput vdd 0 clk en vref vout_output fb_output fb_output pgood_output discharge_output drive_output ready_output clkseq_output hemp_analog_output
xload_output vout_output hemp_load
xoutput_bare vdd 0 clk en vref vout_output_bare fb_output_bare fb_output_bare pgood_output_bare discharge_output_bare drive_output_bare ready_output_bare clkseq_output_bare hemp_analog_output_bare
xload_output_bare vout_output_bare hemp_load

* sequencer outputs for one rise of EN
.include wakeup_outputs.spice
xcells_output vdd clkseq_output pgood_output discharge_in drive_in ready_in discharge_output drive_output ready_output hemp_sequencer_cells
xcells_output_bare vdd clkseq_output_bare pgood_output_bare discharge_in drive_in ready_in discharge_output_bare drive_output_bare ready_output_bare hemp_sequencer_cells

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* switch and gate clamp PNPs, drain and source emitters
save v(en) v(vout_output) v(vout_output_bare)
+ @q.xoutput.xpump.xqa1a.qdrain[ic] @q.xoutput.xpump.xqa1a.qsource[ic] @q.xoutput.xpump.xqa1b.qdrain[ic] @q.xoutput.xpump.xqa1b.qsource[ic]
+ @q.xoutput.xpump.xqa2a.qdrain[ic] @q.xoutput.xpump.xqa2a.qsource[ic] @q.xoutput.xpump.xqa2b.qdrain[ic] @q.xoutput.xpump.xqa2b.qsource[ic]
+ @q.xoutput.xpump.xqb1a.qdrain[ic] @q.xoutput.xpump.xqb1a.qsource[ic] @q.xoutput.xpump.xqb1b.qdrain[ic] @q.xoutput.xpump.xqb1b.qsource[ic]
+ @q.xoutput.xpump.xqb2a.qdrain[ic] @q.xoutput.xpump.xqb2a.qsource[ic] @q.xoutput.xpump.xqb2b.qdrain[ic] @q.xoutput.xpump.xqb2b.qsource[ic]
+ @q.xoutput.xpump.xka1a.qdrain[ic] @q.xoutput.xpump.xka1a.qsource[ic] @q.xoutput.xpump.xka1b.qdrain[ic] @q.xoutput.xpump.xka1b.qsource[ic]
+ @q.xoutput.xpump.xka2a.qdrain[ic] @q.xoutput.xpump.xka2a.qsource[ic] @q.xoutput.xpump.xka2b.qdrain[ic] @q.xoutput.xpump.xka2b.qsource[ic]
+ @q.xoutput.xpump.xkb1a.qdrain[ic] @q.xoutput.xpump.xkb1a.qsource[ic] @q.xoutput.xpump.xkb1b.qdrain[ic] @q.xoutput.xpump.xkb1b.qsource[ic]
+ @q.xoutput.xpump.xkb2a.qdrain[ic] @q.xoutput.xpump.xkb2a.qsource[ic] @q.xoutput.xpump.xkb2b.qdrain[ic] @q.xoutput.xpump.xkb2b.qsource[ic]

* The run stops just after EN falls: the shift is read before it and the
* PNP peak over the wake-up, so the discharge is not simulated. Limit the step
* to 100 ps, as the benches that start at their operating point do.
tran 2n 2.72u 0 100p
wrdata parasitic_output.txt v(en) v(vout_output) v(vout_output_bare)
+ @q.xoutput.xpump.xqa1a.qdrain[ic] @q.xoutput.xpump.xqa1a.qsource[ic] @q.xoutput.xpump.xqa1b.qdrain[ic] @q.xoutput.xpump.xqa1b.qsource[ic]
+ @q.xoutput.xpump.xqa2a.qdrain[ic] @q.xoutput.xpump.xqa2a.qsource[ic] @q.xoutput.xpump.xqa2b.qdrain[ic] @q.xoutput.xpump.xqa2b.qsource[ic]
+ @q.xoutput.xpump.xqb1a.qdrain[ic] @q.xoutput.xpump.xqb1a.qsource[ic] @q.xoutput.xpump.xqb1b.qdrain[ic] @q.xoutput.xpump.xqb1b.qsource[ic]
+ @q.xoutput.xpump.xqb2a.qdrain[ic] @q.xoutput.xpump.xqb2a.qsource[ic] @q.xoutput.xpump.xqb2b.qdrain[ic] @q.xoutput.xpump.xqb2b.qsource[ic]
+ @q.xoutput.xpump.xka1a.qdrain[ic] @q.xoutput.xpump.xka1a.qsource[ic] @q.xoutput.xpump.xka1b.qdrain[ic] @q.xoutput.xpump.xka1b.qsource[ic]
+ @q.xoutput.xpump.xka2a.qdrain[ic] @q.xoutput.xpump.xka2a.qsource[ic] @q.xoutput.xpump.xka2b.qdrain[ic] @q.xoutput.xpump.xka2b.qsource[ic]
+ @q.xoutput.xpump.xkb1a.qdrain[ic] @q.xoutput.xpump.xkb1a.qsource[ic] @q.xoutput.xpump.xkb1b.qdrain[ic] @q.xoutput.xpump.xkb1b.qsource[ic]
+ @q.xoutput.xpump.xkb2a.qdrain[ic] @q.xoutput.xpump.xkb2a.qsource[ic] @q.xoutput.xpump.xkb2b.qdrain[ic] @q.xoutput.xpump.xkb2b.qsource[ic]
.endc
