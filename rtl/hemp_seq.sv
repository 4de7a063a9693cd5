// HEMP wake-up sequencer
`timescale 1ns / 1ps

module hemp_seq (
    input  logic clk,
    input  logic en,
    input  logic pgood,
    output logic discharge,
    output logic drive_en,
    output logic ready
);

    // The outputs are decoded from the state register, so the code is a Gray
    // sequence: every step flips one bit and no decoded output can glitch.
    typedef enum logic [1:0] {
        OFF   = 2'b00,
        START = 2'b01,
        PUMP  = 2'b11,
        READY = 2'b10
    } state_t;

    localparam int StartClocks = 2;
    localparam int GoodClocks = 16;

    state_t state;
    logic clock_enable;
    logic clock_gated;
    logic [1:0] en_sync;
    logic [1:0] pgood_sync;
    logic [4:0] count;
    logic ready_flag;
    logic ready_clear_n;

    // Stop the flops' clock in the ready state
    // Nothing changes there until PGOOD or EN falls, and both act through
    // asynchronous clears, which also reopen the gate. An enable that reopens
    // it right at a CLK edge can shorten one pulse, and then only the Gray
    // state bit and the first PGOOD synchroniser flop see a changing input.
    assign clock_enable = !(state == READY && ready_flag);

    hemp_clock_gate clock_gate (.clk(clk), .enable(clock_enable), .clk_gated(clock_gated));

    // synchronise EN and PGOOD
    always_ff @(posedge clock_gated or negedge en) begin
        if (!en) begin
            en_sync <= 2'b00;
            pgood_sync <= 2'b00;
        end else begin
            en_sync <= {en_sync[0], 1'b1};
            pgood_sync <= {pgood_sync[0], pgood};
        end
    end

    // step through the wake-up
    always_ff @(posedge clock_gated or negedge en) begin
        if (!en) begin
            state <= OFF;
            count <= '0;
        end else begin
            case (state)
                OFF: begin
                    count <= '0;
                    if (en_sync[1]) state <= START;
                end
                START: begin
                    if (count == 5'(StartClocks - 1)) begin
                        state <= PUMP;
                        count <= '0;
                    end else begin
                        count <= count + 5'd1;
                    end
                end
                PUMP: begin
                    if (!pgood_sync[1]) begin
                        count <= '0;
                    end else if (count == 5'(GoodClocks - 1)) begin
                        state <= READY;
                        count <= '0;
                    end else begin
                        count <= count + 5'd1;
                    end
                end
                READY: begin
                    count <= '0;
                    if (!pgood_sync[1] || !ready_flag) state <= PUMP;
                end
                default: state <= OFF;
            endcase
        end
    end

    // READY flag, cleared by PGOOD low without a clock
    // With CLK lost the pump stops and VOUT falls, but the state register
    // would hold READY. The flag is cleared by the level of PGOOD, so READY
    // falls with PGOOD, and it is set only as the count enters READY, so a
    // PGOOD drop always costs a whole new count.
    assign ready_clear_n = en && pgood;

    always_ff @(posedge clock_gated or negedge ready_clear_n) begin
        if (!ready_clear_n)
            ready_flag <= 1'b0;
        else if (state == PUMP && pgood_sync[1] && count == 5'(GoodClocks - 1))
            ready_flag <= 1'b1;
    end

    // Decode outputs, gated by the level of EN. The clear above acts on a
    // level in silicon but only on an edge in simulation, so gating keeps the
    // outputs known while EN is low from power-up, and the discharge switch
    // closes and the drivers stop within a gate delay of EN falling.
    assign discharge = !en || state == OFF;
    assign drive_en = en && state[1];
    assign ready = en && state == READY && ready_flag;

endmodule

// Clock gate
// Synthesis takes the kit's integrated clock gate, whose latch and AND sit in
// one cell. The latch is open while CLK is low, so the enable reaches the
// gated clock only at the next rising edge.
module hemp_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(clk_gated));
`else
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched <= enable;
    end

    assign clk_gated = clk & enable_latched;
`endif

endmodule
