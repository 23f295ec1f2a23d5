// Trim register co-simulation top

`timescale 1ns / 1ps

module trim_reg_cosim (
    input  logic       clk,
    input  logic       por_n,
    input  logic       retained,
    input  logic       working,
    input  logic [5:0] code,
    output logic [5:0] trim,
    output logic       request,
    output logic       load
);

    localparam logic [2:0] LOAD_EDGE = 3'd3;

    logic [2:0] edges   = 3'd0;
    logic [5:0] code_in = 6'd0;

    initial load = 1'b0;

    trim_reg_supply register (
        .clk      (clk),
        .por_n    (por_n),
        .retained (retained),
        .working  (working),
        .load     (load),
        .code_in  (code_in),
        .trim     (trim),
        .request  (request)
    );

    // Answer each request on its fourth edge
    // The controller counts the edges that see request high and drives load
    // from the third, so that the register takes code on the fourth.
    always_ff @(posedge clk) begin
        if (request !== 1'b1) begin
            edges <= 3'd0;
            load  <= 1'b0;
        end else begin
            if (edges != 3'd7) edges <= edges + 3'd1;
            load <= (edges + 3'd1 == LOAD_EDGE);
            if (edges + 3'd1 == LOAD_EDGE) code_in <= code;
        end
    end

endmodule
