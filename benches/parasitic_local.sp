HEMP wake-up with and without the well parasitics, n-wells tied locally
.include ../spice/hemp_analog.spice
.include harness.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_en=100n t_off=2.7u t_step=1 iload_a=100u iload_b=100u

* macro with and without parasitics
xlocal vdd 0 clk en vref vout_local fb_local fb_local pgood_local discharge_local drive_local ready_local clkseq_local hemp_analog
xload_local vout_local hemp_load
xlocal_bare vdd 0 clk en vref vout_local_bare fb_local_bare fb_local_bare pgood_local_bare discharge_local_bare drive_local_bare ready_local_bare clkseq_local_bare hemp_analog_bare
xload_local_bare vout_local_bare hemp_load

* sequencer outputs for one rise of EN
.include wakeup_outputs.spice
xcells_local vdd clkseq_local pgood_local discharge_in drive_in ready_in discharge_local drive_local ready_local hemp_sequencer_cells
xcells_local_bare vdd clkseq_local_bare pgood_local_bare discharge_in drive_in ready_in discharge_local_bare drive_local_bare ready_local_bare hemp_sequencer_cells

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* switch and gate clamp PNPs, drain and source emitters
save v(en) v(vout_local) v(vout_local_bare)
+ @q.xlocal.xpump.xqa1a.qdrain[ic] @q.xlocal.xpump.xqa1a.qsource[ic] @q.xlocal.xpump.xqa1b.qdrain[ic] @q.xlocal.xpump.xqa1b.qsource[ic]
+ @q.xlocal.xpump.xqa2a.qdrain[ic] @q.xlocal.xpump.xqa2a.qsource[ic] @q.xlocal.xpump.xqa2b.qdrain[ic] @q.xlocal.xpump.xqa2b.qsource[ic]
+ @q.xlocal.xpump.xqb1a.qdrain[ic] @q.xlocal.xpump.xqb1a.qsource[ic] @q.xlocal.xpump.xqb1b.qdrain[ic] @q.xlocal.xpump.xqb1b.qsource[ic]
+ @q.xlocal.xpump.xqb2a.qdrain[ic] @q.xlocal.xpump.xqb2a.qsource[ic] @q.xlocal.xpump.xqb2b.qdrain[ic] @q.xlocal.xpump.xqb2b.qsource[ic]
+ @q.xlocal.xpump.xka1a.qdrain[ic] @q.xlocal.xpump.xka1a.qsource[ic] @q.xlocal.xpump.xka1b.qdrain[ic] @q.xlocal.xpump.xka1b.qsource[ic]
+ @q.xlocal.xpump.xka2a.qdrain[ic] @q.xlocal.xpump.xka2a.qsource[ic] @q.xlocal.xpump.xka2b.qdrain[ic] @q.xlocal.xpump.xka2b.qsource[ic]
+ @q.xlocal.xpump.xkb1a.qdrain[ic] @q.xlocal.xpump.xkb1a.qsource[ic] @q.xlocal.xpump.xkb1b.qdrain[ic] @q.xlocal.xpump.xkb1b.qsource[ic]
+ @q.xlocal.xpump.xkb2a.qdrain[ic] @q.xlocal.xpump.xkb2a.qsource[ic] @q.xlocal.xpump.xkb2b.qdrain[ic] @q.xlocal.xpump.xkb2b.qsource[ic]

* The run stops just after EN falls: the shift is read before it and the
* PNP peak over the wake-up, so the discharge is not simulated. Limit the step
* to 100 ps, as the benches that start at their operating point do.
tran 2n 2.72u 0 100p
wrdata parasitic_local.txt v(en) v(vout_local) v(vout_local_bare)
+ @q.xlocal.xpump.xqa1a.qdrain[ic] @q.xlocal.xpump.xqa1a.qsource[ic] @q.xlocal.xpump.xqa1b.qdrain[ic] @q.xlocal.xpump.xqa1b.qsource[ic]
+ @q.xlocal.xpump.xqa2a.qdrain[ic] @q.xlocal.xpump.xqa2a.qsource[ic] @q.xlocal.xpump.xqa2b.qdrain[ic] @q.xlocal.xpump.xqa2b.qsource[ic]
+ @q.xlocal.xpump.xqb1a.qdrain[ic] @q.xlocal.xpump.xqb1a.qsource[ic] @q.xlocal.xpump.xqb1b.qdrain[ic] @q.xlocal.xpump.xqb1b.qsource[ic]
+ @q.xlocal.xpump.xqb2a.qdrain[ic] @q.xlocal.xpump.xqb2a.qsource[ic] @q.xlocal.xpump.xqb2b.qdrain[ic] @q.xlocal.xpump.xqb2b.qsource[ic]
+ @q.xlocal.xpump.xka1a.qdrain[ic] @q.xlocal.xpump.xka1a.qsource[ic] @q.xlocal.xpump.xka1b.qdrain[ic] @q.xlocal.xpump.xka1b.qsource[ic]
+ @q.xlocal.xpump.xka2a.qdrain[ic] @q.xlocal.xpump.xka2a.qsource[ic] @q.xlocal.xpump.xka2b.qdrain[ic] @q.xlocal.xpump.xka2b.qsource[ic]
+ @q.xlocal.xpump.xkb1a.qdrain[ic] @q.xlocal.xpump.xkb1a.qsource[ic] @q.xlocal.xpump.xkb1b.qdrain[ic] @q.xlocal.xpump.xkb1b.qsource[ic]
+ @q.xlocal.xpump.xkb2a.qdrain[ic] @q.xlocal.xpump.xkb2a.qsource[ic] @q.xlocal.xpump.xkb2b.qdrain[ic] @q.xlocal.xpump.xkb2b.qsource[ic]
.endc
