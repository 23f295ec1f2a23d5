// Bandgap macro real-number model

`timescale 1ns / 1ps

module bandgap_model #(
    parameter real VREF_MID    = 0.600,
    parameter real TRIM_STEP   = 0.0016,
    parameter int  MID_CODE    = 32,
    parameter real VDD_WORKING = 1.6,
    parameter real POR_TRIP    = 1.18,
    parameter real POR_RELEASE = 1.24
) (
    input  real        VDD,
    input  real        VSS,
    input  real        VSUB,
    input  logic [5:0] TRIM,
    output real        VREF,
    output logic       POR_N
);

    // Follow the code above the working supply
    // An unknown code gives 0 V, so that no check of VREF can pass on it.
    always @* begin
        if (VDD - VSS < VDD_WORKING || $isunknown(TRIM))
            VREF = VSS;
        else
            VREF = VSS + VREF_MID + (int'(TRIM) - MID_CODE) * TRIM_STEP;
    end

    // Trip and release the power-on reset
    initial POR_N = 1'b0;

    always @(VDD or VSS) begin
        if (VDD - VSS < POR_TRIP)
            POR_N = 1'b0;
        else if (VDD - VSS > POR_RELEASE)
            POR_N = 1'b1;
    end

endmodule
