// Logic clock divider

module clock_divider (
    input  logic       clk312,
    input  logic       rst_n,
    output logic [1:0] count,
    output logic       clk78
);
    always_ff @(posedge clk312 or negedge rst_n) begin
        if (!rst_n)
            count <= 2'd0;
        else
            count <= count + 2'd1;
    end

    // The flow places its clock buffer on this net, so clk78 lags clk312 by the register and the
    // buffer. Capture hands words over two clk312 cycles away from the clk78 rising edge.
    assign clk78 = count[1];
endmodule
