// Four wake-up sequencers for one co-simulation
`timescale 1ns / 1ps

// Icarus runs once in an ngspice process, so a bench with four macros
// co-simulates their sequencers through this one module.
module hemp_seq_x4 (
    input  logic clk0, en0, pgood0,
    input  logic clk1, en1, pgood1,
    input  logic clk2, en2, pgood2,
    input  logic clk3, en3, pgood3,
    output logic discharge0, drive_en0, ready0,
    output logic discharge1, drive_en1, ready1,
    output logic discharge2, drive_en2, ready2,
    output logic discharge3, drive_en3, ready3
);

    hemp_seq seq0 (.clk(clk0), .en(en0), .pgood(pgood0), .discharge(discharge0), .drive_en(drive_en0), .ready(ready0));
    hemp_seq seq1 (.clk(clk1), .en(en1), .pgood(pgood1), .discharge(discharge1), .drive_en(drive_en1), .ready(ready1));
    hemp_seq seq2 (.clk(clk2), .en(en2), .pgood(pgood2), .discharge(discharge2), .drive_en(drive_en2), .ready(ready2));
    hemp_seq seq3 (.clk(clk3), .en(en3), .pgood(pgood3), .discharge(discharge3), .drive_en(drive_en3), .ready(ready3));

endmodule
