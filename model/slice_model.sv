// Receiver slice real-number model

module slice_model (
    input  logic        clk312,
    input  logic [6:0]  ev_thp_ob,
    input  logic [6:0]  ev_thm_ob,
    input  logic [5:0]  ev_trp_ob,
    input  logic [5:0]  ev_trm_ob,
    input  logic [8:0]  ev_eth_ob,
    input  logic [5:0]  ev_etr_ob,
    input  logic [6:0]  od_thp_ob,
    input  logic [6:0]  od_thm_ob,
    input  logic [5:0]  od_trp_ob,
    input  logic [5:0]  od_trm_ob,
    input  logic [8:0]  od_eth_ob,
    input  logic [5:0]  od_etr_ob,
    input  logic [2:0]  boost,
    input  logic        sleep,
    input  logic [1:0]  far_mode,
    output logic [31:0] dout,
    output logic [1:0]  err
);

    localparam real UI_PS = 100.0;
    localparam real WORD_PS = 3200.0;
    localparam int MAX_POINTS = 8192;
    localparam int HISTORY = 256;
    localparam int DECISIONS = 4096;
    localparam int SAMPLER_FIELDS = 5;
    localparam int PARAMETER_COUNT = 6 + 6 * SAMPLER_FIELDS;
    localparam logic [6:0] PRBS_SEED = 7'h7F;
    localparam int FULL_SCALE = 255;
    localparam int STUCK_NOISE = 0;
    localparam int STUCK_ONE = 1;
    localparam int STUCK_ZERO = 2;

    // parameters from the file
    string parameter_file;
    string corner;
    real g_th [0:5];
    real g_trim [0:5];
    real offset [0:5];
    real after_one [0:5];
    real after_zero [0:5];
    int latency_ui;
    real wake_ns;
    real noise;
    real jitter_ps;
    real eye_offset_ps;
    longint unsigned seed;
    bit found [0:PARAMETER_COUNT-1];
    string sampler_names [0:5] = '{"ev_plus", "ev_minus", "ev_error", "od_plus", "od_minus", "od_error"};
    string names [0:PARAMETER_COUNT-1];

    // pulse response per boost code
    real pulse [0:7][0:MAX_POINTS-1];
    real pulse_t0 [0:7];
    real pulse_step [0:7];
    int pulse_points [0:7];
    int cursor_first [0:7];
    int cursor_last [0:7];
    bit pulse_loaded [0:7];
    int lead;

    // Fault and scaling knobs. They keep these values unless a testbench sets them by hierarchical
    // reference after time zero, once the parameter file has been read.
    real pulse_scale = 1.0;
    real error_compression = 0.0;
    int stuck_sampler = -1;
    int stuck_mode = STUCK_NOISE;
    int unshaped_words = 0;
    longint unsigned stuck_rng = 64'h5DEECE66D;

    // run options
    bit use_noise;
    bit use_jitter;
    real decision_offset_ps;
    integer eye_fd;
    integer decision_fd;
    logic [31:0] far_word;
    bit far_word_given;
    int wake_words;

    // far end from a bit file, idle before its first bit
    bit far_bits [$];
    int far_bits_from;
    bit far_bits_given;

    // far end and decisions
    real symbol [0:HISTORY-1];
    bit sent [0:HISTORY-1];
    bit is_data [0:HISTORY-1];
    int next_sent;
    logic [6:0] prbs_window;
    bit data_ring [0:DECISIONS-1];
    bit error_ring [0:DECISIONS-1];
    bit previous_decision;
    int threshold [0:1][0:2];
    int trim [0:1][0:2];
    int word;
    int wake_left;
    longint unsigned rng;
    real spare_gauss;
    bit spare_valid;

    function automatic longint unsigned splitmix(input longint unsigned x);
        longint unsigned z;
        z = x + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    function automatic longint unsigned next_random();
        rng = rng ^ (rng >> 12);
        rng = rng ^ (rng << 25);
        rng = rng ^ (rng >> 27);
        return rng * 64'h2545F4914F6CDD1D;
    endfunction

    function automatic real uniform();
        longint unsigned bits;
        bits = next_random() >> 11;
        return (real'(bits) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller, keeping the second value for the next call
    function automatic real gauss();
        real radius;
        real angle;
        if (spare_valid) begin
            spare_valid = 0;
            return spare_gauss;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        spare_gauss = radius * $sin(angle);
        spare_valid = 1;
        return radius * $cos(angle);
    endfunction

    // Each sampler takes its threshold and trim gains in mV a code, the offset it adds to the signal,
    // and the moves of its threshold after a previous 1 and after a previous 0, all in mV.
    function automatic void name_parameters();
        string prefixes [0:SAMPLER_FIELDS-1] = '{"threshold_", "trim_", "offset_", "after_one_", "after_zero_"};
        string suffixes [0:SAMPLER_FIELDS-1] = '{"_mv_per_code", "_mv_per_code", "_mv", "_mv", "_mv"};
        names[0] = "corner";
        for (int field = 0; field < SAMPLER_FIELDS; field++)
            for (int sampler = 0; sampler < 6; sampler++)
                names[1 + 6 * field + sampler] = {prefixes[field], sampler_names[sampler], suffixes[field]};
        names[1 + 6 * SAMPLER_FIELDS] = "latency_ui";
        names[2 + 6 * SAMPLER_FIELDS] = "wake_ns";
        names[3 + 6 * SAMPLER_FIELDS] = "noise_mv";
        names[4 + 6 * SAMPLER_FIELDS] = "jitter_ps";
        names[5 + 6 * SAMPLER_FIELDS] = "seed";
    endfunction

    function automatic int parameter_index(input string name);
        for (int index = 0; index < PARAMETER_COUNT; index++)
            if (names[index] == name) return index;
        return -1;
    endfunction

    function automatic int ceiling(input real value);
        int result;
        result = int'($floor(value));
        if (real'(result) < value) result++;
        return result;
    endfunction

    // read the parameter file
    task automatic read_parameters();
        integer fd;
        integer count;
        string name;
        string rest;
        real value;
        int index;
        int code;
        real t0;
        real step;
        int points;

        fd = $fopen(parameter_file, "r");
        assert (fd != 0) else $fatal(1, "slice_model: cannot open parameter file %s", parameter_file);

        forever begin
            count = $fscanf(fd, "%s", name);
            if (count != 1) break;

            // skip comments
            if (name.substr(0, 0) == "#") begin
                count = $fgets(rest, fd);
                continue;
            end

            // pulse response of one boost code
            if (name == "pulse") begin
                count = $fscanf(fd, "%d %f %f %d", code, t0, step, points);
                assert (count == 4) else $fatal(1, "slice_model: garbled pulse header in %s", parameter_file);
                assert (code >= 0 && code < 8) else $fatal(1, "slice_model: pulse for boost code %0d", code);
                assert (!pulse_loaded[code]) else $fatal(1, "slice_model: two pulses for boost code %0d", code);
                assert (points >= 2 && points <= MAX_POINTS && step > 0.0)
                    else $fatal(1, "slice_model: pulse %0d has %0d points at %g ps", code, points, step);
                for (int point = 0; point < points; point++) begin
                    count = $fscanf(fd, "%f", value);
                    assert (count == 1) else $fatal(1, "slice_model: pulse %0d ends at point %0d of %0d", code, point, points);
                    pulse[code][point] = value;
                end
                pulse_t0[code] = t0;
                pulse_step[code] = step;
                pulse_points[code] = points;
                cursor_first[code] = ceiling(t0 / UI_PS);
                cursor_last[code] = int'($floor((t0 + step * (points - 1)) / UI_PS));
                pulse_loaded[code] = 1;
                continue;
            end

            index = parameter_index(name);
            assert (index >= 0) else $fatal(1, "slice_model: unknown parameter %s in %s", name, parameter_file);
            assert (!found[index]) else $fatal(1, "slice_model: parameter %s given twice", name);
            found[index] = 1;
            if (name == "corner") begin
                count = $fscanf(fd, "%s", corner);
                continue;
            end
            count = $fscanf(fd, "%f", value);
            assert (count == 1) else $fatal(1, "slice_model: parameter %s has no number", name);
            if (index > 0 && index <= 6 * SAMPLER_FIELDS) begin
                case ((index - 1) / 6)
                    0: g_th[(index - 1) % 6] = value * 1e-3;
                    1: g_trim[(index - 1) % 6] = value * 1e-3;
                    2: offset[(index - 1) % 6] = value * 1e-3;
                    3: after_one[(index - 1) % 6] = value * 1e-3;
                    default: after_zero[(index - 1) % 6] = value * 1e-3;
                endcase
                continue;
            end
            case (index - 6 * SAMPLER_FIELDS)
                1: latency_ui = int'(value);
                2: wake_ns = value;
                3: noise = value * 1e-3;
                4: jitter_ps = value;
                5: seed = longint'(value);
                default: ;
            endcase
        end
        $fclose(fd);

        // check every parameter is present and sane
        for (index = 0; index < PARAMETER_COUNT; index++)
            assert (found[index]) else $fatal(1, "slice_model: parameter %s missing from %s", names[index], parameter_file);
        assert (latency_ui >= 0 && latency_ui < DECISIONS - HISTORY)
            else $fatal(1, "slice_model: latency_ui %0d out of range", latency_ui);
        for (int sampler = 0; sampler < 6; sampler++)
            assert (g_th[sampler] > 0.0 && g_trim[sampler] > 0.0)
                else $fatal(1, "slice_model: DAC gains of the %s sampler must be positive", sampler_names[sampler]);
        assert (wake_ns >= 0.0 && noise >= 0.0 && jitter_ps >= 0.0)
            else $fatal(1, "slice_model: wake_ns, noise_mv and jitter_ps must not be negative");
    endtask

    // pulse response at a time from its peak, clamped at the ends of its table
    function automatic real pulse_at(input int code, input real t_ps);
        real position;
        int index;
        real fraction;
        position = (t_ps - pulse_t0[code]) / pulse_step[code];
        if (position <= 0.0) return pulse[code][0];
        if (position >= real'(pulse_points[code] - 1)) return pulse[code][pulse_points[code] - 1];
        index = int'($floor(position));
        fraction = position - real'(index);
        return pulse[code][index] + fraction * (pulse[code][index + 1] - pulse[code][index]);
    endfunction

    function automatic int slot(input int index);
        return index & (HISTORY - 1);
    endfunction

    // Threshold of a sampler (0 to 5) in volts. The error samplers' preamps compress toward full scale by
    // error_compression there, as a third-order curve that stays monotonic up to 0.33.
    function automatic real threshold_volts(input int sampler, input int code);
        real linear;
        real ratio;
        linear = g_th[sampler] * code;
        if (sampler % 3 != 2 || error_compression == 0.0) return linear;
        ratio = real'(code) / FULL_SCALE;
        return linear * (1.0 - error_compression * ratio * ratio);
    endfunction

    function automatic bit stuck_decision();
        stuck_rng = stuck_rng ^ (stuck_rng >> 12);
        stuck_rng = stuck_rng ^ (stuck_rng << 25);
        stuck_rng = stuck_rng ^ (stuck_rng >> 27);
        case (stuck_mode)
            STUCK_ONE: return 1'b1;
            STUCK_ZERO: return 1'b0;
            default: return stuck_rng[40];
        endcase
    endfunction

    // send one far-end bit
    task automatic send(input logic [1:0] mode);
        bit prbs;
        bit value;
        if (next_sent < 7) prbs = PRBS_SEED[6 - next_sent];
        else prbs = prbs_window[5] ^ prbs_window[6];
        prbs_window = {prbs_window[5:0], prbs};

        case (mode)
            2'd1: if (far_bits_given) begin
                if (next_sent < far_bits_from) begin
                    sent[slot(next_sent)] = 0;
                    is_data[slot(next_sent)] = 0;
                    symbol[slot(next_sent)] = 0.0;
                    next_sent++;
                    return;
                end
                assert (next_sent - far_bits_from < far_bits.size())
                    else $fatal(1, "slice_model: the far-end bit file ends at bit %0d", far_bits.size());
                value = far_bits[next_sent - far_bits_from];
            end else value = prbs;
            2'd2: value = !prbs;
            2'd3: begin
                assert (far_word_given) else $fatal(1, "slice_model: far_mode 3 needs +far_word=HEX");
                value = far_word[next_sent & 31];
            end
            default: value = 0;
        endcase
        sent[slot(next_sent)] = value;
        is_data[slot(next_sent)] = (mode != 2'd0);
        symbol[slot(next_sent)] = (mode == 2'd0) ? 0.0 : (value ? 0.5 : -0.5);
        next_sent++;
    endtask

    // read the far end's bits, one 0 or 1 a token
    task automatic read_far_bits(input string path);
        integer fd;
        integer count;
        string token;
        string rest;
        fd = $fopen(path, "r");
        assert (fd != 0) else $fatal(1, "slice_model: cannot open far-end bit file %s", path);
        forever begin
            count = $fscanf(fd, "%s", token);
            if (count != 1) break;
            if (token.substr(0, 0) == "#") begin
                count = $fgets(rest, fd);
                continue;
            end
            assert (token == "0" || token == "1")
                else $fatal(1, "slice_model: far-end bit file %s holds %s at bit %0d", path, token, far_bits.size());
            far_bits.push_back(token == "1");
        end
        $fclose(fd);
        assert (far_bits.size() > 0) else $fatal(1, "slice_model: far-end bit file %s holds no bits", path);
    endtask

    // decide one bit with both samplers and the error sampler of its phase
    task automatic decide(input int index, input int code, input bit shaped);
        int received;
        int phase;
        real jitter;
        real v;
        real v_nominal;
        real level [0:2];
        real previous_symbol;
        bit decision [0:2];
        bit complete;

        received = index + latency_ui;
        phase = (received % 2 == 1) ? 0 : 1;
        jitter = decision_offset_ps + (use_jitter ? jitter_ps * gauss() : 0.0);
        previous_symbol = (index > 0 && shaped) ? symbol[slot(index - 1)] : 0.0;

        v = 0.0;
        v_nominal = 0.0;
        complete = 1;
        for (int k = cursor_first[code]; k <= cursor_last[code]; k++) begin
            real d;
            d = (index - k >= 0) ? symbol[slot(index - k)] : 0.0;
            if (index - k < 0 || !is_data[slot(index - k)]) complete = 0;
            if (d != 0.0 && shaped) begin
                v += d * pulse_at(code, k * UI_PS + jitter);
                v_nominal += d * pulse_at(code, k * UI_PS + eye_offset_ps);
            end
        end

        v *= pulse_scale;
        v_nominal *= pulse_scale;
        // An idle or unshaped previous bit moves no threshold.
        for (int sampler = 0; sampler < 3; sampler++) begin
            automatic int which = 3 * phase + sampler;
            automatic real move = previous_symbol > 0.0 ? after_one[which]
                                : previous_symbol < 0.0 ? after_zero[which] : 0.0;
            level[sampler] = v + offset[which] - threshold_volts(which, threshold[phase][sampler])
                             - g_trim[which] * trim[phase][sampler] - move;
            if (use_noise) level[sampler] += noise * gauss();
            decision[sampler] = (level[sampler] > 0.0);
            if (which == stuck_sampler) decision[sampler] = stuck_decision();
        end

        // select by the other phase's last decision
        previous_decision = previous_decision ? decision[0] : decision[1];
        data_ring[received % DECISIONS] = previous_decision;
        error_ring[received % DECISIONS] = decision[2];

        if (eye_fd != 0 && complete && shaped && !sleep)
            $fwrite(eye_fd, "%0d %0d %0d %.9e\n", index, sent[slot(index)], sent[slot(index - 1)], v_nominal);
        if (decision_fd != 0 && is_data[slot(index)] && shaped && !sleep)
            $fwrite(decision_fd, "%0d %0d %0d %0d %.9e %.9e %.9e\n", index, phase, sent[slot(index)],
                    previous_decision, level[0], level[1], level[2]);
    endtask

    initial begin
        dout = '0;
        err = '0;
        foreach (found[index]) found[index] = 0;
        foreach (pulse_loaded[code]) pulse_loaded[code] = 0;
        foreach (symbol[index]) begin
            symbol[index] = 0.0;
            sent[index] = 0;
            is_data[index] = 0;
        end
        foreach (data_ring[index]) begin
            data_ring[index] = 0;
            error_ring[index] = 0;
        end
        next_sent = 0;
        prbs_window = '0;
        previous_decision = 0;
        word = 0;
        spare_valid = 0;
        spare_gauss = 0.0;
        far_word = '0;

        assert ($value$plusargs("params=%s", parameter_file))
            else $fatal(1, "slice_model: no +params=FILE");
        name_parameters();
        read_parameters();

        use_noise = !$test$plusargs("no_noise") && noise > 0.0;
        use_jitter = !$test$plusargs("no_jitter") && jitter_ps > 0.0;
        far_word_given = $value$plusargs("far_word=%h", far_word);
        begin
            string bit_file;
            far_bits_given = $value$plusargs("far_bits=%s", bit_file);
            far_bits_from = 0;
            void'($value$plusargs("far_bits_from=%d", far_bits_from));
            assert (far_bits_from >= 0) else $fatal(1, "slice_model: far_bits_from %0d is negative", far_bits_from);
            if (far_bits_given) read_far_bits(bit_file);
        end
        decision_offset_ps = 0.0;
        void'($value$plusargs("decision_offset_ps=%f", decision_offset_ps));
        rng = splitmix(seed);
        if (rng == 0) rng = 64'h1;
        $display("slice_model: corner %s, latency %0d UI, wake %0.1f ns, noise %s, jitter %s", corner,
                 latency_ui, wake_ns, use_noise ? "on" : "off", use_jitter ? "on" : "off");

        // look ahead far enough for the earliest pre-cursor of any code
        lead = 0;
        for (int code = 0; code < 8; code++)
            if (pulse_loaded[code]) begin
                if (-cursor_first[code] > lead) lead = -cursor_first[code];
                assert (cursor_last[code] - cursor_first[code] + 32 + lead < HISTORY)
                    else $fatal(1, "slice_model: pulse %0d spans too many cursors", code);
            end

        // hold the outputs invalid after power-up as after a sleep, because the bias settles alike
        wake_words = ceiling(wake_ns * 1000.0 / WORD_PS);
        wake_left = wake_words;

        eye_fd = 0;
        begin
            string eye_file;
            // place the eye instant where another run decided, later than the pulse's peak by the offset
            eye_offset_ps = 0.0;
            void'($value$plusargs("eye_offset_ps=%f", eye_offset_ps));
            if ($value$plusargs("eyefile=%s", eye_file)) begin
                eye_fd = $fopen(eye_file, "w");
                assert (eye_fd != 0) else $fatal(1, "slice_model: cannot write %s", eye_file);
                $fwrite(eye_fd, "# slice_model eye %0.2f ps after the nominal instant: index bit previous v_volts\n",
                        eye_offset_ps);
            end
        end
    end

    // every decided data bit: index, phase, bit sent, decision and the three samplers' levels past
    // their thresholds
    initial begin
        string decision_file;
        decision_fd = 0;
        if ($value$plusargs("decisionfile=%s", decision_file)) begin
            decision_fd = $fopen(decision_file, "w");
            assert (decision_fd != 0) else $fatal(1, "slice_model: cannot write %s", decision_file);
            $fwrite(decision_fd, "# slice_model decisions: index phase sent data plus_v minus_v error_v\n");
        end
    end

    final begin
        if (eye_fd != 0) $fclose(eye_fd);
        if (decision_fd != 0) $fclose(decision_fd);
    end

    always @(posedge clk312) begin
        int code;
        bit shaped;
        logic [31:0] word_out;
        logic [1:0] error_out;
        longint unsigned noise_word;

        // check the pins are known. Icarus 13 evaluates $isunknown wrongly inside a condition, so an
        // XOR reduction is compared with X instead.
        assert ((^{ev_thp_ob, ev_thm_ob, ev_trp_ob, ev_trm_ob, ev_eth_ob, ev_etr_ob,
                   od_thp_ob, od_thm_ob, od_trp_ob, od_trm_ob, od_eth_ob, od_etr_ob}) !== 1'bx)
            else $fatal(1, "slice_model: a code pin is X at word %0d", word);
        assert ((^{boost, sleep, far_mode}) !== 1'bx)
            else $fatal(1, "slice_model: boost, sleep or far_mode is X at word %0d", word);

        // The boost register resets to a code that the file may lack, until management writes it.
        // Such a code is taken as no input for the first unshaped_words words.
        code = int'(boost);
        shaped = pulse_loaded[code];
        assert (shaped || word < unshaped_words)
            else $fatal(1, "slice_model: no pulse response for boost code %0d at word %0d", code, word);

        // decode offset binary
        threshold[0][0] = int'($signed({~ev_thp_ob[6], ev_thp_ob[5:0]}));
        threshold[0][1] = int'($signed({~ev_thm_ob[6], ev_thm_ob[5:0]}));
        threshold[0][2] = int'($signed({~ev_eth_ob[8], ev_eth_ob[7:0]}));
        threshold[1][0] = int'($signed({~od_thp_ob[6], od_thp_ob[5:0]}));
        threshold[1][1] = int'($signed({~od_thm_ob[6], od_thm_ob[5:0]}));
        threshold[1][2] = int'($signed({~od_eth_ob[8], od_eth_ob[7:0]}));
        trim[0][0] = int'($signed({~ev_trp_ob[5], ev_trp_ob[4:0]}));
        trim[0][1] = int'($signed({~ev_trm_ob[5], ev_trm_ob[4:0]}));
        trim[0][2] = int'($signed({~ev_etr_ob[5], ev_etr_ob[4:0]}));
        trim[1][0] = int'($signed({~od_trp_ob[5], od_trp_ob[4:0]}));
        trim[1][1] = int'($signed({~od_trm_ob[5], od_trm_ob[4:0]}));
        trim[1][2] = int'($signed({~od_etr_ob[5], od_etr_ob[4:0]}));

        // send and decide this word's bits
        while (next_sent <= 32 * word + 31 + lead) send(far_mode);
        for (int index = 32 * word; index < 32 * word + 32; index++)
            decide(index, code, shaped);

        // pack by the bit-order table
        for (int bit_index = 0; bit_index < 32; bit_index++) begin
            int phase;
            int lane;
            int place;
            phase = bit_index / 16;
            lane = (bit_index % 16) / 4;
            place = 8 * (bit_index % 4) + 2 * lane + 1 - phase;
            word_out[bit_index] = data_ring[(32 * word + place) % DECISIONS];
        end
        error_out[0] = error_ring[(32 * word + 9) % DECISIONS];
        error_out[1] = error_ring[(32 * word + 10) % DECISIONS];

        // drive zeros asleep, noise while waking, then data
        if (sleep) begin
            wake_left = wake_words;
            dout <= '0;
            err <= '0;
        end else if (wake_left > 0) begin
            wake_left--;
            noise_word = next_random();
            dout <= noise_word[31:0];
            err <= noise_word[33:32];
        end else begin
            dout <= word_out;
            err <= error_out;
        end
        word++;
    end

endmodule
