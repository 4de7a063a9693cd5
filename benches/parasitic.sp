HEMP wake-up with and without the well parasitics, for both n-well ties
.include ../spice/hemp_analog.spice
.include harness.spice

* defaults for runs by hand
.param vdd=1.8 vref=1.2
.param t_en=100n t_off=3.1u t_step=1 iload_a=100u iload_b=100u

* product ties, with and without parasitics
xlocal vdd 0 clk en vref vout_local fb_local fb_local pgood_local discharge_local drive_local clkseq_local hemp_analog
xload_local vout_local hemp_load
xlocal_bare vdd 0 clk en vref vout_local_bare fb_local_bare fb_local_bare pgood_local_bare discharge_local_bare drive_local_bare clkseq_local_bare hemp_analog_bare
xload_local_bare vout_local_bare hemp_load

* n-wells on VOUT, with and without parasitics
xoutput vdd 0 clk en vref vout_output fb_output fb_output pgood_output discharge_output drive_output clkseq_output hemp_analog_output
xload_output vout_output hemp_load
xoutput_bare vdd 0 clk en vref vout_output_bare fb_output_bare fb_output_bare pgood_output_bare discharge_output_bare drive_output_bare clkseq_output_bare hemp_analog_output_bare
xload_output_bare vout_output_bare hemp_load

* four sequencers, co-simulated in one Icarus run
.model seq_logic_x4 d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hemp_seq_x4.vvp"] delay=1p
aseq_in [clkseq_local pgood_local clkseq_local_bare pgood_local_bare clkseq_output pgood_output clkseq_output_bare pgood_output_bare en power_on]
+ [clock0 good0 clock1 good1 clock2 good2 clock3 good3 en_pin power_on_pin] seq_adc
aseq_en [en_pin power_on_pin] en_seq seq_or
aseq [clock0 en_seq good0 clock1 en_seq good1 clock2 en_seq good2 clock3 en_seq good3]
+ [discharge0 drive0 ready0 discharge1 drive1 ready1 discharge2 drive2 ready2 discharge3 drive3 ready3] seq_logic_x4
aseq_out [discharge0 drive0 ready0 discharge1 drive1 ready1 discharge2 drive2 ready2 discharge3 drive3 ready3]
+ [discharge0_in drive0_in ready0_in discharge1_in drive1_in ready1_in discharge2_in drive2_in ready2_in discharge3_in drive3_in ready3_in] seq_dac
xcells_local vdd clkseq_local pgood_local discharge0_in drive0_in ready0_in discharge_local drive_local ready_local hemp_sequencer_cells
xcells_local_bare vdd clkseq_local_bare pgood_local_bare discharge1_in drive1_in ready1_in discharge_local_bare drive_local_bare ready_local_bare hemp_sequencer_cells
xcells_output vdd clkseq_output pgood_output discharge2_in drive2_in ready2_in discharge_output drive_output ready_output hemp_sequencer_cells
xcells_output_bare vdd clkseq_output_bare pgood_output_bare discharge3_in drive3_in ready3_in discharge_output_bare drive_output_bare ready_output_bare hemp_sequencer_cells

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(vout_local) v(vout_local_bare) v(vout_output) v(vout_output_bare)
+ @q.xlocal.xpump.xqa1a.qdrain[ic] @q.xlocal.xpump.xqa1a.qsource[ic] @q.xlocal.xpump.xqa1b.qdrain[ic] @q.xlocal.xpump.xqa1b.qsource[ic]
+ @q.xlocal.xpump.xqa2a.qdrain[ic] @q.xlocal.xpump.xqa2a.qsource[ic] @q.xlocal.xpump.xqa2b.qdrain[ic] @q.xlocal.xpump.xqa2b.qsource[ic]
+ @q.xlocal.xpump.xqb1a.qdrain[ic] @q.xlocal.xpump.xqb1a.qsource[ic] @q.xlocal.xpump.xqb1b.qdrain[ic] @q.xlocal.xpump.xqb1b.qsource[ic]
+ @q.xlocal.xpump.xqb2a.qdrain[ic] @q.xlocal.xpump.xqb2a.qsource[ic] @q.xlocal.xpump.xqb2b.qdrain[ic] @q.xlocal.xpump.xqb2b.qsource[ic]
+ @q.xoutput.xpump.xqa1a.qdrain[ic] @q.xoutput.xpump.xqa1a.qsource[ic] @q.xoutput.xpump.xqa1b.qdrain[ic] @q.xoutput.xpump.xqa1b.qsource[ic]
+ @q.xoutput.xpump.xqa2a.qdrain[ic] @q.xoutput.xpump.xqa2a.qsource[ic] @q.xoutput.xpump.xqa2b.qdrain[ic] @q.xoutput.xpump.xqa2b.qsource[ic]
+ @q.xoutput.xpump.xqb1a.qdrain[ic] @q.xoutput.xpump.xqb1a.qsource[ic] @q.xoutput.xpump.xqb1b.qdrain[ic] @q.xoutput.xpump.xqb1b.qsource[ic]
+ @q.xoutput.xpump.xqb2a.qdrain[ic] @q.xoutput.xpump.xqb2a.qsource[ic] @q.xoutput.xpump.xqb2b.qdrain[ic] @q.xoutput.xpump.xqb2b.qsource[ic]
tran 2n 4u
wrdata parasitic.txt v(en) v(vout_local) v(vout_local_bare) v(vout_output) v(vout_output_bare)
+ @q.xlocal.xpump.xqa1a.qdrain[ic] @q.xlocal.xpump.xqa1a.qsource[ic] @q.xlocal.xpump.xqa1b.qdrain[ic] @q.xlocal.xpump.xqa1b.qsource[ic]
+ @q.xlocal.xpump.xqa2a.qdrain[ic] @q.xlocal.xpump.xqa2a.qsource[ic] @q.xlocal.xpump.xqa2b.qdrain[ic] @q.xlocal.xpump.xqa2b.qsource[ic]
+ @q.xlocal.xpump.xqb1a.qdrain[ic] @q.xlocal.xpump.xqb1a.qsource[ic] @q.xlocal.xpump.xqb1b.qdrain[ic] @q.xlocal.xpump.xqb1b.qsource[ic]
+ @q.xlocal.xpump.xqb2a.qdrain[ic] @q.xlocal.xpump.xqb2a.qsource[ic] @q.xlocal.xpump.xqb2b.qdrain[ic] @q.xlocal.xpump.xqb2b.qsource[ic]
+ @q.xoutput.xpump.xqa1a.qdrain[ic] @q.xoutput.xpump.xqa1a.qsource[ic] @q.xoutput.xpump.xqa1b.qdrain[ic] @q.xoutput.xpump.xqa1b.qsource[ic]
+ @q.xoutput.xpump.xqa2a.qdrain[ic] @q.xoutput.xpump.xqa2a.qsource[ic] @q.xoutput.xpump.xqa2b.qdrain[ic] @q.xoutput.xpump.xqa2b.qsource[ic]
+ @q.xoutput.xpump.xqb1a.qdrain[ic] @q.xoutput.xpump.xqb1a.qsource[ic] @q.xoutput.xpump.xqb1b.qdrain[ic] @q.xoutput.xpump.xqb1b.qsource[ic]
+ @q.xoutput.xpump.xqb2a.qdrain[ic] @q.xoutput.xpump.xqb2a.qsource[ic] @q.xoutput.xpump.xqb2b.qdrain[ic] @q.xoutput.xpump.xqb2b.qsource[ic]
.endc
