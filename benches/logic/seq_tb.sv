// HEMP sequencer bench
`timescale 1ns / 1ps

module seq_tb;

    localparam real Period = 20.0;
    localparam real Vref = 1.2;
    localparam real LoadCurrent = 100e-6;
    localparam real VoutNominal = 3.3;
    localparam real Regulation = 0.03;
    localparam real Discharged = 0.1;
    localparam real DischargeTime = 1000.0;
    localparam real WakeLimit = 10000.0;
    parameter real Watchdog = 500000.0;

    // clocks of the RTL: synchroniser, start state, PGOOD count
    localparam int SyncClocks = 2;
    localparam int StartClocks = 2;
    localparam int GoodClocks = 16;

    // gated clock edges from EN rising to each output's change
    localparam int ReleaseEdge = SyncClocks + 1;
    localparam int DriveEdge = ReleaseEdge + StartClocks;
    localparam int ReadyEdge = SyncClocks + GoodClocks;
    localparam real ReadyDropTime = 1.0;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic en;
    real vref = Vref;
    real iload = 0.0;
    real vout, vpmp;
    logic pgood, discharge, drive_en, ready;

    integer checks = 0;
    integer failures = 0;
    string case_name = "power-up";

    hemp_model dut (
        .clk(clk), .en(en), .vref(vref), .iload(iload),
        .vout(vout), .vpmp(vpmp),
        .pgood(pgood), .discharge(discharge), .drive_en(drive_en), .ready(ready)
    );

    // run CLK at 50 MHz, low while stopped
    // Rising edges sit 0.5 ns off the model's 1 ns step, so PGOOD never
    // changes in the time step of a clock edge.
    initial begin
        #0.5;
        forever begin
            clk = clock_running;
            #(Period / 2) clk = 1'b0;
            #(Period / 2);
        end
    end

    // sink the load, letting go below 0.2 V as on the transistor bench
    always @(vout) iload = vout > 0.2 ? LoadCurrent : LoadCurrent * vout / 0.2;

    // count the sequencer's clock edges, CLK gated by EN as in the macro
    wire clock_gated = clk & en;
    integer edges = 0;
    always @(posedge clock_gated) edges++;

    // count the clock edges that reach the sequencer's flops
    integer flop_edges = 0;
    always @(posedge dut.sequencer.clock_gated) flop_edges++;

    // record every output and PGOOD transition
    integer discharge_rises = 0, discharge_falls = 0, drive_rises = 0, drive_falls = 0;
    integer ready_rises = 0, ready_falls = 0, pgood_rises = 0, pgood_falls = 0;
    integer unknown_outputs = 0;
    integer discharge_fell_edge, drive_rose_edge, ready_rose_edge, ready_fell_edge, pgood_rose_edge, pgood_fell_edge;
    real discharge_fell_time, drive_rose_time, ready_rose_time, ready_fell_time, pgood_rose_time, pgood_fell_time;

    always @(discharge)
        case (discharge)
            1'b0: begin
                discharge_falls++;
                discharge_fell_edge = edges;
                discharge_fell_time = $realtime;
            end
            1'b1: discharge_rises++;
            default: unknown_outputs++;
        endcase

    always @(drive_en)
        case (drive_en)
            1'b1: begin
                drive_rises++;
                drive_rose_edge = edges;
                drive_rose_time = $realtime;
            end
            1'b0: drive_falls++;
            default: unknown_outputs++;
        endcase

    always @(ready)
        case (ready)
            1'b1: begin
                ready_rises++;
                ready_rose_edge = edges;
                ready_rose_time = $realtime;
            end
            1'b0: begin
                ready_falls++;
                ready_fell_edge = edges;
                ready_fell_time = $realtime;
            end
            default: unknown_outputs++;
        endcase

    always @(pgood)
        case (pgood)
            1'b1: begin
                pgood_rises++;
                pgood_rose_edge = edges;
                pgood_rose_time = $realtime;
            end
            1'b0: begin
                pgood_falls++;
                pgood_fell_edge = edges;
                pgood_fell_time = $realtime;
            end
            default: ;
        endcase

    task automatic check(input bit ok, input string message);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns in %s: %s", $realtime, case_name, message);
        end
    endtask

    function automatic bit regulated(input real volts);
        return volts > VoutNominal * (1.0 - Regulation) && volts < VoutNominal * (1.0 + Regulation);
    endfunction

    // check the outputs of the off state
    task automatic check_off(input string when);
        check(discharge === 1'b1, $sformatf("DISCHARGE is %b %s, expected 1", discharge, when));
        check(drive_en === 1'b0, $sformatf("DRIVE_EN is %b %s, expected 0", drive_en, when));
        check(ready === 1'b0, $sformatf("READY is %b %s, expected 0", ready, when));
    endtask

    // raise EN at a phase after a rising clock edge
    // EN is driven with a nonblocking assignment, so at a phase of 0 or 10 ns
    // the clock edge comes first and the gated clock is free of races.
    task automatic raise_en(input real phase, output integer base_edge, output real base_time);
        @(posedge clk);
        #(phase);
        base_edge = edges;
        base_time = $realtime;
        en <= 1'b1;
        #0.001;
    endtask

    // drop EN at a phase after a rising clock edge and check the outputs at once
    task automatic drop_en(input real phase);
        @(posedge clk);
        #(phase);
        en <= 1'b0;
        #0.001;
        check_off("1 ps after EN fell");
    endtask

    // wait for READY, at most a limit
    task automatic wait_ready(input real limit);
        real start;
        start = $realtime;
        while (ready !== 1'b1 && $realtime - start < limit) #1;
    endtask

    // wait for PGOOD, at most a limit
    task automatic wait_pgood(input real limit);
        real start;
        start = $realtime;
        while (pgood !== 1'b1 && $realtime - start < limit) #1;
        check(pgood === 1'b1, $sformatf("PGOOD did not rise within %0.1f us", limit / 1000.0));
    endtask

    // check the release of the discharge and the drivers after EN rose
    task automatic check_release(input integer base_edge, input real base_time);
        check(discharge_falls == 1,
              $sformatf("DISCHARGE fell %0d times after EN rose, expected once", discharge_falls));
        check(discharge_fell_edge - base_edge == ReleaseEdge,
              $sformatf("DISCHARGE fell on clock %0d after EN rose, expected %0d (synchroniser, then start)",
                        discharge_fell_edge - base_edge, ReleaseEdge));
        check(discharge_fell_time - base_time <= ReleaseEdge * Period,
              $sformatf("DISCHARGE fell %0.1f ns after EN rose, more than %0d clocks",
                        discharge_fell_time - base_time, ReleaseEdge));
        check(drive_rises == 1, $sformatf("DRIVE_EN rose %0d times after EN rose, expected once", drive_rises));
        check(drive_rose_edge - base_edge == DriveEdge,
              $sformatf("DRIVE_EN rose on clock %0d after EN rose, expected %0d (%0d in start)",
                        drive_rose_edge - base_edge, DriveEdge, StartClocks));
        check(drive_rose_time > discharge_fell_time,
              "DRIVE_EN rose no later than the discharge was released");
    endtask

    // check READY against the last rise of PGOOD
    task automatic check_ready_after_pgood(input string what);
        check(ready === 1'b1, $sformatf("READY is %b %0.1f ns after %s, expected 1", ready,
                                        $realtime - pgood_rose_time, what));
        check(ready_rose_edge - pgood_rose_edge == ReadyEdge,
              $sformatf("READY rose on clock %0d after %s, expected %0d (%0d of PGOOD after the synchroniser)",
                        ready_rose_edge - pgood_rose_edge, what, ReadyEdge, GoodClocks));
        check(pgood === 1'b1 && pgood_rose_time < ready_rose_time,
              $sformatf("PGOOD did not hold high from %s to READY", what));
    endtask

    task automatic clear_counts;
        discharge_rises = 0;
        discharge_falls = 0;
        drive_rises = 0;
        drive_falls = 0;
        ready_rises = 0;
        ready_falls = 0;
        pgood_rises = 0;
        pgood_falls = 0;
    endtask

    // wake from EN to READY with the model's own PGOOD
    task automatic wake(input real phase, input bit from_discharged);
        integer base_edge;
        real base_time;

        if (from_discharged)
            check(vout < Discharged, $sformatf("VOUT is %0.3f V before EN rose, not discharged", vout));
        check_off("before EN rose");

        clear_counts();
        raise_en(phase, base_edge, base_time);
        wait_ready(WakeLimit);
        check(ready === 1'b1, $sformatf("READY did not rise within %0.1f us of EN", WakeLimit / 1000.0));
        if (ready !== 1'b1) return;

        check_release(base_edge, base_time);
        check(pgood_rises == 1, $sformatf("PGOOD rose %0d times during the wake-up, expected once", pgood_rises));
        check(pgood_rose_time > drive_rose_time, "PGOOD rose before the drivers started");
        check_ready_after_pgood("PGOOD rose");
        check(ready_rises == 1 && discharge_rises == 0 && drive_falls == 0,
              "an output went back during the wake-up");
        check(regulated(vout), $sformatf("VOUT is %0.4f V at READY, outside %0.1f V within %0.0f percent",
                                         vout, VoutNominal, Regulation * 100.0));

        // check that the flops' clock stops while READY holds
        flop_edges = 0;
        repeat (10) @(posedge clk);
        check(ready === 1'b1 && flop_edges == 0,
              $sformatf("the sequencer's flops saw %0d clock edges in 10 clocks of READY, expected none", flop_edges));

        $display("%s: discharge released %0.1f ns and drivers %0.1f ns after EN, READY at %0.3f us, VOUT %0.4f V",
                 case_name, discharge_fell_time - base_time, drive_rose_time - base_time,
                 (ready_rose_time - base_time) / 1000.0, vout);
    endtask

    // drop EN from READY and check the discharge
    task automatic shut_down(input real phase);
        real start, below;

        drop_en(phase);
        clear_counts();
        start = $realtime;
        below = -1.0;
        while ($realtime - start < DischargeTime) begin
            if (below < 0.0 && vout < Discharged) below = $realtime - start;
            #1;
        end
        check(below >= 0.0, $sformatf("VOUT is %0.3f V %0.1f us after EN fell, not below %0.1f V",
                                      vout, DischargeTime / 1000.0, Discharged));
        check(below < 0.0 || vout < Discharged, $sformatf("VOUT rose again to %0.3f V after the discharge", vout));
        check(drive_rises == 0 && ready_rises == 0 && discharge_falls == 0,
              "an output left the off state while EN was low");
        check_off("1 us after EN fell");
        check(pgood === 1'b0, "PGOOD is high with EN low");
        if (below >= 0.0) $display("%s: VOUT below %0.1f V %0.1f ns after EN fell", case_name, Discharged, below);
    endtask

    // hold EN low until the output is fully discharged
    task automatic settle_off;
        repeat (50) @(posedge clk);
    endtask

    task automatic wake_at_phases;
        real phases[6] = '{0.0, 3.0, 7.0, 10.0, 13.0, 19.0};
        foreach (phases[i]) begin
            case_name = $sformatf("wake at %0.0f ns after a clock edge", phases[i]);
            wake(phases[i], 1'b1);
            shut_down(phases[5 - i]);
            settle_off();
        end
    endtask

    // drop EN in the middle of a wake-up, then wake again
    task automatic interrupted_wake(input string where, input integer clocks, input bit after_pgood,
                                    input bit pumping);
        integer base_edge;
        real base_time;

        case_name = $sformatf("EN dropped %s", where);
        check(vout < Discharged, $sformatf("VOUT is %0.3f V before EN rose, not discharged", vout));
        clear_counts();
        raise_en(7.0, base_edge, base_time);
        if (after_pgood) wait_pgood(WakeLimit);
        repeat (clocks) @(posedge clk);
        $display("%s: dropping EN with DISCHARGE %b, DRIVE_EN %b, PGOOD %b, VOUT %0.3f V",
                 case_name, discharge, drive_en, pgood, vout);
        check(discharge === 1'b0 && drive_en === pumping && pgood === after_pgood && ready === 1'b0,
              $sformatf("the outputs and PGOOD show that EN was not dropped %s", where));
        drop_en(5.0);
        repeat (3) begin
            @(posedge clk);
            #1 check_off("with EN low after the interrupted wake-up");
        end

        case_name = $sformatf("wake after EN dropped %s", where);
        wake(13.0, 1'b0);
        shut_down(3.0);
        settle_off();
    endtask

    // pulse PGOOD for a number of clocks, from mid-cycle
    task automatic pgood_pulse(input logic level, input integer clocks);
        @(negedge clk);
        force_pgood(level);
        repeat (clocks) @(negedge clk);
        force_pgood(!level);
    endtask

    // A force can't name an automatic variable, so each level has its own.
    task force_pgood(input logic level);
        if (level) force dut.pgood = 1'b1;
        else force dut.pgood = 1'b0;
    endtask

    // glitch PGOOD for less than the count while pumping
    // The model's PGOOD follows VOUT through a 700 ns filter and hysteresis, so
    // it can't give pulses of a few clocks. The bench forces the model's PGOOD
    // to place them, and releases it afterwards to the comparator.
    task automatic pgood_glitches;
        integer base_edge;
        real base_time;
        integer widths[5] = '{1, 2, 5, 8, GoodClocks - 1};
        integer pulse_rises;

        case_name = "PGOOD glitches in pump";
        force dut.pgood = 1'b0;
        clear_counts();
        raise_en(3.0, base_edge, base_time);
        #3000;
        check_release(base_edge, base_time);
        check(regulated(vout), $sformatf("VOUT is %0.4f V with PGOOD held low, outside regulation", vout));
        check(ready === 1'b0, "READY rose with PGOOD held low");

        foreach (widths[i]) begin
            pgood_pulse(1'b1, widths[i]);
            repeat (GoodClocks + 4) @(posedge clk);
            check(ready_rises == 0, $sformatf("READY rose after a PGOOD pulse of %0d clocks", widths[i]));
        end

        // two pulses that sum past the count, split by one low clock
        pgood_pulse(1'b1, GoodClocks - 4);
        pgood_pulse(1'b0, 1);
        repeat (GoodClocks - 4) @(negedge clk);
        force dut.pgood = 1'b0;
        repeat (GoodClocks + 4) @(posedge clk);
        check(ready_rises == 0, "READY rose after two PGOOD pulses split by one low clock");

        // hand PGOOD back to the comparator
        pulse_rises = ready_rises;
        @(negedge clk);
        release dut.pgood;
        wait_ready(2000.0);
        check_ready_after_pgood("PGOOD was released to the comparator");
        $display("%s: READY rose %0d times in pulses of up to %0d clocks, then on clock %0d of PGOOD",
                 case_name, pulse_rises, GoodClocks - 1, ready_rose_edge - pgood_rose_edge);
    endtask

    // take PGOOD away while READY, then give it back
    task automatic pgood_lost(input integer clocks);
        if (clocks == 1) case_name = "PGOOD lost for 1 clock while READY";
        else case_name = $sformatf("PGOOD lost for %0d clocks while READY", clocks);
        clear_counts();
        pgood_pulse(1'b0, clocks);
        #1 wait_ready(2000.0);
        check(ready_falls == 1, $sformatf("READY fell %0d times, expected once", ready_falls));
        check(ready_fell_edge == pgood_fell_edge && ready_fell_time - pgood_fell_time <= ReadyDropTime,
              $sformatf("READY fell %0.1f ns and %0d clocks after PGOOD, expected within %0.1f ns and no clock",
                        ready_fell_time - pgood_fell_time, ready_fell_edge - pgood_fell_edge, ReadyDropTime));
        check_ready_after_pgood("PGOOD returned");
        check(drive_falls == 0 && discharge_rises == 0, "the drivers stopped or the discharge closed with EN high");
        release dut.pgood;
        repeat (GoodClocks + 4) @(posedge clk);
        check(ready === 1'b1 && ready_rises == 1, "READY moved after PGOOD was released to the comparator");
        $display("%s: READY fell %0.1f ns after PGOOD and returned on clock %0d of PGOOD",
                 case_name, ready_fell_time - pgood_fell_time, ready_rose_edge - pgood_rose_edge);
    endtask

    // stop CLK while READY, take PGOOD away and give it back, then restart CLK
    task automatic clock_lost;
        integer stopped_edges;

        case_name = "PGOOD lost with CLK stopped while READY";
        check(ready === 1'b1, "READY is low before CLK stops");
        clear_counts();
        @(negedge clk);
        clock_running = 1'b0;
        #(2.0 * Period);
        stopped_edges = edges;

        force_pgood(1'b0);
        #(ReadyDropTime);
        check(ready === 1'b0 && ready_falls == 1,
              $sformatf("READY is %b %0.1f ns after PGOOD fell with CLK stopped, expected 0", ready, ReadyDropTime));
        #(20.0 * Period);
        release dut.pgood;
        #(20.0 * Period);
        check(pgood === 1'b1, "PGOOD did not return to the comparator's high level");
        check(ready === 1'b0 && ready_rises == 0, "READY rose again with CLK stopped");
        check(edges == stopped_edges, $sformatf("the sequencer saw %0d clock edges while CLK was stopped",
                                                edges - stopped_edges));
        check(drive_falls == 0 && discharge_rises == 0, "the drivers stopped or the discharge closed with EN high");

        // PGOOD rose while the synchroniser was frozen with PGOOD high in it, so
        // the count starts on the first clock: one clock to leave READY, then 16.
        clock_running = 1'b1;
        wait_ready(2000.0);
        check(ready === 1'b1 && ready_rises == 1, "READY did not return once after CLK restarted");
        check(ready_rose_edge - stopped_edges == GoodClocks + 1,
              $sformatf("READY rose on clock %0d after CLK restarted, expected %0d (one to leave READY, then %0d)",
                        ready_rose_edge - stopped_edges, GoodClocks + 1, GoodClocks));
        $display("%s: READY fell %0.1f ns after PGOOD and returned on clock %0d after CLK restarted",
                 case_name, ready_fell_time - pgood_fell_time, ready_rose_edge - stopped_edges);
    endtask

    task automatic report;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
    endtask

    // end a hung run as a failure
    initial begin
        #(Watchdog);
        check(1'b0, $sformatf("watchdog: the bench did not finish within %0.0f us", Watchdog / 1000.0));
        report();
        $finish;
    end

    initial begin
        // EN goes from unknown to low at time zero, a falling edge that clears
        // the flops as the level does in silicon. The reset test covers EN low
        // with no edge at all.
        en <= 1'b0;
        repeat (10) @(posedge clk);
        check_off("at power-up with EN low");
        unknown_outputs = 0;

        $display("waking at six clock phases");
        wake_at_phases();

        $display("dropping EN in the middle of the wake-up");
        interrupted_wake("in start", ReleaseEdge, 1'b0, 1'b0);
        interrupted_wake("while VOUT ramps", 20, 1'b0, 1'b1);
        interrupted_wake("after PGOOD rose", GoodClocks / 2, 1'b1, 1'b1);

        $display("glitching PGOOD and taking it away");
        pgood_glitches();
        pgood_lost(4);
        pgood_lost(1);
        clock_lost();
        case_name = "disable after PGOOD was taken away";
        shut_down(11.0);

        case_name = "whole run";
        check(unknown_outputs == 0, $sformatf("an output was unknown %0d times after power-up", unknown_outputs));
        report();
        $finish;
    end

endmodule
