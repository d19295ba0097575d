// Encoder testbench against the model's vectors
`timescale 1ns / 1ps

module encoder_tb;

    localparam real PERIOD = 50.0;
    localparam int DEPTH = 1024;

    // Vector word: range (bits 19:16), thermometer word (15:8), code (7:4), flag (3:0)
    logic [19:0] vectors [DEPTH];

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] therm = 6'd0;
    logic       range_q = 1'b0;
    logic [2:0] code;
    logic       range_flag;

    string path;
    int expected_count;
    int count;
    int failures;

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
        #((DEPTH + 10) * PERIOD);
        $display("error: time limit reached before the last vector");
        $fatal(1);
    end

    function automatic logic range_of(input int index);
        return vectors[index][16];
    endfunction

    initial begin
        // Load the vectors
        if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("count=%d", expected_count)) begin
            $display("error: give +vectors=FILE and +count=N");
            $fatal(1);
        end
        if (expected_count < 1 || expected_count > DEPTH) begin
            $display("error: +count=%0d is outside 1..%0d", expected_count, DEPTH);
            $fatal(1);
        end
        $readmemh(path, vectors, 0, expected_count - 1);

        // Count the words actually read, which the caller compares with what it wrote
        count = 0;
        while (count < expected_count && !$isunknown(vectors[count]))
            count++;
        if (count == 0) begin
            $display("error: no vectors read from %s", path);
            $fatal(1);
        end

        // Release reset between edges
        #(PERIOD / 4);
        rst_n = 1'b1;

        // Prime the range register: RANGE_Q holds the first conversion's range one edge ahead
        @(negedge clk);
        range_q = range_of(0);
        therm = 6'd0;

        // Drive each word at the fall of CLK and check it a quarter period after the rise.
        // RANGE_Q already holds the next conversion's range at the edge that registers a word.
        failures = 0;
        for (int index = 0; index < count; index++) begin
            @(negedge clk);
            therm = vectors[index][13:8];
            range_q = index + 1 < count ? range_of(index + 1) : ~range_of(index);
            @(posedge clk);
            #(PERIOD / 4);
            if (code !== vectors[index][6:4] || range_flag !== vectors[index][0]) begin
                failures++;
                $display("mismatch at vector %0d: therm %b range %0d: code %b (expected %0d), flag %b (expected %0d)",
                         index, vectors[index][13:8], vectors[index][16], code, vectors[index][6:4],
                         range_flag, vectors[index][0]);
            end
        end

        $display("checked = %0d failures = %0d", count, failures);
        $finish;
    end

endmodule
