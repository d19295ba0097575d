// Coarse code encoder
`timescale 1ns / 1ps

module encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] therm,
    input  logic       range_q,
    output logic [2:0] code,
    output logic       range_flag
);

    logic range_used;

    // Count ones, as the DAC subtracts them
    function automatic logic [2:0] ones(input logic [5:0] word);
        logic [2:0] count;
        count = 3'd0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            count = count + {2'b00, word[bit_index]};
        return count;
    endfunction

    // Register on the rise of CLK, while the latches still hold their decision.
    // range_q was already updated at the rise of ph2 for the next conversion,
    // so the flag takes the value held one conversion earlier, which is the
    // range this conversion sampled with.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= 3'd0;
            range_flag <= 1'b0;
            range_used <= 1'b0;
        end else begin
            code       <= ones(therm);
            range_flag <= range_used;
            range_used <= range_q;
        end
    end

endmodule
