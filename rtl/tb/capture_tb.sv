// Capture bench

`timescale 1ns / 1ps

module capture_tb;
    localparam int MAX_FRAMES = 1024;

    logic         clk312 = 1'b0;
    logic         rst_n = 1'b0;
    logic [31:0]  dout = '0;
    logic [1:0]   err = '0;
    logic [1:0]   count;
    logic         clk78;
    logic [127:0] bits;
    logic [7:0]   errors;

    logic [135:0] frames [0:MAX_FRAMES-1];
    int           frame_count;
    int           frame = -1;
    string        vectors;

    clock_divider divider (
        .clk312(clk312),
        .rst_n (rst_n),
        .count (count),
        .clk78 (clk78)
    );

    word_capture capture (
        .clk312  (clk312),
        .rst312_n(rst_n),
        .count   (count),
        .dout    (dout),
        .err     (err),
        .clk78   (clk78),
        .rst78_n (rst_n),
        .bits    (bits),
        .errors  (errors)
    );

    always #1.6 clk312 = ~clk312;

    // drive word k of each frame while the divider points at slot k
    always @(negedge clk312) begin
        if (rst_n) begin
            if (count == 2'd0)
                frame = frame + 1;
            if (frame >= 0 && frame < frame_count) begin
                dout <= frames[frame][32 * count +: 32];
                err  <= frames[frame][128 + 2 * count +: 2];
            end else begin
                dout <= '0;
                err  <= '0;
            end
        end
    end

    // print every captured word
    always @(negedge clk78) begin
        if (rst_n)
            $display("captured %02h %032h", errors, bits);
    end

    initial begin
        if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("frames=%d", frame_count)) begin
            $display("capture_tb needs +vectors=FILE and +frames=N");
            $fatal(1);
        end
        $readmemh(vectors, frames, 0, frame_count - 1);
        $display("capture_tb driving %0d frames", frame_count);
        repeat (4) @(posedge clk312);
        #0.8 rst_n = 1'b1;
        repeat (4 * frame_count + 32) @(posedge clk312);
        $display("capture_tb done");
        $finish(0);
    end
endmodule
