// Trim search on measured switching points

`timescale 1ps / 1ps

module trim_points_tb;

    // register block defaults
    localparam int LATENCY_WORDS = 4;
    localparam int DATA_STEP_WORDS = 1;
    localparam int ERROR_STEP_WORDS = 16;

    // decisions of one sampler in a word, and the error sampler's spacing between counted ones
    localparam int DECISIONS = 64;
    localparam int ERROR_SPACING = 16;
    localparam int ERROR_SAMPLES = DECISIONS / ERROR_SPACING;

    localparam int SAMPLERS = 6;
    localparam int NORMAL_SCALE = 1000000;
    localparam int MAX_COUNT = 999999999;

    logic                     clk = 1'b0;
    logic                     rst_n = 1'b0;
    logic                     start = 1'b0;
    logic [6:0]               ones [SAMPLERS];
    logic signed [5:0]        code [SAMPLERS];
    logic [SAMPLERS-1:0]      done;
    logic [SAMPLERS-1:0]      passed;
    logic [SAMPLERS-1:0]      at_rail;

    string  names [SAMPLERS] = '{"ev_plus", "ev_minus", "ev_error", "od_plus", "od_minus", "od_error"};
    real    up_mv [SAMPLERS];
    real    down_mv [SAMPLERS];
    real    gain_mv [SAMPLERS];
    real    noise_mv;
    int     seed;
    int     timeout_cycles;
    integer stream [SAMPLERS];
    bit     last [SAMPLERS];
    int     word = 0;
    int     start_word = -1;
    int     done_word [SAMPLERS];

    generate
        for (genvar index = 0; index < SAMPLERS; index++) begin : sampler
            localparam bit ERROR = index % 3 == 2;

            trim_search search (
                .clk       (clk),
                .rst_n     (rst_n),
                .start     (start),
                .cancel    (1'b0),
                .ones      (ones[index]),
                .samples   (ERROR ? 7'(ERROR_SAMPLES) : 7'(DECISIONS)),
                .step_words(ERROR ? 8'(ERROR_STEP_WORDS) : 8'(DATA_STEP_WORDS)),
                .latency   (4'(LATENCY_WORDS)),
                .code      (code[index]),
                .done      (done[index]),
                .passed    (passed[index]),
                .at_rail   (at_rail[index])
            );
        end
    endgenerate

    always #1600 clk = ~clk;

    // accept a plain decimal number, as the runner writes it
    function automatic bit is_number(input string text);
        int  position = 0;
        int  digits = 0;
        int  exponent_digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 0;
        end
        return position == text.len();
    endfunction

    // A value that %f would read from garbled text as 0 is refused here instead.
    function automatic real number_plusarg(input string name);
        string text;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "trim_points_tb: no +%s=NUMBER", name);
        if (!is_number(text))
            $fatal(1, "trim_points_tb: +%s=%s is not a number", name, text);
        value = text.atoreal();
        if (value - value != 0.0)
            $fatal(1, "trim_points_tb: +%s=%s is not finite", name, text);
        return value;
    endfunction

    function automatic int count_plusarg(input string name, input int limit);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "trim_points_tb: no +%s=COUNT", name);
        if (text.len() == 0 || text.len() > 9)
            $fatal(1, "trim_points_tb: +%s=%s is not a count up to %0d", name, text, limit);
        for (int position = 0; position < text.len(); position++)
            if (text[position] < "0" || text[position] > "9")
                $fatal(1, "trim_points_tb: +%s=%s is not a count up to %0d", name, text, limit);
        if (text.atoi() > limit)
            $fatal(1, "trim_points_tb: +%s=%s is not a count up to %0d", name, text, limit);
        return text.atoi();
    endfunction

    // Each sampler draws from its own stream, so that its noise does not depend on the other five.
    function automatic integer stream_seed(input int base, input int index);
        longint unsigned mixed;
        mixed = 64'(base) * 64'd8 + 64'(index) + 64'h9E3779B97F4A7C15;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        mixed = mixed ^ (mixed >> 31);
        return integer'(mixed[31:0]);
    endfunction

    // run one word of decisions at the sampler's present code
    function automatic int word_ones(input int index, input int trim);
        integer state;
        int     count = 0;
        real    input_mv;
        real    threshold_mv;
        bit     decision;
        state = stream[index];
        for (int step = 0; step < DECISIONS; step++) begin
            input_mv = noise_mv * real'($dist_normal(state, 0, NORMAL_SCALE)) / real'(NORMAL_SCALE);
            threshold_mv = (last[index] ? down_mv[index] : up_mv[index]) + real'(trim) * gain_mv[index];
            decision = input_mv > threshold_mv;
            last[index] = decision;
            if (index % 3 != 2 || step % ERROR_SPACING == ERROR_SPACING - 1)
                count += int'(decision);
        end
        stream[index] = state;
        return count;
    endfunction

    // count words and stop at the time-out
    always @(posedge clk) begin
        word <= word + 1;
        if (word >= timeout_cycles)
            $fatal(1, "trim_points_tb: time-out at word %0d, searches done %b", word, done);
    end

    // give every sampler its next word
    always @(negedge clk)
        for (int index = 0; index < SAMPLERS; index++)
            ones[index] = 7'(word_ones(index, int'(code[index])));

    initial begin
        foreach (names[index]) begin
            up_mv[index] = number_plusarg({names[index], "_up_mv"});
            down_mv[index] = number_plusarg({names[index], "_down_mv"});
            gain_mv[index] = number_plusarg({names[index], "_gain_mv"});
            last[index] = 1'b0;
            done_word[index] = -1;
            ones[index] = '0;
        end
        noise_mv = number_plusarg("noise_mv");
        if (noise_mv <= 0.0)
            $fatal(1, "trim_points_tb: noise_mv must be positive, got %g", noise_mv);
        seed = count_plusarg("seed", MAX_COUNT);
        timeout_cycles = count_plusarg("timeout_cycles", MAX_COUNT);
        foreach (names[index])
            stream[index] = stream_seed(seed, index);

        // echo the inputs as read
        foreach (names[index]) begin
            $display("%s_up_mv = %.9g", names[index], up_mv[index]);
            $display("%s_down_mv = %.9g", names[index], down_mv[index]);
            $display("%s_gain_mv = %.9g", names[index], gain_mv[index]);
        end
        $display("noise_mv = %.9g", noise_mv);
        $display("seed = %0d", seed);
        $display("latency_words = %0d", LATENCY_WORDS);
        $display("data_step_words = %0d", DATA_STEP_WORDS);
        $display("error_step_words = %0d", ERROR_STEP_WORDS);
        $display("data_samples = %0d", DECISIONS);
        $display("error_samples = %0d", ERROR_SAMPLES);

        // reset, then start all six searches on one word
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        start_word = word;

        // note the word on which each search ends
        while (!(&done)) begin
            @(negedge clk);
            foreach (names[index])
                if (done[index] && done_word[index] < 0)
                    done_word[index] = word;
        end

        foreach (names[index]) begin
            $display("code_%s = %0d", names[index], code[index]);
            $display("passed_%s = %0d", names[index], passed[index]);
            $display("rail_%s = %0d", names[index], at_rail[index]);
            $display("words_%s = %0d", names[index], done_word[index] - start_word);
        end
        $display("trim_points_tb done");
        $finish;
    end
endmodule
