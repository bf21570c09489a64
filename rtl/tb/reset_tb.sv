// Reset test

`timescale 1ns / 1ps

module reset_tb;
    localparam int OUTPUT_BITS = 113;
    localparam int RUN_CYCLES = 1200;

    logic        clk312 = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] dout = 32'h0;
    logic [1:0]  err = 2'b00;
    logic        sleep_req = 1'b0;
    logic [7:0]  reg_addr = 8'h00;
    logic [15:0] reg_wdata = 16'h0000;
    logic        reg_write = 1'b0;

    logic [15:0] reg_rdata;
    logic        clk78;
    logic        sleep;
    logic [2:0]  boost;
    logic [6:0]  ev_thp_ob, ev_thm_ob, od_thp_ob, od_thm_ob;
    logic [5:0]  ev_trp_ob, ev_trm_ob, ev_etr_ob, od_trp_ob, od_trm_ob, od_etr_ob;
    logic [8:0]  ev_eth_ob, od_eth_ob;
    logic        trained, failed, trim_valid, loop_valid, prbs_lock, data_present;
    logic [3:0]  cause;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;
    int                     count;

    wasatch_logic dut (.*);

    assign outputs = {reg_rdata, clk78, sleep, boost,
                      ev_thp_ob, ev_thm_ob, ev_trp_ob, ev_trm_ob, ev_eth_ob, ev_etr_ob,
                      od_thp_ob, od_thm_ob, od_trp_ob, od_trm_ob, od_eth_ob, od_etr_ob,
                      trained, failed, cause, trim_valid, loop_valid, prbs_lock, data_present};

    always #1.6 clk312 = ~clk312;

    // drive known words between the capture edges
    always @(negedge clk312) begin
        dout <= {dout[30:0], dout[31] ^ dout[27] ^ 1'b1};
        err  <= {err[0], dout[5]};
    end

    // walk the read address over the whole map
    always @(negedge clk78) begin
        reg_addr <= reg_addr + 8'd1;
    end

    // Reset is held from time zero, with no falling edge, so every logic clock edge is sampled.
    always @(posedge clk78) begin
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknown[index] = 1'b1;
    end

    initial begin
        unknown = '0;
        repeat (20) @(posedge clk312);
        #0.8 rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk312);
        count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            count += unknown[index];
        $display("reset_unknown_outputs = %0d", count);
        $finish(0);
    end
endmodule
