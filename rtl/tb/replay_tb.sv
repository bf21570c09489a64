// Lane word replay bench

`timescale 1ns / 1ps

module replay_tb;
    localparam int MAX_WORDS = 1024;
    localparam int FLUSH_FRAMES = 4;

    logic         clk312 = 1'b0;
    logic         rst_n = 1'b1;
    logic [31:0]  dout = '0;
    logic [1:0]   err = '0;
    logic [1:0]   count;
    logic         clk78;
    logic [127:0] bits;
    logic [7:0]   errors;
    logic         enable;
    logic         lock;
    logic [15:0]  error_count;
    logic         clean_word;
    logic         error_word;

    logic [31:0]  recorded_dout [0:MAX_WORDS-1];
    logic [1:0]   recorded_err [0:MAX_WORDS-1];
    logic [31:0]  lead_in;
    int           word_count;
    int           frame_count;
    string        words_file;

    int           frame = -1;
    int           handoff_frame = -1;
    int           checked_frame = -1;
    int           compared = 0;
    int           error_bits = 0;
    int           error_slips = 0;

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

    prbs_checker checker_under_test (
        .clk        (clk78),
        .rst_n      (rst_n),
        .active     (1'b1),
        .enable     (enable),
        .clear      (1'b0),
        .bits       (bits),
        .lock       (lock),
        .error_count(error_count),
        .clean_word (clean_word),
        .error_word (error_word)
    );

    always #1.6 clk312 = ~clk312;

    // Frame 0 is the lead-in, whose last word carries the seven bits before the first recorded bit.
    // Recorded word k goes out in frame 1 + k / 4, slot k % 4.
    function automatic logic [33:0] slot_word(input int slot);
        if (slot == 3)
            return {2'b00, lead_in};
        if (slot >= 4 && slot < 4 + 4 * frame_count)
            return {recorded_err[slot - 4], recorded_dout[slot - 4]};
        return '0;
    endfunction

    // drive word k of each frame while the divider points at slot k
    always @(negedge clk312) begin
        if (rst_n) begin
            if (count == 2'd0)
                frame = frame + 1;
            {err, dout} <= slot_word(4 * frame + count);
        end
    end

    // follow each frame through the capture's own handover
    always @(posedge clk312) begin
        if (rst_n && count == 2'd3)
            handoff_frame <= frame;
    end

    always @(posedge clk78) begin
        if (rst_n)
            checked_frame <= handoff_frame;
    end

    // check recorded frames only, as the top does while data is present
    assign enable = checked_frame >= 1 && checked_frame <= frame_count;

    // tally each recorded block as the checker takes it
    always @(posedge clk78) begin
        if (rst_n && enable) begin
            if (lock)
                compared = compared + 128;
            for (int slot = 0; slot < 4; slot++) begin
                for (int phase = 0; phase < 2; phase++) begin
                    error_bits = error_bits + int'(errors[2 * slot + phase]);
                    error_slips = error_slips
                        + int'(errors[2 * slot + phase] != recorded_err[4 * (checked_frame - 1) + slot][phase]);
                end
            end
            $display("block %0d locked %0d errors so far %0d", checked_frame - 1, lock, error_count);
        end
    end

    // read the word file
    task automatic read_words();
        int handle;
        int fields;
        handle = $fopen(words_file, "r");
        if (handle == 0)
            $fatal(1, "replay_tb cannot open %s", words_file);
        for (int index = 0; index < word_count; index++) begin
            fields = $fscanf(handle, "%h %b\n", recorded_dout[index], recorded_err[index]);
            if (fields != 2 || $isunknown(recorded_dout[index]) || $isunknown(recorded_err[index]))
                $fatal(1, "replay_tb: word %0d of %s is garbled", index, words_file);
        end
        $fclose(handle);
    endtask

    initial begin
        if (!$value$plusargs("words_file=%s", words_file) || !$value$plusargs("words=%d", word_count)
                || !$value$plusargs("lead_in=%h", lead_in))
            $fatal(1, "replay_tb needs +words_file=FILE, +words=N and +lead_in=HEX");
        if (word_count < 8 || word_count > MAX_WORDS || word_count % 4 != 0)
            $fatal(1, "replay_tb needs a multiple of 4 words from 8 to %0d, got %0d", MAX_WORDS, word_count);
        frame_count = word_count / 4;
        read_words();
        $display("replay_tb replaying %0d words after one lead-in frame", word_count);

        // Pull the reset low after time zero, because a reset that starts low gives the
        // asynchronous resets no edge and the checker would keep its unknown lock.
        #0.4 rst_n = 1'b0;
        repeat (4) @(posedge clk312);
        #0.8 rst_n = 1'b1;
        repeat (4 * (frame_count + 1 + FLUSH_FRAMES)) @(posedge clk312);
        if (checked_frame <= frame_count)
            $fatal(1, "replay_tb ended before the last recorded block reached the checker");

        $display("replay_bits = %0d", compared);
        $display("replay_errors = %0d", error_count);
        $display("replay_lock = %0d", lock);
        $display("replay_error_bits = %0d", error_bits);
        $display("replay_error_slips = %0d", error_slips);
        $display("replay_tb done");
        $finish(0);
    end
endmodule
