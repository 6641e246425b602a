// Always-on control logic of the veecal ring VCO macro.
module veecal_logic #(
    parameter int N_BYPASS = 4  // filter bypass after a code change or wake, in REF cycles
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
    logic sync_set_n;  // low in reset and in sleep
    logic cal_clear_n;  // low in reset and while BAND_LOAD is high
    logic sleep_meta, sleep_sync;
    logic band_msb_n;
    logic reset_request, cal_request, pending;
    logic load_meta, load_seen;
    logic [COUNT_WIDTH-1:0] bypass_count;
    logic bypass_request, bypass_drive;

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
    // A PD edge can cut a REF pulse short. Every flop on ref_gated is either a synchroniser
    // stage or is reloaded on the edge that clears sleep_sync, so a runt pulse does no harm.
    assign sync_set_n = RST_N && !PD;

    always_ff @(posedge ref_gated or negedge sync_set_n)
        if (!sync_set_n) begin
            sleep_meta <= 1'b1;
            sleep_sync <= 1'b1;
        end else begin
            sleep_meta <= 1'b0;
            sleep_sync <= sleep_meta;
        end

    // BAND REGISTER
    // Transparent while BAND_LOAD is high, so a load works in sleep with REF stopped and
    // BAND follows BAND_IN at once when awake. The code is held from BAND_LOAD's fall.
    // Kit latches with their own reset are instantiated, because synthesis turns a
    // behavioural latch with reset into a plain latch with a D mux, which races at reset
    // release. Bit 5 resets to one, so it is stored inverted.
    for (genvar i = 0; i < 5; i++) begin : band_latch
        sky130_fd_sc_hd__dlrtp_1 latch (.D(BAND_IN[i]), .GATE(BAND_LOAD), .RESET_B(RST_N), .Q(BAND[i]));
    end

    sky130_fd_sc_hd__dlrbp_1 band_msb_latch (
        .D(!BAND_IN[5]), .GATE(BAND_LOAD), .RESET_B(RST_N), .Q(band_msb_n), .Q_N(BAND[5])
    );

    // SEARCH PENDING AND DONE
    // The band search is not built yet, so only BAND_LOAD clears the pending flag.
    always_ff @(posedge BAND_LOAD or negedge RST_N)
        if (!RST_N)
            reset_request <= 1'b1;
        else
            reset_request <= 1'b0;

    // CAL is taken on its own edge so that a request in sleep is kept. A CAL edge while
    // BAND_LOAD is high is dropped, because the load wins.
    assign cal_clear_n = RST_N && !BAND_LOAD;

    always_ff @(posedge CAL or negedge cal_clear_n)
        if (!cal_clear_n)
            cal_request <= 1'b0;
        else
            cal_request <= 1'b1;

    // Every clear of the pending flag also sets DONE, so DONE is simply its complement.
    assign pending = reset_request || cal_request;
    assign DONE = !pending;
    assign FAULT = 1'b0;

    // FILTER BYPASS
    // bypass rises with BAND_LOAD and holds until N_BYPASS + 1 to N_BYPASS + 2 REF cycles
    // after its fall. After PD falls (or RST_N rises) it holds through the two synchroniser
    // edges and N_BYPASS more, which is N_BYPASS + 0.5 to N_BYPASS + 2 REF cycles because a
    // release while REF is high gives a short first edge that may or may not be taken.
    // Awake, a BAND_LOAD pulse must last two REF cycles to be sure of reaching load_seen.
    always_ff @(posedge ref_gated or negedge RST_N)
        if (!RST_N) begin
            load_meta <= 1'b0;
            load_seen <= 1'b0;
            bypass_count <= '0;
        end else begin
            load_meta <= BAND_LOAD;
            load_seen <= load_meta;
            if (sleep_sync || load_seen)
                bypass_count <= COUNT_WIDTH'(N_BYPASS);
            else if (bypass_count != 0)
                bypass_count <= bypass_count - 1'b1;
        end

    assign bypass_request = BAND_LOAD || load_meta || load_seen || sleep_sync || bypass_count != 0;

    // OUTPUTS TO THE ANALOG
    // PD forces dac off and bypass on by itself. The filter taps and capacitors are parked
    // with their masters through the bypass path, which must stay closed from the release.
    sky130_fd_sc_hd__or2_2 bypass_gate (.A(PD), .B(bypass_request), .X(bypass_drive));
    sky130_fd_sc_hd__buf_4 bypass_driver (.A(bypass_drive), .X(bypass));
    sky130_fd_sc_hd__inv_4 bypass_b_driver (.A(bypass_drive), .Y(bypass_b));

    for (genvar i = 0; i < 6; i++) begin : dac_gate
        sky130_fd_sc_hd__and2b_2 gate (.A_N(PD), .B(BAND[i]), .X(dac[i]));
    end

endmodule
