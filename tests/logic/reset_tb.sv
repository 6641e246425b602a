// Reset test of veecal_logic: no output may be unknown once reset has been applied.
`timescale 1ns / 1ps

module reset_tb;

    localparam realtime REF_HALF = 15.625;

    logic       REF = 1'b0;
    logic       RST_N = 1'b1;
    logic       PD = 1'b0;
    logic       CAL = 1'b0;
    logic [5:0] BAND_IN = 6'd9;
    logic       BAND_LOAD = 1'b0;
    logic       DIV_OUT = 1'b0;
    logic [5:0] BAND;
    logic       DONE, FAULT, sleep, sleep_b, bypass, bypass_b;
    logic [5:0] dac;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    veecal_logic dut (.*);

    always #(REF_HALF) REF = !REF;

    // DIV_OUT runs at 150 MHz, so the search that reset requests ends on code 63 with FAULT. It stops
    // low in sleep, as the prescaler's clamp holds it.
    always #3.3 DIV_OUT = !DIV_OUT && !PD;

    // OUTPUT CHECK
    task automatic check_known(input string label);
        logic [25:0] outputs;
        int count;
        outputs = {BAND, DONE, FAULT, sleep, sleep_b, bypass, bypass_b, dac};
        count = 0;
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        if (count == 0) begin
            passed++;
        end else begin
            failed++;
            unknown_outputs = count > unknown_outputs ? count : unknown_outputs;
            $display("FAIL %s: %0d unknown outputs (%b)", label, count, outputs);
        end
    endtask

    // SEQUENCE
    // RST_N falls at 1 ns because an input that starts low gives the RTL flops no reset edge.
    initial begin
        #1 RST_N = 1'b0;
        #100 check_known("in reset, awake");

        RST_N = 1'b1;
        repeat (20) @(posedge REF);
        #1 check_known("after reset, awake");

        repeat (280) @(posedge REF);
        #1 check_known("after the search that reset requests");

        PD = 1'b1;
        #20 check_known("asleep after reset");

        RST_N = 1'b0;
        #20 check_known("in reset, asleep");

        RST_N = 1'b1;
        #50 check_known("after reset, asleep");

        PD = 1'b0;
        repeat (20) @(posedge REF);
        #1 check_known("awake after reset in sleep");

        repeat (280) @(posedge REF);
        #1 check_known("after the search that reset in sleep requests");

        $display("reset_unknowns = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
