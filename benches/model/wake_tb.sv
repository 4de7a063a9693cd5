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
    parameter real ISTART = 90e-6;
    parameter real IBIAS = 40e-6;
    parameter real IDRIVE = 150e-6;
    parameter real IPUMP0 = 100e-6;
    parameter real PUMP_GAIN = 4.5;
    parameter real VDD = 1.8;
    parameter real VREF = 1.2;
    parameter real ILOAD = 100e-6;

    // EN rises at T_EN and stays high for T_ON; the run ends at T_END (ns)
    parameter integer T_EN = 200;
    parameter integer T_ON = 3600;
    parameter integer T_END = 4500;
    parameter integer TRACE = 1;

    logic clk = 1'b0;
    logic en = 1'b0;
    real vref = VREF;
    real iload;
    real vout, vpmp, idd;
    real charge = 0.0;
    logic pgood, discharge, drive_en, ready;
    integer trace;

    hemp_model #(
        .K(K), .ROUT(ROUT), .COUT(COUT),
        .DELAY(DELAY), .SLEW(SLEW), .TAU(TAU),
        .PGT_RISE(PGT_RISE), .PGT_FALL(PGT_FALL), .PG_TAU(PG_TAU),
        .ISTART(ISTART), .IBIAS(IBIAS), .IDRIVE(IDRIVE), .IPUMP0(IPUMP0), .PUMP_GAIN(PUMP_GAIN)
    ) dut (
        .clk(clk), .en(en), .vref(vref), .iload(iload),
        .vout(vout), .vpmp(vpmp), .idd(idd),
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

    // supply charge, summed each nanosecond
    always #1 charge = charge + idd * 1e-9;

    // EN pulse
    initial begin
        #(T_EN) en = 1'b1;
        #(T_ON) en = 1'b0;
    end

    // trace every 2 ns, then the supply charge
    initial begin
        iload = 0.0;
        if (TRACE) begin
            trace = $fopen("model_wake.txt", "w");
            $fwrite(trace, "time en vout vpmp pgood ready discharge drive_en idd\n");
            repeat (T_END / 2) begin
                #2 $fwrite(trace, "%e %e %e %e %e %e %e %e %e\n", $realtime * 1e-9, en ? VDD : 0.0, vout, vpmp,
                            pgood ? VDD : 0.0, ready ? VDD : 0.0, discharge ? VDD : 0.0, drive_en ? VDD : 0.0, idd);
            end
            $fclose(trace);
        end else begin
            #(T_END);
        end
        $display("supply_charge_c = %e", charge);
        $finish;
    end

endmodule
