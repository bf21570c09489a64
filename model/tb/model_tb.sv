// Slice model testbench with fixed codes

`timescale 1ps / 1ps

module model_tb;

    logic clk312 = 0;
    logic [6:0] ev_thp_ob, ev_thm_ob, od_thp_ob, od_thm_ob;
    logic [5:0] ev_trp_ob, ev_trm_ob, ev_etr_ob, od_trp_ob, od_trm_ob, od_etr_ob;
    logic [8:0] ev_eth_ob, od_eth_ob;
    logic [2:0] boost;
    logic sleep;
    logic [1:0] far_mode;
    logic [31:0] dout;
    logic [1:0] err;

    int cycles = 100;
    int skip = 0;
    int timeout_cycles = 100000;
    int sleep_from = -1;
    int sleep_to = -1;
    int boost_code = 7;
    int mode = 1;
    int cycle = 0;
    integer word_fd = 0;
    int words = 0;
    int ones_even = 0;
    int ones_odd = 0;
    int ones_err0 = 0;
    int ones_err1 = 0;

    slice_model model (.*);

    always #1600 clk312 = ~clk312;

    // signed code from a plusarg, as offset binary on a pin of the given width
    function automatic int code_pin(input string name, input int width);
        int value = 0;
        void'($value$plusargs({name, "=%d"}, value));
        assert (value >= -(1 << (width - 1)) && value < (1 << (width - 1)))
            else $fatal(1, "model_tb: %s = %0d does not fit %0d bits", name, value, width);
        return (value & ((1 << width) - 1)) ^ (1 << (width - 1));
    endfunction

    initial begin
        string word_file;
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("skip=%d", skip));
        void'($value$plusargs("timeout_cycles=%d", timeout_cycles));
        void'($value$plusargs("sleep_from=%d", sleep_from));
        void'($value$plusargs("sleep_to=%d", sleep_to));
        void'($value$plusargs("boost=%d", boost_code));
        void'($value$plusargs("far_mode=%d", mode));
        assert (cycles <= timeout_cycles)
            else $fatal(1, "model_tb: time-out, %0d cycles asked against a limit of %0d", cycles, timeout_cycles);

        ev_thp_ob = 7'(code_pin("ev_thp", 7));
        ev_thm_ob = 7'(code_pin("ev_thm", 7));
        ev_trp_ob = 6'(code_pin("ev_trp", 6));
        ev_trm_ob = 6'(code_pin("ev_trm", 6));
        ev_eth_ob = 9'(code_pin("ev_eth", 9));
        ev_etr_ob = 6'(code_pin("ev_etr", 6));
        od_thp_ob = 7'(code_pin("od_thp", 7));
        od_thm_ob = 7'(code_pin("od_thm", 7));
        od_trp_ob = 6'(code_pin("od_trp", 6));
        od_trm_ob = 6'(code_pin("od_trm", 6));
        od_eth_ob = 9'(code_pin("od_eth", 9));
        od_etr_ob = 6'(code_pin("od_etr", 6));
        // a floating pin, for the model's own check in a four-state simulator
        if ($test$plusargs("x_code")) od_etr_ob = 'x;
        boost = 3'(boost_code);
        far_mode = 2'(mode);
        sleep = (sleep_from <= 0 && sleep_to > 0);

        if ($value$plusargs("wordfile=%s", word_file)) begin
            word_fd = $fopen(word_file, "w");
            assert (word_fd != 0) else $fatal(1, "model_tb: cannot write %s", word_file);
            $fwrite(word_fd, "# model_tb words: word dout_hex err\n");
        end
    end

    always @(posedge clk312) begin
        cycle <= cycle + 1;
        assert (cycle < timeout_cycles) else $fatal(1, "model_tb: time-out at cycle %0d", cycle);
    end

    // record the word of the last edge, then set up the next one
    always @(negedge clk312) begin
        int index;
        index = cycle - 1;
        if (word_fd != 0) $fwrite(word_fd, "%0d %08h %0d\n", index, dout, err);
        if (index >= skip) begin
            words++;
            ones_even += $countones(dout[15:0]);
            ones_odd += $countones(dout[31:16]);
            ones_err0 += int'(err[0]);
            ones_err1 += int'(err[1]);
        end
        sleep <= (cycle >= sleep_from && cycle < sleep_to);

        if (cycle >= cycles) begin
            if (word_fd != 0) $fclose(word_fd);
            $display("words = %0d", words);
            $display("ones_even = %0d", ones_even);
            $display("ones_odd = %0d", ones_odd);
            $display("ones_err0 = %0d", ones_err0);
            $display("ones_err1 = %0d", ones_err1);
            $finish;
        end
    end

endmodule
