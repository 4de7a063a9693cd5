// HEMP sequencer reset test
`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real Period = 20.0;
    localparam int Clocks = 8;

    // Inputs get their values in their declarations, which raises no event,
    // so EN is low from time zero with no edge on the flops' clear.
    logic clk = 1'b0;
    logic en = 1'b0;
    logic pgood = 1'b0;

    logic gated_discharge, gated_drive_en, gated_ready;
    logic free_discharge, free_drive_en, free_ready;
    integer en_events = 0;
    integer unknown = 0;

    // sequencer on CLK gated by EN, as the clock generator feeds it
    wire clock_gated = clk & en;
    hemp_seq gated (
        .clk(clock_gated), .en(en), .pgood(pgood),
        .discharge(gated_discharge), .drive_en(gated_drive_en), .ready(gated_ready)
    );

    // sequencer on CLK itself
    hemp_seq free (
        .clk(clk), .en(en), .pgood(pgood),
        .discharge(free_discharge), .drive_en(free_drive_en), .ready(free_ready)
    );

    // 50 MHz clock
    initial begin
        #(Period / 4);
        forever begin
            clk = 1'b1;
            #(Period / 2) clk = 1'b0;
            #(Period / 2);
        end
    end

    // count every event on EN where the flops see it
    always @(en or gated.en or free.en) en_events++;

    function automatic integer count_unknown(input logic discharge, input logic drive_en, input logic ready);
        return $isunknown(discharge) + $isunknown(drive_en) + $isunknown(ready);
    endfunction

    initial begin
        $display("holding EN low from time zero for %0d clocks", Clocks);
        repeat (Clocks) @(posedge clk);
        #(Period / 4);

        // check the premise before the outputs
        // The gated sequencer gets neither a clock nor a clear, so its state
        // must still be unknown. The free one is clocked with EN low, and its
        // clear branch then sets the state, so only EN is watched there.
        $display("events on EN: %0d", en_events);
        $display("state of the gated sequencer: %b, of the free one: %b", gated.state, free.state);
        if (en_events != 0 || en !== 1'b0)
            $fatal(1, "premise broken: EN had %0d events and is %b, so an edge reached the clear", en_events, en);
        if (gated.state !== 2'bxx)
            $fatal(1, "premise broken: the gated sequencer's state is %b, not unknown", gated.state);

        // count the unknown outputs
        $display("gated clock: discharge %b, drive_en %b, ready %b", gated_discharge, gated_drive_en, gated_ready);
        $display("free clock: discharge %b, drive_en %b, ready %b", free_discharge, free_drive_en, free_ready);
        unknown = count_unknown(gated_discharge, gated_drive_en, gated_ready)
                + count_unknown(free_discharge, free_drive_en, free_ready);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
