// HEMP model wake-up bench
`timescale 1ns / 1ps

module wake_tb;

    parameter real K = 3.0;
    parameter real ROUT = 1.6e3;
    parameter real COUT = 62e-12;
    parameter real DELAY = 30e-9;
    parameter real SLEW = 4e6;
    parameter real TAU = 80e-9;
    parameter real PGT_RISE = 1.2;
    parameter real PGT_FALL = 1.15;
    parameter real PG_TAU = 700e-9;
    parameter real VDD = 1.8;
    parameter real VREF = 1.2;
    parameter real ILOAD = 100e-6;

    logic clk = 1'b0;
    logic en = 1'b0;
    real vref = VREF;
    real iload;
    real vout, vpmp;
    logic pgood, discharge, drive_en, ready;
    integer trace;

    hemp_model #(
        .K(K), .ROUT(ROUT), .COUT(COUT),
        .DELAY(DELAY), .SLEW(SLEW), .TAU(TAU),
        .PGT_RISE(PGT_RISE), .PGT_FALL(PGT_FALL), .PG_TAU(PG_TAU)
    ) dut (
        .clk(clk), .en(en), .vref(vref), .iload(iload),
        .vout(vout), .vpmp(vpmp),
        .pgood(pgood), .discharge(discharge), .drive_en(drive_en), .ready(ready)
    );

    // 50 MHz clock, first rising edge at 1 ns as on the transistor bench
    initial begin
        #1;
        forever begin
            clk = 1'b1;
            #10 clk = 1'b0;
            #10;
        end
    end

    // load sink that lets go below 0.2 V, as on the transistor bench
    always @(vout) iload = vout > 0.2 ? ILOAD : ILOAD * vout / 0.2;

    // EN high from 200 ns to 3.8 us; trace every 2 ns
    initial begin
        iload = 0.0;
        trace = $fopen("model_wake.txt", "w");
        $fwrite(trace, "time en vout vpmp pgood ready discharge drive_en\n");
        fork
            begin
                #200 en = 1'b1;
                #3600 en = 1'b0;
            end
            begin
                repeat (2250) begin
                    #2 $fwrite(trace, "%e %e %e %e %e %e %e %e\n", $realtime * 1e-9, en ? VDD : 0.0, vout, vpmp,
                                pgood ? VDD : 0.0, ready ? VDD : 0.0, discharge ? VDD : 0.0, drive_en ? VDD : 0.0);
                end
            end
        join
        $fclose(trace);
        $finish;
    end

endmodule
