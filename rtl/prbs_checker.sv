// PRBS-7 checker

module prbs_checker #(
    parameter int LOSS_ERRORS = 32
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         active,
    input  logic         enable,
    input  logic         clear,
    input  logic [127:0] bits,
    output logic         lock,
    output logic [15:0]  error_count,
    output logic         clean_word,
    output logic         error_word
);
    logic [6:0]   tail;
    logic [6:0]   state;
    logic [134:0] received;
    logic [127:0] expected;
    logic [127:0] recurrence;
    logic [127:0] mismatch;
    logic [7:0]   word_errors;
    logic [16:0]  count_sum;

    function automatic logic [7:0] count_ones(input logic [127:0] value);
        logic [7:0] total;
        total = '0;
        for (int index = 0; index < 128; index++)
            total = total + {7'd0, value[index]};
        return total;
    endfunction

    function automatic logic [127:0] extend(input logic [6:0] seed);
        logic [134:0] sequence_bits;
        sequence_bits      = '0;
        sequence_bits[6:0] = seed;
        for (int index = 7; index < 135; index++)
            sequence_bits[index] = sequence_bits[index - 6] ^ sequence_bits[index - 7];
        return sequence_bits[134:7];
    endfunction

    // Both sequences run oldest first, bit n following bits n-7 to n-1, with
    // x(n) = x(n-6) xor x(n-7).
    always_comb begin
        received = {bits, tail};
        expected = extend(state);
        for (int index = 0; index < 128; index++)
            recurrence[index] = received[index + 7] ^ received[index + 1] ^ received[index];
        mismatch    = bits ^ expected;
        word_errors = count_ones(mismatch);
        count_sum   = {1'b0, error_count} + {9'd0, word_errors};
    end

    // seed from a clean, nonzero word, then compare with the local sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tail        <= '0;
            state       <= '0;
            lock        <= 1'b0;
            error_count <= '0;
            clean_word  <= 1'b0;
            error_word  <= 1'b0;
        end else begin
            tail       <= bits[127:121];
            clean_word <= 1'b0;
            error_word <= 1'b0;

            if (!active) begin
                lock <= 1'b0;
            end else if (enable && !lock) begin
                if (recurrence == '0 && bits != '0) begin
                    lock  <= 1'b1;
                    state <= bits[127:121];
                end
            end else if (enable) begin
                state      <= expected[127:121];
                clean_word <= word_errors == 8'd0;
                error_word <= word_errors != 8'd0;
                if (word_errors > 8'(LOSS_ERRORS))
                    lock <= 1'b0;
            end else if (lock) begin
                state <= expected[127:121];
            end

            if (clear)
                error_count <= '0;
            else if (active && enable && lock)
                error_count <= count_sum[16] ? 16'hffff : count_sum[15:0];
        end
    end
endmodule
