// Word capture

module word_capture (
    input  logic         clk312,
    input  logic         rst312_n,
    input  logic [1:0]   count,
    input  logic [31:0]  dout,
    input  logic [1:0]   err,
    input  logic         clk78,
    input  logic         rst78_n,
    output logic [127:0] bits,
    output logic [7:0]   errors
);
    logic [95:0]  stack_bits;
    logic [5:0]   stack_errors;
    logic [127:0] handoff_bits;
    logic [7:0]   handoff_errors;
    logic [31:0]  ordered;

    // put dout in time order
    always_comb begin
        for (int index = 0; index < 32; index++)
            ordered[8 * (index % 4) + 2 * ((index % 16) / 4) + 1 - index / 16] = dout[index];
    end

    // stack four words, oldest at bit 0
    always_ff @(posedge clk312 or negedge rst312_n) begin
        if (!rst312_n) begin
            stack_bits     <= '0;
            stack_errors   <= '0;
            handoff_bits   <= '0;
            handoff_errors <= '0;
        end else begin
            case (count)
                2'd0: begin
                    stack_bits[31:0]  <= ordered;
                    stack_errors[1:0] <= err;
                end
                2'd1: begin
                    stack_bits[63:32] <= ordered;
                    stack_errors[3:2] <= err;
                end
                2'd2: begin
                    stack_bits[95:64] <= ordered;
                    stack_errors[5:4] <= err;
                end
                default: begin
                    handoff_bits   <= {ordered, stack_bits};
                    handoff_errors <= {err, stack_errors};
                end
            endcase
        end
    end

    // hand over on the logic clock
    always_ff @(posedge clk78 or negedge rst78_n) begin
        if (!rst78_n) begin
            bits   <= '0;
            errors <= '0;
        end else begin
            bits   <= handoff_bits;
            errors <= handoff_errors;
        end
    end
endmodule
