// Trim register supply model

`timescale 1ns / 1ps

module trim_reg_supply (
    input  logic       clk,
    input  logic       por_n,
    input  logic       retained,
    input  logic       working,
    input  logic       load,
    input  logic [5:0] code_in,
    output logic [5:0] trim,
    output logic       request
);

    logic clock_enable;
    logic gated_clk;
    logic gated_por_n;

    // Gate the clock below the working voltage
    // The enable is latched while clk is low, so that working rising during a
    // high clk phase makes no edge of its own.
    always_latch begin
        if (!clk) clock_enable = working;
    end

    assign gated_clk   = clk & clock_enable;
    assign gated_por_n = por_n | !working;

    trim_reg register (
        .clk     (gated_clk),
        .por_n   (gated_por_n),
        .load    (load),
        .code_in (code_in),
        .trim    (trim),
        .request (request)
    );

    // Scramble the state below retention
    // The bitwise inverse is neither the loaded code nor 32, except when the
    // code is 31, whose inverse is 32: that one becomes 33.
    function automatic logic [5:0] scrambled(input logic [5:0] code);
        logic [5:0] inverse;
        inverse = ~code;
        return (inverse == 6'd32) ? 6'd33 : inverse;
    endfunction

    // The release stages come up out of reset, the worst case, so that only
    // the POR can bring the code back.
    always @(negedge retained) begin
        register.trim         = scrambled(register.trim);
        register.request      = 1'b0;
        register.release_sync = 2'b11;
    end

endmodule
