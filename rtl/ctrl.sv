// ----------------------------------------------------------------------------
// ctrl.sv   mode, enable and trim decode of the biquad
// ----------------------------------------------------------------------------

`default_nettype none

module ctrl (
    input  wire logic       en,
    input  wire logic       mode,
    input  wire logic [4:0] trim,
    output logic            en_i,
    output logic            en_b,
    output logic            full,
    output logic            full_b,
    output logic      [4:0] t
);

    // A disabled filter rests in low-power mode
    assign full   = en & mode;
    assign full_b = ~full;

    assign en_i   = en;
    assign en_b   = ~en;

    // Two's-complement code k switches in 15 - k trim units, so the pins low
    // leave each capacitor array at its untrimmed centre of 48 units
    assign t      = {trim[4], ~trim[3:0]};

endmodule

`default_nettype wire
