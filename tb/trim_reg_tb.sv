// Trim register self-checking bench

`timescale 1ns / 1ps

module trim_reg_tb;

    localparam real CLOCK_HALF_NS = 1.0e9 / 32768.0 / 2.0;
    localparam real RETAIN_V      = 0.5;
    localparam real WORKING_V     = 1.0;
    localparam real VDD_NOMINAL   = 1.8;
    localparam real VDD_DIP       = 0.3;
    localparam real VREF_MID      = 0.600;
    localparam real TRIM_STEP     = 0.0016;
    localparam real VREF_TOLERANCE = 1.0e-6;
    localparam logic [5:0] MID_CODE  = 6'd32;
    localparam logic [5:0] TEST_CODE = 6'd45;

    logic       clk = 1'b0;
    real        vdd = 0.0;
    logic       retained;
    logic       working;
    logic       por_n;
    logic       load = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic [5:0] trim;
    logic       request;
    real        vref;

    int failures = 0;
    int reset_unknowns = 0;

    // Controller clock, 32.768 kHz
    always #(CLOCK_HALF_NS) clk = ~clk;

    // Supply levels of the flip-flops
    assign retained = vdd > RETAIN_V;
    assign working  = vdd > WORKING_V;

    bandgap_model #(
        .VREF_MID  (VREF_MID),
        .TRIM_STEP (TRIM_STEP)
    ) macro (
        .VDD   (vdd),
        .VSS   (0.0),
        .VSUB  (0.0),
        .TRIM  (trim),
        .VREF  (vref),
        .POR_N (por_n)
    );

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

    task automatic check(input string name, input logic passed);
        if (passed !== 1'b1) begin
            failures++;
            $display("FAIL %s at %t: trim = %b, request = %b, vref = %.6f",
                     name, $time, trim, request, vref);
        end else begin
            $display("pass %s", name);
        end
    endtask

    task automatic ramp(input real target, input real duration_ns);
        real start;
        start = vdd;
        for (int step = 1; step <= 100; step++) begin
            #(duration_ns / 100.0);
            vdd = start + (target - start) * step / 100.0;
        end
    endtask

    task automatic wait_vdd_above(input real level);
        while (vdd <= level) #(1000.0);
    endtask

    // Sample just after the edge, once the register has moved
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #(1.0);
    endtask

    task automatic count_unknowns(input string name);
        int unknown_bits;
        unknown_bits = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if ($isunknown(trim[bit_index])) unknown_bits++;
        if ($isunknown(request)) unknown_bits++;
        reset_unknowns += unknown_bits;
        check({name, " outputs known"}, unknown_bits == 0);
    endtask

    // Load a code as the controller does
    task automatic load_code(input logic [5:0] code);
        @(negedge clk);
        code_in = code;
        load    = 1'b1;
        @(negedge clk);
        load    = 1'b0;
        code_in = 6'd0;
    endtask

    function automatic real expected_vref(input logic [5:0] code);
        return VREF_MID + (int'(code) - int'(MID_CODE)) * TRIM_STEP;
    endfunction

    task automatic check_vref(input string name, input logic [5:0] code);
        real error;
        error = vref - expected_vref(code);
        check(name, error < VREF_TOLERANCE && error > -VREF_TOLERANCE);
    endtask

    // Power up, reset, load
    task automatic power_up(input string name);
        wait_vdd_above(1.1);
        #(1000.0);
        check({name, ": reset held"}, por_n === 1'b0);
        check({name, ": code 32 during reset"}, trim === MID_CODE);
        check({name, ": no request during reset"}, request === 1'b0);

        wait (por_n === 1'b1);
        clocks(3);
        count_unknowns({name, ": after reset"});
        check({name, ": code 32 after reset"}, trim === MID_CODE);
        check({name, ": request after reset"}, request === 1'b1);
        check_vref({name, ": vref at mid code"}, MID_CODE);

        clocks(10);
        check({name, ": request held until a load"}, request === 1'b1 && trim === MID_CODE);

        load_code(TEST_CODE);
        check({name, ": load takes the code"}, trim === TEST_CODE);
        check({name, ": load clears request"}, request === 1'b0);
        check_vref({name, ": vref at the loaded code"}, TEST_CODE);

        clocks(10);
        check({name, ": code held"}, trim === TEST_CODE && request === 1'b0);
    endtask

    initial begin
        $timeformat(-6, 1, " us", 0);
        $display("trim_reg_tb: ramp to %.2f V", VDD_NOMINAL);
        fork
            ramp(VDD_NOMINAL, 100.0e3);
            power_up("power-up");
        join

        $display("trim_reg_tb: dip to %.2f V", VDD_DIP);
        ramp(VDD_DIP, 50.0e3);
        #(100.0e3);
        check("dip: code erased", trim !== TEST_CODE && trim !== MID_CODE);
        check("dip: request cleared", request === 1'b0);
        fork
            ramp(VDD_NOMINAL, 50.0e3);
            power_up("reload");
        join

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
