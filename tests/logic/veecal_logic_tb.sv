// Self-checking testbench of veecal_logic, for the RTL and the synthesised netlist.
`timescale 1ns / 1ps

module veecal_logic_tb;

    localparam int N_BYPASS = 4;
    localparam realtime T = 31.25;      // REF period at 32 MHz
    localparam realtime SETTLE = 5.0;   // covers a few unit cell delays in the netlist run
    localparam realtime STEP = 0.1;
    localparam int SEARCH_LIMIT = 256;  // REF cycles from the request to DONE

    // The ring model runs at 2.0 GHz at code 0 and 0.87% more a code, so the search must land on 25
    // (2.435 GHz, 266.3 counts) whatever the phase of DIV_OUT.
    localparam real RING_ZERO_GHZ = 2.0;
    localparam real RING_STEP = 0.0087;
    localparam logic [5:0] TARGET_CODE = 6'd25;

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

    // RING MODEL
    // DIV_OUT follows the code on dac at once, and stops low in sleep or while the ring is dead.
    bit ring_on = 1'b0;
    bit ring_dead = 1'b0;

    initial forever
        if (!ring_on || ring_dead || PD !== 1'b0 || $isunknown(dac)) begin
            DIV_OUT = 1'b0;
            @(ring_on or ring_dead or PD or dac);
        end else begin
            #(8.0 / (RING_ZERO_GHZ * (1.0 + RING_STEP * dac)));
            if (PD === 1'b0 && !ring_dead)
                DIV_OUT = !DIV_OUT;
        end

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

    // Waits for DONE, counting REF edges from the call. BAND must hold its code until the cycle in which
    // the result is written, the one before DONE, and bypass must stay high once the search has started.
    task automatic await_search(input logic [5:0] held, input string label, output int cycles);
        bit band_held, bypass_held, band_before;
        int codes;
        logic [5:0] last_dac;
        cycles = 0;
        band_held = 1'b1;
        bypass_held = 1'b1;
        band_before = 1'b1;
        codes = 0;
        last_dac = dac;
        while (DONE !== 1'b1 && cycles <= SEARCH_LIMIT + 8) begin
            @(posedge REF);
            cycles++;
            #(SETTLE);
            if (DONE !== 1'b1) begin
                band_held &= band_before;
                band_before = BAND === held;
                if (cycles > 4)
                    bypass_held &= bypass === 1'b1;
            end
            if (dac !== last_dac)
                codes++;
            last_dac = dac;
        end
        check(cycles <= SEARCH_LIMIT, $sformatf("%s: DONE after %0d REF cycles", label, cycles));
        check(band_held, $sformatf("%s: BAND held at %0d until DONE", label, held));
        check(bypass_held, $sformatf("%s: bypass held through the search", label));
        check(codes >= 5, $sformatf("%s: %0d trial codes on dac", label, codes));
    endtask

    task automatic check_result(input logic [5:0] code, input bit fault, input string label);
        #(SETTLE);
        check(BAND === code && DONE === 1'b1 && FAULT === fault,
              $sformatf("%s: BAND %0d, DONE %b, FAULT %b, expected %0d, 1, %b", label, BAND, DONE, FAULT,
                        code, fault));
    endtask

    task automatic pulse_load(input logic [5:0] code, input realtime width);
        BAND_IN = code;
        #(T / 4);
        BAND_LOAD = 1'b1;
        #(width);
        BAND_LOAD = 1'b0;
        #(T / 4);
    endtask

    task automatic pulse_cal();
        CAL = 1'b1;
        #(T);
        CAL = 1'b0;
    endtask

    // INVARIANTS
    // Sampled every nanosecond once the inputs they depend on have been stable for SETTLE.
    realtime pd_changed = 0;
    realtime band_changed = 0;
    realtime bypass_changed = 0;
    realtime done_changed = 0;
    bit fault_expected = 1'b0;
    string invariant_labels[5] = '{"FAULT only where expected", "sleep and sleep_b follow PD",
                                   "dac off and bypass on in sleep", "dac equals BAND awake after DONE",
                                   "bypass_b is the complement of bypass"};
    int invariant_errors[5] = '{0, 0, 0, 0, 0};
    int gated_edges_asleep = 0;
    int gated_edges_awake = 0;

    always @(PD) pd_changed = $realtime;
    always @(BAND) band_changed = $realtime;
    always @(DONE) done_changed = $realtime;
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

    // Sampled off the bench's own event times, after the other events of the same time step.
    initial #10.37 forever begin
        #1;
        #0;
        if (FAULT !== 1'b0 && !fault_expected)
            note(0);
        if ($realtime - pd_changed > SETTLE) begin
            if (sleep !== PD || sleep_b !== !PD)
                note(1);
            if (PD === 1'b1 && (dac !== 6'd0 || bypass !== 1'b1 || bypass_b !== 1'b0))
                note(2);
            if (PD === 1'b0 && DONE === 1'b1 && $realtime - band_changed > SETTLE
                    && $realtime - done_changed > 3 * T + SETTLE && dac !== BAND)
                note(3);
        end
        if ($realtime - bypass_changed > SETTLE && bypass_b !== !bypass)
            note(4);
    end

    // SEQUENCE
    realtime event_time, latency;
    int edges, cycles;

    // RST_N falls at 1 ns because an input that starts low gives the RTL flops no reset edge.
    initial begin
        BAND_IN = 6'd7;
        #1 RST_N = 1'b0;

        // Reset, then the search that reset requests
        #(3 * T);
        check(BAND === 6'd32 && dac === 6'd32, "reset: BAND and dac are 32");
        check(DONE === 1'b0, "reset: DONE low while the search is pending");
        check(bypass === 1'b1, "reset: bypass asserted in reset");
        ring_on = 1'b1;
        #0.3 RST_N = 1'b1;
        await_search(6'd32, "search after reset", cycles);
        check_result(TARGET_CODE, 1'b0, "search after reset");
        event_time = $realtime - SETTLE;
        check_bypass_window(event_time, N_BYPASS, N_BYPASS + 1, "after DONE");
        check(dac === TARGET_CODE, "search after reset: dac shows the result");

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
                check(DONE === 1'b1, "load awake: DONE stays high");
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
        #(T - SETTLE);
        CAL = 1'b0;
        await_search(6'd60, "CAL awake", cycles);
        check_result(TARGET_CODE, 1'b0, "CAL awake");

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
        repeat (40) @(posedge REF);
        check(DONE === 1'b1 && BAND === 6'd22 && dac === 6'd22, "CAL during BAND_LOAD: no search");

        // BAND_LOAD during a search
        pulse_cal();
        repeat (100) @(posedge REF);
        check(DONE === 1'b0 && BAND === 6'd22, "load during a search: search running");
        pulse_load(6'd50, 2 * T);
        #(SETTLE);
        check(DONE === 1'b1 && BAND === 6'd50, "load during a search: DONE and the loaded code at once");
        repeat (3) @(posedge REF);
        #(SETTLE);
        check(dac === 6'd50, "load during a search: dac shows the loaded code");
        repeat (200) @(posedge REF);
        check(DONE === 1'b1 && BAND === 6'd50 && dac === 6'd50, "load during a search: the search stays stopped");

        // Load in sleep, then wake
        #(0.4 * T);
        PD = 1'b1;
        #(SETTLE);
        check(sleep === 1'b1 && sleep_b === 1'b0 && dac === 6'd0 && bypass === 1'b1,
              "sleep: drivers switched, dac off, bypass on");
        #(5 * T);
        pulse_load(6'd18, 3 * T);
        check(BAND === 6'd18 && dac === 6'd0, "load in sleep: BAND taken, dac held off");
        check(DONE === 1'b1, "load in sleep: DONE high");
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
        check(BAND === 6'd18 && dac === 6'd0, "CAL in sleep: no search in sleep");
        PD = 1'b0;
        await_search(6'd18, "CAL in sleep", cycles);
        check_result(TARGET_CODE, 1'b0, "CAL in sleep");

        // PD during a search
        repeat (10) @(posedge REF);
        pulse_load(6'd40, 2 * T);
        repeat (10) @(posedge REF);
        pulse_cal();
        repeat (120) @(posedge REF);
        #(0.5 * T);
        PD = 1'b1;
        #(SETTLE);
        check(DONE === 1'b0 && BAND === 6'd40 && dac === 6'd0, "PD during a search: aborted, code kept");
        #(20 * T);
        check(DONE === 1'b0 && BAND === 6'd40, "PD during a search: still pending in sleep");
        PD = 1'b0;
        #(SETTLE);
        check(dac === 6'd40, "PD during a search: dac shows the kept code at wake");
        await_search(6'd40, "PD during a search, after the wake", cycles);
        check_result(TARGET_CODE, 1'b0, "PD during a search, after the wake");

        // Reset in sleep
        repeat (10) @(posedge REF);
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
        await_search(6'd32, "reset in sleep, after the wake", cycles);
        check_result(TARGET_CODE, 1'b0, "reset in sleep, after the wake");

        // Dead ring: FAULT, code kept
        repeat (10) @(posedge REF);
        pulse_load(6'd40, 2 * T);
        repeat (10) @(posedge REF);
        ring_dead = 1'b1;
        fault_expected = 1'b1;
        pulse_cal();
        cycles = 0;
        while (DONE !== 1'b1 && cycles < SEARCH_LIMIT) begin
            @(posedge REF);
            cycles++;
        end
        check(cycles <= 40, $sformatf("dead ring: DONE after %0d REF cycles", cycles));
        check_result(6'd40, 1'b1, "dead ring");
        ring_dead = 1'b0;
        repeat (10) @(posedge REF);
        pulse_cal();
        #(SETTLE);
        check(FAULT === 1'b0, "dead ring: FAULT drops with DONE at the next CAL");
        fault_expected = 1'b0;
        await_search(6'd40, "search after the dead ring", cycles);
        check_result(TARGET_CODE, 1'b0, "search after the dead ring");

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
        check(DONE === 1'b1 && BAND === TARGET_CODE, "wakes without a request start no search");

        // Summary of the invariants
        check(gated_edges_asleep == 0, $sformatf("gated REF toggled %0d times in sleep", gated_edges_asleep));
        check(gated_edges_awake > 100, "gated REF runs when awake");
        foreach (invariant_errors[index])
            check(invariant_errors[index] == 0,
                  $sformatf("%s, broken %0d times", invariant_labels[index], invariant_errors[index]));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // A bench that stops making progress ends here without its summary line, which counts as a failure.
    initial begin
        #(2_000_000);
        $display("FAIL at %0.2f ns: the bench ran past its time limit", $realtime);
        $finish;
    end

endmodule
