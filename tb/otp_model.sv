// One-time-programmable memory model

`timescale 1ns / 1ps

module otp_model #(
    parameter logic [3:0] TRIM_ADDRESS = 4'd0
) (
    input  logic       clk,
    input  logic       strobe,
    input  logic [3:0] address,
    input  logic [7:0] trim_word,
    input  logic [3:0] access_periods,
    output logic       ready,
    output logic [7:0] data
);

    int waited = 0;

    initial begin
        ready = 1'b0;
        data  = 8'bx;
    end

    // Answer after the access time
    // The data are unknown whenever ready is low, so that a reader that takes
    // them early loads an unknown code. Every other word reads blank.
    always @(posedge clk) begin
        if (strobe !== 1'b1) begin
            waited <= 0;
            ready  <= 1'b0;
            data   <= 8'bx;
        end else if (!ready) begin
            waited <= waited + 1;
            if (waited + 1 >= access_periods) begin
                ready <= 1'b1;
                data  <= (address === TRIM_ADDRESS) ? trim_word : 8'h00;
            end
        end
    end

endmodule
