// Two wake-up sequencers for one co-simulation
`timescale 1ns / 1ps

// Icarus runs once in an ngspice process, so a bench with two macros
// co-simulates their sequencers through this one module.
module hemp_seq_x2 (
    input  logic clk0, en0, pgood0,
    input  logic clk1, en1, pgood1,
    output logic discharge0, drive_en0, ready0,
    output logic discharge1, drive_en1, ready1
);

    hemp_seq seq0 (.clk(clk0), .en(en0), .pgood(pgood0), .discharge(discharge0), .drive_en(drive_en0), .ready(ready0));
    hemp_seq seq1 (.clk(clk1), .en(en1), .pgood(pgood1), .discharge(discharge1), .drive_en(drive_en1), .ready(ready1));

endmodule
