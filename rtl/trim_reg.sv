// Bandgap trim register

module trim_reg (
    input  logic       clk,
    input  logic       por_n,
    input  logic       load,
    input  logic [5:0] code_in,
    output logic [5:0] trim,
    output logic       request
);

    localparam logic [5:0] MID_CODE = 6'd32;

    logic [1:0] release_sync;
    logic       reset_n;
    logic       loaded;

    // Release the reset on clk
    // por_n comes from the analog POR and rises at any time against clk. The two
    // stages keep that edge off the register's recovery window, and hold request
    // low until the register is out of reset, so that a controller answering
    // request never loads into a register that is still in reset.
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_n = release_sync[1];

    // Hold the code and ask for a load
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim    <= MID_CODE;
            loaded  <= 1'b0;
            request <= 1'b0;
        end else if (load) begin
            trim    <= code_in;
            loaded  <= 1'b1;
            request <= 1'b0;
        end else begin
            request <= !loaded;
        end
    end

endmodule
