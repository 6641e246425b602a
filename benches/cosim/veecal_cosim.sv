// The control logic with its pins gathered into one input and one output vector for d_cosim.
module veecal_cosim (
    input  logic [11:0] to_logic,   // REF RST_N PD CAL BAND_IN[5:0] BAND_LOAD DIV_OUT
    output logic [17:0] from_logic  // BAND[5:0] DONE FAULT sleep sleep_b bypass bypass_b dac[5:0]
);

    logic [5:0] band, dac;
    logic done, fault, sleep, sleep_b, bypass, bypass_b;

    veecal_logic logic_core (
        .REF(to_logic[11]), .RST_N(to_logic[10]), .PD(to_logic[9]), .CAL(to_logic[8]),
        .BAND_IN(to_logic[7:2]), .BAND_LOAD(to_logic[1]), .DIV_OUT(to_logic[0]),
        .BAND(band), .DONE(done), .FAULT(fault), .sleep, .sleep_b, .bypass, .bypass_b, .dac
    );

    assign from_logic = {band, done, fault, sleep, sleep_b, bypass, bypass_b, dac};

endmodule
