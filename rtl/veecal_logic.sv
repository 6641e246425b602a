// Always-on control logic of the veecal ring VCO macro, with its band search.
module veecal_logic #(
    parameter int N_BYPASS = 4, // filter bypass after a code change or wake, in REF cycles
    parameter bit SEARCH = 1'b1 // 0 leaves the band search out
) (
    input  logic       REF,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       CAL,
    input  logic [5:0] BAND_IN,
    input  logic       BAND_LOAD,
    input  logic       DIV_OUT,
    output logic [5:0] BAND,
    output logic       DONE,
    output logic       FAULT,
    output logic       sleep,
    output logic       sleep_b,
    output logic       bypass,
    output logic       bypass_b,
    output logic [5:0] dac
);

    localparam int COUNT_WIDTH = $clog2(N_BYPASS + 1);

    logic ref_gated;
    logic sync_set_n;   // low in reset and in sleep
    logic load_clear_n; // low in reset and while BAND_LOAD is high
    logic sleep_meta, sleep_sync;
    logic load_meta, load_seen;
    logic [COUNT_WIDTH-1:0] bypass_count;
    logic bypass_request, bypass_drive;

    logic reset_served, cal_request, pending, request_clear, cal_clear_n;
    logic div_clock;
    logic active, finish, write, take_result, fault_found;
    logic search_active, search_finish, search_write, search_take, search_fault;
    logic [5:0] trial, band_d, code;
    logic band_gate, band_msb_n;

    // REF GATE
    // PD must force the very first cell on REF so that nothing toggles in sleep. The gate is
    // instantiated by name to keep synthesis from merging it into the logic behind it.
    sky130_fd_sc_hd__and2b_2 ref_gate (.A_N(PD), .B(REF), .X(ref_gated));

    // SLEEP DRIVERS
    // PD reaches the analog switches through these cells only, never through a flop.
    sky130_fd_sc_hd__buf_8 sleep_driver (.A(PD), .X(sleep));
    sky130_fd_sc_hd__inv_8 sleep_b_driver (.A(PD), .Y(sleep_b));

    // PD RELEASE SYNCHRONISER
    // Reset counts as a release, so the bypass window after reset comes from the same path.
    // A PD edge can cut a REF pulse short. Every flop on ref_gated is a synchroniser stage, is reset
    // by PD, or is reloaded before it is read again, so a runt pulse does no harm.
    assign sync_set_n = RST_N && !PD;
    assign load_clear_n = RST_N && !BAND_LOAD;

    always_ff @(posedge ref_gated or negedge sync_set_n)
        if (!sync_set_n) begin
            sleep_meta <= 1'b1;
            sleep_sync <= 1'b1;
        end else begin
            sleep_meta <= 1'b0;
            sleep_sync <= sleep_meta;
        end

    // SEARCH REQUEST
    // Reset and a CAL edge set the request, BAND_LOAD or the end of a search clears it, and PD leaves it
    // alone, so an aborted search starts again after the wake. The reset half is a kit latch with its own
    // reset, so that a BAND_LOAD held through the end of reset clears it as reset ends.
    assign request_clear = BAND_LOAD || finish;

    sky130_fd_sc_hd__dlrtp_1 reset_latch (.D(1'b1), .GATE(request_clear), .RESET_B(RST_N), .Q(reset_served));

    // CAL is taken on its own edge so that a request in sleep is kept. An edge while the request is
    // cleared is dropped: a load wins, and a search that ends takes it as its own.
    assign cal_clear_n = RST_N && !request_clear;

    always_ff @(posedge CAL or negedge cal_clear_n)
        if (!cal_clear_n)
            cal_request <= 1'b0;
        else
            cal_request <= 1'b1;

    assign pending = !reset_served || cal_request;
    assign DONE = !pending;
    assign FAULT = fault_found && DONE;

    // BAND_LOAD SYNCHRONISER
    // Awake, a BAND_LOAD pulse must last two REF cycles to be sure of reaching load_seen, which also
    // stops a running search.
    always_ff @(posedge ref_gated or negedge RST_N)
        if (!RST_N) begin
            load_meta <= 1'b0;
            load_seen <= 1'b0;
        end else begin
            load_meta <= BAND_LOAD;
            load_seen <= load_meta;
        end

    // BAND SEARCH
    // DIV_OUT clocks nothing outside a search. A runt pulse where active switches finds the count's
    // flops holding their reset values.
    sky130_fd_sc_hd__and2_1 div_gate (.A(DIV_OUT), .B(active), .X(div_clock));

    veecal_search search (
        .clock(ref_gated), .wake_n(sync_set_n), .load_clear_n, .load_seen, .pending, .div_clock,
        .active(search_active), .finish(search_finish), .write(search_write), .take_result(search_take),
        .fault_found(search_fault), .trial
    );

    // The whole-circuit decks that set their band with BAND_LOAD, where the search never runs, take the
    // netlist built with SEARCH = 0. Every kit cell adds to their simulation time, and these ties let
    // synthesis drop the search's.
    assign active = SEARCH && search_active;
    assign finish = SEARCH && search_finish;
    assign write = SEARCH && search_write;
    assign take_result = SEARCH && search_take;
    assign fault_found = SEARCH && search_fault;

    // BAND REGISTER
    // Transparent while BAND_LOAD is high, so a load works in sleep with REF stopped and BAND follows
    // BAND_IN at once when awake, and for one REF cycle when the search writes its result. The input
    // switches to the result as the gate opens and stays there until the next search starts, so it is
    // steady when the gate closes. Kit latches with their own reset are instantiated, because
    // synthesis turns a behavioural latch with reset into a plain latch with a D mux, which races at
    // reset release. Bit 5 resets to one, so it is stored inverted.
    assign band_gate = BAND_LOAD || write;
    assign band_d = take_result ? trial : BAND_IN;

    for (genvar i = 0; i < 5; i++) begin : band_latch
        sky130_fd_sc_hd__dlrtp_1 latch (.D(band_d[i]), .GATE(band_gate), .RESET_B(RST_N), .Q(BAND[i]));
    end

    sky130_fd_sc_hd__dlrbp_1 band_msb_latch (
        .D(!band_d[5]), .GATE(band_gate), .RESET_B(RST_N), .Q(band_msb_n), .Q_N(BAND[5])
    );

    // FILTER BYPASS
    // bypass holds through a search and rises with BAND_LOAD. It holds until N_BYPASS to N_BYPASS + 1 REF
    // cycles after DONE, N_BYPASS + 1 to N_BYPASS + 2 after BAND_LOAD's fall, and N_BYPASS + 0.5 to
    // N_BYPASS + 2 after PD falls or RST_N rises, because a release while REF is high gives a short first
    // edge that may or may not be taken.
    always_ff @(posedge ref_gated or negedge RST_N)
        if (!RST_N)
            bypass_count <= '0;
        else if (sleep_sync || load_seen || active)
            bypass_count <= COUNT_WIDTH'(N_BYPASS);
        else if (bypass_count != 0)
            bypass_count <= bypass_count - 1'b1;

    assign bypass_request = BAND_LOAD || load_meta || load_seen || sleep_sync || active || bypass_count != 0;

    // OUTPUTS TO THE ANALOG
    // PD forces dac off and bypass on by itself. The filter taps and capacitors are parked with their
    // masters through the bypass path, which must stay closed from the release.
    sky130_fd_sc_hd__or2_2 bypass_gate (.A(PD), .B(bypass_request), .X(bypass_drive));
    sky130_fd_sc_hd__buf_4 bypass_driver (.A(bypass_drive), .X(bypass));
    sky130_fd_sc_hd__inv_4 bypass_b_driver (.A(bypass_drive), .Y(bypass_b));

    assign code = active ? trial : BAND;

    for (genvar i = 0; i < 6; i++) begin : dac_gate
        sky130_fd_sc_hd__and2b_2 gate (.A_N(PD), .B(code[i]), .X(dac[i]));
    end

endmodule


// Band search: successive approximation over the six bits, then the nearer of the result and the code
// above it.
module veecal_search (
    input  logic       clock,
    input  logic       wake_n,        // low in reset and in sleep
    input  logic       load_clear_n,  // low in reset and while BAND_LOAD is high
    input  logic       load_seen,
    input  logic       pending,
    input  logic       div_clock,
    output logic       active,
    output logic       finish,
    output logic       write,
    output logic       take_result,
    output logic       fault_found,
    output logic [5:0] trial
);

    // Each trial waits for its step to settle, counts DIV_OUT over WINDOW cycles and decides HANDBACK
    // cycles after the window shuts. timer runs from 3 - wait, so the window is always 3 to 30.
    localparam int WINDOW = 28;
    localparam int HANDBACK = 3;
    localparam logic [5:0] OPEN = 6'd2;
    localparam logic [5:0] SHUT = OPEN + 6'(WINDOW);
    localparam logic [5:0] DECIDE = SHUT + 6'(HANDBACK);
    localparam logic [5:0] FIRST_START = 6'd0;  // 3 cycles: start-up from empty capacitors at code 32
    localparam logic [5:0] STEP_START = 6'd1;   // 2 cycles: steps of 2 to 32 codes
    localparam logic [5:0] LAST_START = 6'd2;   // 1 cycle: steps of one code
    localparam logic [5:0] NO_WINDOW = 6'd3;

    // A bit is kept while the count of both DIV_OUT edges is at most 266 (2.44 GHz gives 266.875).
    // rises starts at -134 and falls at 2 modulo 4, so that count - 267 comes out of them without an adder.
    localparam logic [8:0] RISES_START = -9'sd134;
    localparam logic [1:0] FALLS_START = 2'd2;

    logic request_meta, request_sync, start;
    logic counting, gate, comparing, neighbour;
    logic [5:0] timer, next_start;
    logic [5:0] position;   // one-hot bit on trial
    logic decide, last, keep, dead, upper;

    logic rise_meta, rise_sync, fall_meta, fall_sync;
    logic [8:0] rises;
    logic [1:0] falls, lead;
    logic [9:0] excess;
    logic [8:0] distance, low_distance, high_distance;
    logic low_kept;

    // REQUEST SYNCHRONISER
    // finish clears the request, and both stages drop it in the same cycle, so a search never starts
    // again on the request that it has just served.
    always_ff @(posedge clock or negedge wake_n)
        if (!wake_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
        end else begin
            request_meta <= pending && !finish;
            request_sync <= request_meta && !finish;
        end

    assign start = request_sync && !active && !finish && !load_seen;

    // SEQUENCE
    // The trial after the last decision holds the result and counts no more, which comparing and write
    // turn into the band register's new code.
    assign decide = counting && timer == DECIDE;
    assign last = neighbour || (position[0] && (keep || trial != 6'd1));
    assign next_start = last ? NO_WINDOW : position[1] || position[0] ? LAST_START : STEP_START;

    always_ff @(posedge clock or negedge wake_n)
        if (!wake_n) begin
            active <= 1'b0;
            counting <= 1'b0;
            gate <= 1'b0;
            comparing <= 1'b0;
            write <= 1'b0;
            finish <= 1'b0;
        end else begin
            active <= !load_seen && (start || (active && !write && !(decide && dead)));
            counting <= active && !load_seen && (timer == OPEN || (counting && !decide));
            gate <= active && !load_seen && (timer == OPEN || (gate && timer != SHUT));
            comparing <= active && !load_seen && decide && last && !dead;
            write <= active && !load_seen && comparing;
            finish <= active && !load_seen && (write || (decide && dead));
        end

    // A runt clock edge as PD rises may upset these and the trial registers below, which the next
    // search reloads before it reads them.
    always_ff @(posedge clock) begin
        timer <= !active ? FIRST_START : decide ? next_start : timer + 1'b1;
        if (start) begin
            position <= 6'b100000;
            neighbour <= 1'b0;
        end else if (decide) begin
            position <= position >> 1;
            neighbour <= position[0];
        end
    end

    // DIV_OUT EDGE COUNTS
    // The window crosses into each edge's domain through its own two flops, so the count is every edge
    // between the window's two REF edges.
    always_ff @(posedge div_clock or negedge active)
        if (!active) begin
            rise_meta <= 1'b0;
            rise_sync <= 1'b0;
        end else begin
            rise_meta <= gate;
            rise_sync <= rise_meta;
        end

    always_ff @(negedge div_clock or negedge active)
        if (!active) begin
            fall_meta <= 1'b0;
            fall_sync <= 1'b0;
        end else begin
            fall_meta <= gate;
            fall_sync <= fall_meta;
        end

    // The counts are held at their start values outside the window and its hand-back. The rising and
    // falling counts differ by at most one, so falls is kept modulo 4 only.
    always_ff @(posedge div_clock or negedge counting)
        if (!counting)
            rises <= RISES_START;
        else if (rise_sync)
            rises <= rises + 1'b1;

    always_ff @(negedge div_clock or negedge counting)
        if (!counting)
            falls <= FALLS_START;
        else if (fall_sync)
            falls <= falls + 1'b1;

    // COUNT AGAINST THE GOAL
    // The count is 2 rises + lead, where lead is the falling count less the rising one. The decision reads
    // the counts three REF cycles after the window shut, when the last edge has been counted for any
    // DIV_OUT above 22 MHz. A slower ring counts far under 266, and a count still moving there changes
    // only bits below the sign. With keep appended, distance orders counts by |count - 266.875|.
    assign lead = falls - rises[1:0];
    assign excess = {rises + 9'(lead == 2'd1), lead == 2'd0};
    assign keep = excess[9];
    assign distance = excess[8:0] ^ {9{keep}};
    assign dead = rises == RISES_START && falls == FALLS_START;

    // TRIALS
    // The last kept trial is the result so far and the last dropped one is the code above it, or the code
    // above 0 when the window on 0 follows. upper picks the code above when it is strictly nearer.
    assign upper = {high_distance, 1'b0} < {low_distance, low_kept} && trial != 6'd63;

    always_ff @(posedge clock)
        if (start) begin
            trial <= 6'd32;
        end else if (comparing) begin
            trial <= trial + 6'(upper);
        end else if (decide) begin
            if (!neighbour)
                trial <= (keep ? trial : trial & ~position) | position >> 1;
            if (keep || neighbour) begin
                low_distance <= distance;
                low_kept <= keep;
            end else begin
                high_distance <= distance;
            end
        end

    // RESULT
    // FAULT marks a result at code 63 more than one count slow, at code 0 more than one count fast, or a
    // window with no DIV_OUT edge, after which the code stays as it was.
    always_ff @(posedge clock or negedge load_clear_n)
        if (!load_clear_n) begin
            take_result <= 1'b0;
            fault_found <= 1'b0;
        end else if (start) begin
            take_result <= 1'b0;
        end else if (comparing && !load_seen) begin
            take_result <= 1'b1;
            fault_found <= low_distance != 0 && (trial == 6'd63 || (trial == 6'd0 && !upper && !low_kept));
        end else if (decide && dead && !load_seen) begin
            fault_found <= 1'b1;
        end

endmodule
