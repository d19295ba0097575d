// Encoder reset test
`timescale 1ns / 1ps

module encoder_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int HELD_EDGES = 3;
    localparam int RUN_EDGES = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [5:0] therm = 6'bx;
    logic       range_q = 1'bx;
    logic [2:0] code;
    logic       range_flag;

    int checks = 0;
    int unknowns = 0;

    encoder dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .therm     (therm),
        .range_q   (range_q),
        .code      (code),
        .range_flag(range_flag)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Stop a run that never finishes
    initial begin
        #((HELD_EDGES + RUN_EDGES + 10) * PERIOD);
        $display("error: time limit reached before the last check");
        $fatal(1);
    end

    // Count the output bits that are x or z
    task automatic check(input string when);
        int bad;
        bad = 0;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if ($isunknown(code[bit_index]))
                bad++;
        if ($isunknown(range_flag))
            bad++;
        checks++;
        unknowns += bad;
        $display("%0.1f ns, %s: code %b, flag %b", $realtime, when, code, range_flag);
    endtask

    initial begin
        // Assert reset before the first edge, every data input unknown
        #(PERIOD / 25);
        rst_n = 1'b0;
        #(PERIOD / 25);
        check("reset asserted, no clock edge yet");

        // Clock the held reset with unknown data
        repeat (HELD_EDGES) begin
            @(posedge clk);
            #(PERIOD / 10);
            check("reset held, after a clock edge");
        end

        // Release reset between edges with known data
        @(negedge clk);
        therm = 6'b000111;
        range_q = 1'b1;
        #(PERIOD / 4);
        rst_n = 1'b1;
        #(PERIOD / 25);
        check("just after release");

        // Run the first conversions
        repeat (RUN_EDGES) begin
            @(posedge clk);
            #(PERIOD / 10);
            check("after a clock edge out of reset");
            @(negedge clk);
            therm = {therm[4:0], 1'b1};
            range_q = ~range_q;
        end

        $display("reset checks = %0d unknowns = %0d", checks, unknowns);
        $finish;
    end

endmodule
