// Self-checking testbench of veecal_logic, for the RTL and the synthesised netlist.
`timescale 1ns / 1ps

module veecal_logic_tb;

    localparam int N_BYPASS = 4;
    localparam realtime T = 31.25;      // REF period at 32 MHz
    localparam realtime SETTLE = 5.0;   // covers a few unit cell delays in the netlist run
    localparam realtime STEP = 0.1;

    logic       REF = 1'b0;
    logic       RST_N = 1'b1;
    logic       PD = 1'b0;
    logic       CAL = 1'b0;
    logic [5:0] BAND_IN = 6'd0;
    logic       BAND_LOAD = 1'b0;
    logic       DIV_OUT = 1'b0;
    logic [5:0] BAND;
    logic       DONE, FAULT, sleep, sleep_b, bypass, bypass_b;
    logic [5:0] dac;

    int passed = 0;
    int failed = 0;

    veecal_logic dut (.*);

    always #(T / 2) REF = !REF;
    always #7.3 DIV_OUT = !DIV_OUT;

    // CHECKS
    task automatic check(input bit condition, input string label);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.2f ns: %s", $realtime, label);
        end
    endtask

    task automatic wait_until_band(input logic [5:0] code, input realtime limit, output realtime latency);
        realtime start;
        start = $realtime;
        while ((BAND !== code || dac !== code) && $realtime - start < limit)
            #(STEP);
        latency = $realtime - start;
    endtask

    // bypass must be high SETTLE after the event and fall between low and high REF cycles after it.
    task automatic check_bypass_window(input realtime event_time, input real low, input real high,
                                       input string label);
        realtime width;
        #(SETTLE);
        check(bypass === 1'b1 && bypass_b === 1'b0, {label, ": bypass asserted"});
        while (bypass !== 1'b0 && $realtime - event_time < (high + 1.0) * T)
            #(STEP);
        width = ($realtime - event_time) / T;
        check(width >= low - SETTLE / T && width <= high + SETTLE / T,
              $sformatf("%s: bypass for %0.2f REF cycles, expected %0.1f to %0.1f", label, width, low, high));
    endtask

    task automatic pulse_load(input logic [5:0] code, input realtime width);
        BAND_IN = code;
        #(T / 4);
        BAND_LOAD = 1'b1;
        #(width);
        BAND_LOAD = 1'b0;
        #(T / 4);
    endtask

    // INVARIANTS
    // Sampled every nanosecond once the inputs they depend on have been stable for SETTLE.
    realtime pd_changed = 0;
    realtime band_changed = 0;
    realtime bypass_changed = 0;
    string invariant_labels[5] = '{"FAULT low", "sleep and sleep_b follow PD", "dac off and bypass on in sleep",
                                   "dac equals BAND awake", "bypass_b is the complement of bypass"};
    int invariant_errors[5] = '{0, 0, 0, 0, 0};
    int gated_edges_asleep = 0;
    int gated_edges_awake = 0;

    always @(PD) pd_changed = $realtime;
    always @(BAND) band_changed = $realtime;
    always @(bypass or bypass_b) bypass_changed = $realtime;

    always @(posedge dut.ref_gated)
        if (PD === 1'b1 && $realtime - pd_changed > SETTLE)
            gated_edges_asleep++;
        else if (PD === 1'b0)
            gated_edges_awake++;

    task automatic note(input int index);
        if (invariant_errors[index] == 0)
            $display("FAIL at %0.2f ns: %s", $realtime, invariant_labels[index]);
        invariant_errors[index]++;
    endtask

    always #1 begin
        if (FAULT !== 1'b0)
            note(0);
        if ($realtime - pd_changed > SETTLE) begin
            if (sleep !== PD || sleep_b !== !PD)
                note(1);
            if (PD === 1'b1 && (dac !== 6'd0 || bypass !== 1'b1 || bypass_b !== 1'b0))
                note(2);
            if (PD === 1'b0 && $realtime - band_changed > SETTLE && dac !== BAND)
                note(3);
        end
        if ($realtime - bypass_changed > SETTLE && bypass_b !== !bypass)
            note(4);
    end

    // SEQUENCE
    realtime event_time, latency;
    int edges;

    // RST_N falls at 1 ns because an input that starts low gives the RTL flops no reset edge.
    initial begin
        BAND_IN = 6'd7;
        #1 RST_N = 1'b0;

        // Reset
        #(3 * T);
        check(BAND === 6'd32 && dac === 6'd32, "reset: BAND and dac are 32");
        check(DONE === 1'b0, "reset: DONE low while the search is pending");
        check(bypass === 1'b1, "reset: bypass asserted in reset");
        #0.3 RST_N = 1'b1;
        event_time = $realtime;
        check_bypass_window(event_time, N_BYPASS + 0.5, N_BYPASS + 2, "reset release");
        check(BAND === 6'd32 && DONE === 1'b0, "reset: code and pending kept after release");

        // Load awake
        repeat (3) @(posedge REF);
        #(0.6 * T);
        BAND_IN = 6'd45;
        #(T / 4);
        BAND_LOAD = 1'b1;
        event_time = $realtime;
        fork
            begin
                wait_until_band(6'd45, 3 * T, latency);
                check(latency <= 3 * T, $sformatf("load awake: BAND and dac 45 after %0.1f ns", latency));
            end
            begin
                #(SETTLE);
                check(bypass === 1'b1, "load awake: bypass follows BAND_LOAD");
                check(DONE === 1'b1, "load awake: DONE set by BAND_LOAD");
            end
        join
        #(event_time + 2 * T - $realtime);
        BAND_LOAD = 1'b0;
        event_time = $realtime;
        check_bypass_window(event_time, N_BYPASS + 1, N_BYPASS + 2, "load awake, after BAND_LOAD falls");
        check(BAND === 6'd45 && dac === 6'd45 && DONE === 1'b1, "load awake: code held after the window");

        // Long load, code changed while BAND_LOAD is high
        repeat (4) @(posedge REF);
        BAND_IN = 6'd3;
        #(T / 4);
        BAND_LOAD = 1'b1;
        #(2 * T);
        check(BAND === 6'd3, "long load: BAND follows BAND_IN");
        BAND_IN = 6'd60;
        #(3 * T);
        check(BAND === 6'd60 && dac === 6'd60 && bypass === 1'b1, "long load: second code taken, bypass held");
        BAND_LOAD = 1'b0;
        event_time = $realtime;
        #(T / 2);
        BAND_IN = 6'd1;
        check_bypass_window(event_time, N_BYPASS + 1, N_BYPASS + 2, "long load, after BAND_LOAD falls");
        check(BAND === 6'd60, "long load: code held after BAND_LOAD falls");

        // CAL awake
        repeat (4) @(posedge REF);
        #(0.3 * T);
        CAL = 1'b1;
        #(SETTLE);
        check(DONE === 1'b0, "CAL awake: DONE cleared");
        check(BAND === 6'd60, "CAL awake: code kept");
        #(T);
        CAL = 1'b0;
        repeat (4) @(posedge REF);
        check(DONE === 1'b0, "CAL awake: search stays pending");
        pulse_load(6'd21, 2 * T);
        check(DONE === 1'b1 && BAND === 6'd21, "CAL awake: BAND_LOAD clears the request");

        // CAL while BAND_LOAD is high
        repeat (8) @(posedge REF);
        BAND_IN = 6'd22;
        BAND_LOAD = 1'b1;
        #(T);
        CAL = 1'b1;
        #(T);
        BAND_LOAD = 1'b0;
        #(T);
        CAL = 1'b0;
        #(SETTLE);
        check(DONE === 1'b1 && BAND === 6'd22, "CAL during BAND_LOAD: load wins");
        repeat (8) @(posedge REF);

        // Load in sleep, then wake
        #(0.4 * T);
        PD = 1'b1;
        #(SETTLE);
        check(sleep === 1'b1 && sleep_b === 1'b0 && dac === 6'd0 && bypass === 1'b1,
              "sleep: drivers switched, dac off, bypass on");
        #(5 * T);
        pulse_load(6'd18, 3 * T);
        check(BAND === 6'd18 && dac === 6'd0, "load in sleep: BAND taken, dac held off");
        check(DONE === 1'b1, "load in sleep: DONE set");
        #(4 * T);
        PD = 1'b0;
        event_time = $realtime;
        #(SETTLE);
        check(dac === 6'd18, "load in sleep: dac shows the loaded code at wake");
        check_bypass_window(event_time, N_BYPASS + 0.5, N_BYPASS + 2, "wake after load in sleep");

        // CAL in sleep
        repeat (10) @(posedge REF);
        #(0.7 * T);
        PD = 1'b1;
        #(3 * T);
        check(DONE === 1'b1, "CAL in sleep: DONE high before the request");
        CAL = 1'b1;
        #(SETTLE);
        check(DONE === 1'b0, "CAL in sleep: DONE cleared with REF gated");
        #(T);
        CAL = 1'b0;
        #(3 * T);
        PD = 1'b0;
        repeat (10) @(posedge REF);
        check(DONE === 1'b0 && BAND === 6'd18, "CAL in sleep: request and code kept after wake");
        pulse_load(6'd40, 2 * T);
        check(DONE === 1'b1 && BAND === 6'd40, "CAL in sleep: BAND_LOAD clears the request");
        repeat (10) @(posedge REF);

        // Reset in sleep
        #(0.2 * T);
        PD = 1'b1;
        #(3 * T);
        RST_N = 1'b0;
        #(SETTLE);
        check(BAND === 6'd32 && DONE === 1'b0 && dac === 6'd0, "reset in sleep: code 32, pending, dac off");
        #(2 * T);
        RST_N = 1'b1;
        #(3 * T);
        check(BAND === 6'd32 && DONE === 1'b0, "reset in sleep: state kept after RST_N rises");
        PD = 1'b0;
        event_time = $realtime;
        #(SETTLE);
        check(dac === 6'd32, "reset in sleep: dac 32 at wake");
        check_bypass_window(event_time, N_BYPASS + 0.5, N_BYPASS + 2, "wake after reset in sleep");

        // PD release at eight phases of REF
        // Released while REF is high, the gated clock rises at once and races the set release
        // of the synchroniser, so that edge may or may not count.
        for (int phase = 0; phase < 8; phase++) begin
            repeat (8) @(posedge REF);
            PD = 1'b1;
            repeat (4) @(posedge REF);
            #(phase * T / 8 + 0.3);
            PD = 1'b0;
            event_time = $realtime;
            edges = 0;
            fork
                check_bypass_window(event_time, N_BYPASS + 0.5, N_BYPASS + 2,
                                    $sformatf("release at phase %0d/8", phase));
                begin
                    while (dut.sleep_sync !== 1'b0 && $realtime - event_time < 4 * T) begin
                        @(posedge dut.ref_gated or negedge dut.sleep_sync);
                        if (dut.ref_gated === 1'b1 && dut.sleep_sync !== 1'b0)
                            edges++;
                    end
                    check(edges == 2 || (phase < 4 && edges == 3),
                          $sformatf("release at phase %0d/8: seen after %0d gated REF edges", phase, edges));
                end
            join
        end

        // Summary of the invariants
        check(gated_edges_asleep == 0, $sformatf("gated REF toggled %0d times in sleep", gated_edges_asleep));
        check(gated_edges_awake > 100, "gated REF runs when awake");
        foreach (invariant_errors[index])
            check(invariant_errors[index] == 0,
                  $sformatf("%s, broken %0d times", invariant_labels[index], invariant_errors[index]));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
