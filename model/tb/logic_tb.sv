// Closed-loop logic testbench

`timescale 1ps / 1ps

module logic_tb;

    localparam real WORD_US = 0.0032;
    localparam int RESET_WORDS = 4;
    localparam int UNSHAPED_WORDS = 64;
    localparam int FULL_SCALE = 255;
    localparam int SCAN_POINTS = 64;
    localparam int SCAN_STEP = 8;
    localparam int POINT_POLLS = 1000;

    // sequencer states and causes
    localparam int WAIT_IDLE = 2;
    localparam int TRIM = 3;
    localparam int WAIT_DATA = 4;
    localparam int ADAPT = 5;
    localparam int SCAN = 8;
    localparam int TRIM_RANGE = 2;
    localparam int TRIM_STUCK = 3;

    // registers
    localparam logic [7:0] CONTROL = 8'h00;
    localparam logic [7:0] STATUS = 8'h01;
    localparam logic [7:0] FAILURE = 8'h03;
    localparam logic [7:0] PRBS_ERRORS = 8'h04;
    localparam logic [7:0] BOOST = 8'h08;
    localparam logic [7:0] EV_CODES = 8'h10;
    localparam logic [7:0] OD_CODES = 8'h18;
    localparam logic [7:0] EV_DLEV11 = 8'h20;
    localparam logic [7:0] EV_DLEV01 = 8'h21;
    localparam logic [7:0] OD_DLEV11 = 8'h22;
    localparam logic [7:0] OD_DLEV01 = 8'h23;
    localparam logic [7:0] ALPHA = 8'h24;
    localparam logic [7:0] SCAN_PHASE = 8'h50;
    localparam logic [7:0] SCAN_LEVEL = 8'h51;
    localparam logic [7:0] SCAN_ONES = 8'h53;
    localparam logic [7:0] SCAN_COUNT = 8'h54;
    localparam logic [7:0] TRIM_REGISTER [0:5] = '{8'h12, 8'h13, 8'h15, 8'h1A, 8'h1B, 8'h1D};
    localparam logic [7:0] CODE_REGISTER [0:11] = '{8'h10, 8'h11, 8'h12, 8'h13, 8'h14, 8'h15,
                                                     8'h18, 8'h19, 8'h1A, 8'h1B, 8'h1C, 8'h1D};
    localparam int CODE_RAIL [0:11] = '{63, 63, 31, 31, 255, 31, 63, 63, 31, 31, 255, 31};
    localparam int STUCK_NOISE = 0;
    localparam int STUCK_ONE = 1;

    logic        clk312 = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] dout;
    logic [1:0]  err;
    logic        sleep_req = 1'b0;
    logic [7:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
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
    logic [1:0]  far_mode = 2'd0;

    string case_name;
    int    cycle = 0;
    int    timeout_cycles = 150000;
    int    reset_cycle = 0;
    int    checks = 0;
    int    failures = 0;
    int    boost_code;
    real   cursor0;
    real   cursor1;
    real   isi_volts;
    real   target11_mv;
    real   target01_mv;

    // monitors
    int    parking_violations = 0;
    int    first_trim_cycle = -1;
    int    sleep_rise_cycle = -1;
    int    eth_at_sleep [0:1];
    int    eth_before_sleep [0:1];
    bit    scan_busy_at_sleep;
    int    eth_previous [0:1];
    bit    sleep_previous = 1'b0;
    bit    loop_valid_clear_asleep = 1'b1;
    bit    trim_valid_set_asleep = 1'b0;
    bit    trim_valid_kept_asleep = 1'b1;
    bit    in_scan = 1'b0;
    int    eth_after_scan [0:1];
    int    levels_after_scan [0:4];
    int    levels_at_scan [0:4];
    int    levels_at_first_point [0:4];
    int    levels_at_sleep [0:4];
    bit    scan_left = 1'b0;
    int    point_phase = 0;
    int    point_level = 0;
    int    points_entered = 0;
    int    points_left = 0;
    int    restore_misses = 0;
    int    level_misses = 0;
    int    other_misses = 0;
    bit    trained_lost = 1'b0;
    int    most_repeats [0:3];
    bit    watch_states = 1'b0;
    bit    saw_wait_idle = 1'b0;
    bit    saw_trim = 1'b0;
    bit    saw_wait_data = 1'b0;
    bit    trim_valid_rose = 1'b0;
    bit    trim_valid_previous = 1'b0;

    wasatch_logic dut (.*);
    slice_model model (.*);

    always #1600 clk312 = ~clk312;

    always @(posedge clk312) begin
        cycle <= cycle + 1;
        if (cycle >= timeout_cycles)
            $fatal(1, "logic_tb: time-out at cycle %0d in case %s", cycle, case_name);
    end

    // signed code of an offset-binary pin group
    function automatic int code_of(input logic [8:0] pins, input int width);
        int value;
        value = (int'(pins) & ((1 << width) - 1)) ^ (1 << (width - 1));
        if (value >= (1 << (width - 1))) value -= 1 << width;
        return value;
    endfunction

    function automatic string sampler_name(input int sampler);
        case (sampler)
            0: return "even +";
            1: return "even -";
            2: return "even error";
            3: return "odd +";
            4: return "odd -";
            default: return "odd error";
        endcase
    endfunction

    // unequal offsets of both signs, in volts
    function automatic real unequal_offset(input int sampler);
        case (sampler)
            0: return 12e-3;
            1: return -7e-3;
            2: return 9e-3;
            3: return 3e-3;
            4: return -15e-3;
            default: return -11e-3;
        endcase
    endfunction

    task automatic set_unequal_offsets();
        for (int sampler = 0; sampler < 6; sampler++) model.offset[sampler] = unequal_offset(sampler);
    endtask

    function automatic real absolute(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int distance(input int first, input int second);
        return first > second ? first - second : second - first;
    endfunction

    // checks and figures
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) failures++;
        $display("%s: %s", ok ? "pass" : "FAIL", what);
    endtask

    task automatic figure(input string name, input real value);
        $display("%s = %0.4f", name, value);
    endtask

    task automatic time_figure(input string name, input int cycles);
        if (cycles < 0)
            $display("%s = inf", name);
        else
            figure(name, cycles * WORD_US);
    endtask

    // waits, all on the falling clk312 edge, where every pin is stable
    task automatic wait_words(input int count);
        repeat (count) @(negedge clk312);
    endtask

    function automatic int words_of(input real microseconds);
        return int'(microseconds / WORD_US);
    endfunction

    task automatic wait_trained(input int limit, output int at);
        at = -1;
        for (int count = 0; count < limit; count++) begin
            @(negedge clk312);
            if (trained) begin
                at = cycle;
                return;
            end
        end
    endtask

    task automatic wait_failed(input int limit, output bit seen);
        seen = 1'b0;
        for (int count = 0; count < limit; count++) begin
            @(negedge clk312);
            if (failed) begin
                seen = 1'b1;
                return;
            end
        end
    endtask

    task automatic wait_state(input int state, input int limit, output bit seen);
        seen = 1'b0;
        for (int count = 0; count < limit; count++) begin
            @(negedge clk312);
            if (int'(dut.state) == state) begin
                seen = 1'b1;
                return;
            end
        end
    endtask

    task automatic wait_sleep(input bit level, input int limit, output bit seen);
        seen = 1'b0;
        for (int count = 0; count < limit; count++) begin
            @(negedge clk312);
            if (sleep == level) begin
                seen = 1'b1;
                return;
            end
        end
    endtask

    // register bus, driven between clk78 rising edges
    task automatic write_register(input logic [7:0] address, input int value);
        @(negedge clk78);
        reg_addr = address;
        reg_wdata = 16'(value);
        reg_write = 1'b1;
        @(negedge clk78);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] address, output int value);
        @(negedge clk78);
        reg_addr = address;
        #1;
        value = int'(reg_rdata);
    endtask

    task automatic read_signed(input logic [7:0] address, output int value);
        read_register(address, value);
        if (value >= 32768) value -= 65536;
    endtask

    // far end
    task automatic far_end_later(input int count, input logic [1:0] mode);
        fork
            begin
                automatic int delay = count;
                automatic logic [1:0] next_mode = mode;
                wait_words(delay);
                far_mode = next_mode;
            end
        join_none
    endtask

    // pulse of the file's boost code, with the model's scale
    function automatic real pulse_at(input real t_ps);
        real position;
        int index;
        real fraction;
        position = (t_ps - model.pulse_t0[boost_code]) / model.pulse_step[boost_code];
        index = int'($floor(position));
        if (index < 0) return model.pulse_scale * model.pulse[boost_code][0];
        if (index >= model.pulse_points[boost_code] - 1)
            return model.pulse_scale * model.pulse[boost_code][model.pulse_points[boost_code] - 1];
        fraction = position - real'(index);
        return model.pulse_scale * (model.pulse[boost_code][index] + fraction
                                    * (model.pulse[boost_code][index + 1] - model.pulse[boost_code][index]));
    endfunction

    function automatic real cursor(input int k);
        return pulse_at(k * 100.0);
    endfunction

    // Lowest and highest level of a 1 bit over the PRBS-7 period, each 5 sigma of noise and jitter
    // further out.
    task automatic one_levels(output real lowest, output real highest);
        bit pattern [0:126];
        logic [6:0] window;
        real v;
        real slope;
        real sigma;
        real symbol;
        window = 7'h7F;
        for (int n = 0; n < 127; n++) begin
            pattern[n] = window[5] ^ window[6];
            window = {window[5:0], pattern[n]};
        end
        lowest = 1.0;
        highest = -1.0;
        for (int n = 0; n < 127; n++) begin
            if (!pattern[n]) continue;
            v = 0.0;
            slope = 0.0;
            for (int k = model.cursor_first[boost_code]; k <= model.cursor_last[boost_code]; k++) begin
                symbol = pattern[((n - k) % 127 + 127) % 127] ? 0.5 : -0.5;
                v += symbol * cursor(k);
                slope += symbol * (pulse_at(k * 100.0 + 1.0) - pulse_at(k * 100.0 - 1.0)) / 2.0;
            end
            sigma = $sqrt(model.noise * model.noise + model.jitter_ps * model.jitter_ps * slope * slope);
            if (v - 5.0 * sigma < lowest) lowest = v - 5.0 * sigma;
            if (v + 5.0 * sigma > highest) highest = v + 5.0 * sigma;
        end
    endtask

    task automatic read_pulse();
        int count;
        count = 0;
        boost_code = -1;
        for (int code = 0; code < 8; code++)
            if (model.pulse_loaded[code]) begin
                count++;
                boost_code = code;
            end
        if (count != 1)
            $fatal(1, "logic_tb: the parameter file must hold one pulse response, it holds %0d", count);
        cursor0 = cursor(0);
        cursor1 = cursor(1);
        isi_volts = 0.0;
        for (int k = model.cursor_first[boost_code]; k <= model.cursor_last[boost_code]; k++)
            if (k != 0 && k != 1) isi_volts += absolute(cursor(k)) / 2.0;
    endtask

    // code of an error sampler (2 or 5) whose threshold is a level in volts, on the model's own curve
    function automatic real level_code(input int sampler, input real volts);
        int low;
        int high;
        int middle;
        real below;
        real above;
        low = -FULL_SCALE;
        high = FULL_SCALE;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (model.threshold_volts(sampler, middle) < volts) low = middle;
            else high = middle;
        end
        below = model.threshold_volts(sampler, low);
        above = model.threshold_volts(sampler, high);
        return low + (volts - below) / (above - below);
    endfunction

    // The targets are medians of the file's pulse in mV, scaled with the pulse.
    function automatic real target_volts(input real file_mv);
        return 1e-3 * file_mv * model.pulse_scale;
    endfunction

    // A loop settles where the error sampler's threshold after the class's previous bit meets the
    // median. That threshold sits its move after a 1 or a 0 from its code, less the offset that its
    // trim leaves, which is up to half a trim step (1.5 mV at 3 mV a code) and so near a code.
    function automatic real expected_dlev11(input int phase, input real residual);
        return level_code(3 * phase + 2, target_volts(target11_mv) - model.after_one[3 * phase + 2] + residual);
    endfunction

    function automatic real expected_dlev01(input int phase, input real residual);
        return level_code(3 * phase + 2, target_volts(target01_mv) - model.after_zero[3 * phase + 2] + residual);
    endfunction

    // offset (V) at the error sampler's input that its trained trim code leaves
    task automatic error_residual(input int phase, output real residual);
        int code;
        read_signed(TRIM_REGISTER[3 * phase + 2], code);
        residual = model.offset[3 * phase + 2] - model.g_trim[3 * phase + 2] * code;
    endtask

    // The model adds each offset at its sampler's input and the trim takes its own gain a code off
    // it, so a trimmed sampler holds its offset over that gain. The line is idle while the trim
    // runs, so no threshold moves with a previous bit.
    function automatic real expected_trim(input int sampler);
        return model.offset[sampler] / model.g_trim[sampler];
    endfunction

    // no speculative search unless the other phase is parked at full scale
    always @(negedge clk312) begin
        if (rst_n && dut.trim.data_search.stage != 2'd0) begin
            automatic int park = dut.trim.plus ? -63 : 63;
            automatic int other_plus = dut.trim.phase ? code_of(9'(ev_thp_ob), 7) : code_of(9'(od_thp_ob), 7);
            automatic int other_minus = dut.trim.phase ? code_of(9'(ev_thm_ob), 7) : code_of(9'(od_thm_ob), 7);
            assert (other_plus == park && other_minus == park)
            else begin
                if (parking_violations == 0) begin
                    $display("FAIL: slot %0d searches with the other phase at %0d and %0d, not %0d, at cycle %0d",
                             dut.trim.slot, other_plus, other_minus, park, cycle);
                end
                parking_violations++;
            end
        end
    end

    // watch the sleep edge, the trim slots and the states
    always @(negedge clk312) begin
        automatic int even_eth = code_of(ev_eth_ob, 9);
        automatic int odd_eth = code_of(od_eth_ob, 9);
        if (sleep && !sleep_previous) begin
            sleep_rise_cycle = cycle;
            eth_at_sleep[0] = even_eth;
            eth_at_sleep[1] = odd_eth;
            eth_before_sleep[0] = eth_previous[0];
            eth_before_sleep[1] = eth_previous[1];
            scan_busy_at_sleep = dut.scan_busy;
            levels_at_sleep[0] = int'(dut.even_dlev11);
            levels_at_sleep[1] = int'(dut.even_dlev01);
            levels_at_sleep[2] = int'(dut.odd_dlev11);
            levels_at_sleep[3] = int'(dut.odd_dlev01);
            levels_at_sleep[4] = int'(dut.alpha);
        end
        if (sleep) begin
            if (loop_valid) loop_valid_clear_asleep = 1'b0;
            if (trim_valid) trim_valid_set_asleep = 1'b1;
            if (!trim_valid) trim_valid_kept_asleep = 1'b0;
        end
        sleep_previous = sleep;
        eth_previous[0] = even_eth;
        eth_previous[1] = odd_eth;

        // levels as each point starts, codes on the first word after it
        if (!in_scan && int'(dut.state) == SCAN) begin
            levels_at_scan[0] = int'(dut.even_dlev11);
            levels_at_scan[1] = int'(dut.even_dlev01);
            levels_at_scan[2] = int'(dut.odd_dlev11);
            levels_at_scan[3] = int'(dut.odd_dlev01);
            levels_at_scan[4] = int'(dut.alpha);
            if (points_entered == 0) levels_at_first_point = levels_at_scan;
            points_entered++;
        end
        if (in_scan && int'(dut.state) != SCAN) begin
            scan_left = 1'b1;
            points_left++;
            eth_after_scan[0] = even_eth;
            eth_after_scan[1] = odd_eth;
            levels_after_scan[0] = int'(dut.even_dlev11);
            levels_after_scan[1] = int'(dut.even_dlev01);
            levels_after_scan[2] = int'(dut.odd_dlev11);
            levels_after_scan[3] = int'(dut.odd_dlev01);
            levels_after_scan[4] = int'(dut.alpha);
            if (eth_after_scan[point_phase] != levels_at_scan[2 * point_phase]) restore_misses++;
        end
        in_scan = int'(dut.state) == SCAN;

        // the point's level on the scanned phase and dLev(1,1) on the other, on every counted word
        if (in_scan && dut.scan_busy && dut.scan.settle >= dut.latency) begin
            if ((point_phase == 0 ? even_eth : odd_eth) != point_level) level_misses++;
            if ((point_phase == 0 ? odd_eth : even_eth) != levels_at_scan[2 - 2 * point_phase]) other_misses++;
        end
        if (in_scan && !trained) trained_lost = 1'b1;

        if (int'(dut.state) == TRIM) begin
            if (first_trim_cycle < 0) first_trim_cycle = cycle;
            if (int'(dut.trim_repeats) > most_repeats[dut.trim_slot])
                most_repeats[dut.trim_slot] = int'(dut.trim_repeats);
        end

        if (watch_states) begin
            if (int'(dut.state) == WAIT_IDLE) saw_wait_idle = 1'b1;
            if (int'(dut.state) == TRIM) saw_trim = 1'b1;
            if (int'(dut.state) == WAIT_DATA) saw_wait_data = 1'b1;
            if (trim_valid && !trim_valid_previous) trim_valid_rose = 1'b1;
        end
        trim_valid_previous = trim_valid;
    end

    task automatic start_watch();
        watch_states = 1'b1;
        saw_wait_idle = 1'b0;
        saw_trim = 1'b0;
        saw_wait_data = 1'b0;
        trim_valid_rose = 1'b0;
    endtask

    // reset, then write the file's boost code as management does
    task automatic power_up();
        int value;
        rst_n = 1'b0;
        wait_words(RESET_WORDS);
        rst_n = 1'b1;
        reset_cycle = cycle;
        repeat (3) @(negedge clk78);
        write_register(BOOST, boost_code);
        read_register(BOOST, value);
        check(value == boost_code && cycle < UNSHAPED_WORDS && int'(dut.state) <= 1,
              $sformatf("boost code %0d of the parameter file written at word %0d, during the settling",
                        boost_code, cycle));
    endtask

    // cold bring-up with the far end idle for 8 us, as a partner idles through bring-up
    task automatic bring_up(output int at);
        far_mode = 2'd0;
        power_up();
        far_end_later(words_of(8.0), 2'd1);
        wait_trained(words_of(40.0) - (cycle - reset_cycle), at);
        check(at >= 0, "trained within 40 us of reset");
    endtask

    task automatic check_trims(input real tolerance, input int last_sampler = 5);
        int code;
        real expected;
        for (int sampler = 0; sampler <= last_sampler; sampler++) begin
            read_signed(TRIM_REGISTER[sampler], code);
            expected = expected_trim(sampler);
            check(absolute(code - expected) <= tolerance,
                  $sformatf("%s trim %0d within %0.0f codes of %0.2f", sampler_name(sampler), code,
                            tolerance, expected));
        end
    endtask

    task automatic worst_trim_error(output real worst);
        int code;
        worst = 0.0;
        for (int sampler = 0; sampler < 6; sampler++) begin
            read_signed(TRIM_REGISTER[sampler], code);
            if (absolute(code - expected_trim(sampler)) > worst) worst = absolute(code - expected_trim(sampler));
        end
    endtask

    task automatic check_levels(input real tolerance);
        int levels [0:4];
        real dlev11 [0:1];
        real dlev01 [0:1];
        real half;
        real residual;
        for (int phase = 0; phase < 2; phase++) begin
            error_residual(phase, residual);
            dlev11[phase] = expected_dlev11(phase, residual);
            dlev01[phase] = expected_dlev01(phase, residual);
        end
        half = (dlev11[0] + dlev11[1] - dlev01[0] - dlev01[1]) / 4.0;
        read_levels(levels);
        check(absolute(levels[0] - dlev11[0]) <= tolerance,
              $sformatf("even dLev(1,1) %0d within %0.0f codes of %0.2f", levels[0], tolerance, dlev11[0]));
        check(absolute(levels[2] - dlev11[1]) <= tolerance,
              $sformatf("odd dLev(1,1) %0d within %0.0f codes of %0.2f", levels[2], tolerance, dlev11[1]));
        check(absolute(levels[1] - dlev01[0]) <= tolerance,
              $sformatf("even dLev(0,1) %0d within %0.0f codes of %0.2f", levels[1], tolerance, dlev01[0]));
        check(absolute(levels[3] - dlev01[1]) <= tolerance,
              $sformatf("odd dLev(0,1) %0d within %0.0f codes of %0.2f", levels[3], tolerance, dlev01[1]));

        // The logic rounds alpha to a whole code, which adds half a code.
        check(absolute(levels[4] - half) <= tolerance + 0.5,
              $sformatf("alpha %0d within %0.1f codes of %0.2f", levels[4], tolerance + 0.5, half));
        figure("dlev11_even", levels[0]);
        figure("dlev11_odd", levels[2]);
        figure("dlev01_even", levels[1]);
        figure("dlev01_odd", levels[3]);
        figure("alpha", levels[4]);
    endtask

    task automatic read_levels(output int levels [0:4]);
        read_signed(EV_DLEV11, levels[0]);
        read_signed(EV_DLEV01, levels[1]);
        read_signed(OD_DLEV11, levels[2]);
        read_signed(OD_DLEV01, levels[3]);
        read_signed(ALPHA, levels[4]);
    endtask

    task automatic check_levels_kept(input int earlier [0:4], input int tolerance, input string when);
        int later [0:4];
        int worst;
        read_levels(later);
        worst = 0;
        for (int index = 0; index < 5; index++)
            if (distance(later[index], earlier[index]) > worst) worst = distance(later[index], earlier[index]);
        check(worst <= tolerance,
              $sformatf("dLev and alpha within %0d codes of their values %s (%0d %0d %0d %0d %0d, then %0d %0d %0d %0d %0d)",
                        tolerance, when, earlier[0], earlier[1], earlier[2], earlier[3], earlier[4], later[0],
                        later[1], later[2], later[3], later[4]));
    endtask

    task automatic read_trims(output int codes [0:5]);
        for (int sampler = 0; sampler < 6; sampler++)
            read_signed(TRIM_REGISTER[sampler], codes[sampler]);
    endtask

    task automatic check_trims_kept(input int earlier [0:5]);
        int later [0:5];
        int moved;
        read_trims(later);
        moved = 0;
        for (int sampler = 0; sampler < 6; sampler++)
            if (later[sampler] != earlier[sampler]) moved++;
        check(moved == 0, $sformatf("trim codes unchanged (%0d %0d %0d %0d %0d %0d)", later[0], later[1], later[2],
                                    later[3], later[4], later[5]));
    endtask

    // count PRBS errors over a stretch of locked data
    task automatic check_prbs_clean(input real microseconds);
        int earlier;
        int later;
        read_register(PRBS_ERRORS, earlier);
        wait_words(words_of(microseconds));
        read_register(PRBS_ERRORS, later);
        check(later == earlier && prbs_lock && trained,
              $sformatf("no PRBS error counted in %0.1f us after trained (%0d, then %0d), lock held",
                        microseconds, earlier, later));
        figure("prbs_errors", later - earlier);
    endtask

    task automatic check_failure(input int expected_cause, input int expected_index, input string what,
                                 output int found_cause, output int found_index);
        int value;
        read_register(FAILURE, value);
        found_cause = value & 15;
        found_index = (value >> 8) & 15;
        check(failed && found_cause == expected_cause && found_index == expected_index,
              $sformatf("%s: cause %0d index %0d, expected cause %0d index %0d", what, found_cause,
                        found_index, expected_cause, expected_index));
    endtask

    // start one scan point as software does, from LOCKED
    task automatic start_point(input int level);
        point_level = level;
        write_register(SCAN_LEVEL, level);
        write_register(CONTROL, 8);
    endtask

    // poll STATUS until the point is no longer busy, then read its counts
    task automatic finish_point(output bit ended, output int ones, output int count, output int status);
        status = 0;
        for (int poll = 0; poll < POINT_POLLS; poll++) begin
            read_register(STATUS, status);
            if (!status[7]) break;
        end
        ended = !status[7] && status[8] && !status[9];
        read_register(SCAN_ONES, ones);
        read_register(SCAN_COUNT, count);
    endtask

    function automatic int scan_level(input int point);
        return -FULL_SCALE + SCAN_STEP * point;
    endfunction

    // cases
    // Print every trained code for a bench that sets the slice by hand. The running loops move the
    // error threshold between dLev(1,1) and dLev(0,1) from block to block, so eth is read as
    // dLev(1,1), where the threshold rests whenever the loops are frozen.
    task automatic print_codes();
        string names [0:5] = '{"thp", "thm", "trp", "trm", "eth", "etr"};
        int code;
        for (int index = 0; index < 6; index++) begin
            read_signed(names[index] == "eth" ? EV_DLEV11 : EV_CODES + 8'(index), code);
            figure({"code_ev_", names[index]}, code);
            read_signed(names[index] == "eth" ? OD_DLEV11 : OD_CODES + 8'(index), code);
            figure({"code_od_", names[index]}, code);
        end
        read_register(BOOST, code);
        figure("code_boost", code);
    endtask

    task automatic run_cold();
        int at;
        int value;
        int levels [0:4];
        bring_up(at);
        time_figure("train_us", at < 0 ? -1 : at - reset_cycle);
        if (at < 0) begin
            read_register(FAILURE, value);
            figure("fail_cause", value & 15);
            figure("fail_index", (value >> 8) & 15);
            read_levels(levels);
            $display("logic_tb: levels %0d %0d %0d %0d, alpha %0d, state %0d", levels[0], levels[1], levels[2],
                     levels[3], levels[4], int'(dut.state));
            return;
        end
        print_codes();
        check_trims(2.0);
        check_levels(2.0);
        check_prbs_clean(4.0);
    endtask

    task automatic run_wake();
        int at;
        int fall;
        bit seen;
        int trims [0:5];
        bring_up(at);
        if (at < 0) begin
            time_figure("wake_us", -1);
            return;
        end
        wait_words(words_of(2.0));
        read_trims(trims);

        // sleep 1 us with the far end idle
        far_mode = 2'd0;
        sleep_req = 1'b1;
        loop_valid_clear_asleep = 1'b1;
        wait_sleep(1'b1, 64, seen);
        check(seen, "sleep asserted after the request");
        wait_words(words_of(1.0));
        far_mode = 2'd1;
        wait_words(32);
        sleep_req = 1'b0;
        fall = cycle;
        check(loop_valid_clear_asleep, "loop_valid cleared during the sleep");

        wait_trained(words_of(4.0), at);
        check(at >= 0, "trained again within 4 us of the fall of sleep_req");
        time_figure("wake_us", at < 0 ? -1 : at - fall);
        check_trims_kept(trims);
        check_levels_kept(levels_at_sleep, 2, "at the sleep");
        if (at >= 0) check_prbs_clean(2.0);
    endtask

    task automatic run_scan();
        int at;
        int before_errors;
        int after_errors;
        int ones [0:SCAN_POINTS - 1];
        int count [0:SCAN_POINTS - 1];
        int points;
        int low_limit;
        int high_limit;
        bit ended;
        int status;
        bit empty;
        bit low_ok;
        bit high_ok;
        int low_points;
        int high_points;
        real lowest;
        real highest;
        real fraction;
        bit falling;
        bring_up(at);
        if (at < 0) begin
            figure("scan_points", 0);
            return;
        end
        wait_words(words_of(1.0));
        read_register(PRBS_ERRORS, before_errors);

        // scan the even threshold over its whole range, one point at a time
        point_phase = 0;
        write_register(SCAN_PHASE, point_phase);
        points = 0;
        for (int point = 0; point < SCAN_POINTS; point++) begin
            start_point(scan_level(point));
            finish_point(ended, ones[point], count[point], status);
            if (ended) points++;
        end
        wait_words(8);
        check(points == SCAN_POINTS, $sformatf("%0d of %0d points ended with scan_done", points, SCAN_POINTS));
        check(points_entered == SCAN_POINTS && points_left == SCAN_POINTS,
              $sformatf("the sequencer entered and left SCAN once a point (%0d, %0d)", points_entered, points_left));
        check(!trained_lost, "trained held through the scan");
        check(level_misses == 0 && other_misses == 0,
              $sformatf("even threshold at the point's level and odd at its dLev(1,1) on every counted word (%0d, %0d words off)",
                        level_misses, other_misses));
        check(scan_left && restore_misses == 0,
              $sformatf("even threshold back at dLev(1,1) on the first word after every point (%0d points off)",
                        restore_misses));
        check(levels_after_scan == levels_at_first_point,
              $sformatf("dLev and alpha after the last point exactly as at the first (%0d %0d %0d %0d %0d, then %0d %0d %0d %0d %0d)",
                        levels_at_first_point[0], levels_at_first_point[1], levels_at_first_point[2],
                        levels_at_first_point[3], levels_at_first_point[4], levels_after_scan[0],
                        levels_after_scan[1], levels_after_scan[2], levels_after_scan[3], levels_after_scan[4]));
        read_register(PRBS_ERRORS, after_errors);
        check(after_errors == before_errors,
              $sformatf("no PRBS error counted during the scan (%0d, then %0d)", before_errors, after_errors));

        // Allow a code of trim residue beyond the PRBS-7 levels of the 1 bits.
        one_levels(lowest, highest);
        low_limit = int'($floor(level_code(2, lowest))) - 1;
        high_limit = int'($ceil(level_code(2, highest))) + 1;
        empty = 1'b0;
        low_ok = 1'b1;
        high_ok = 1'b1;
        falling = 1'b1;
        low_points = 0;
        high_points = 0;
        fraction = 1.0;
        for (int point = 0; point < SCAN_POINTS; point++) begin
            automatic int level = scan_level(point);
            if (count[point] == 0) empty = 1'b1;
            if (count[point] > 0) begin
                if (real'(ones[point]) / count[point] > fraction + 0.1) falling = 1'b0;
                fraction = real'(ones[point]) / count[point];
            end
            if (level < low_limit) begin
                low_points++;
                if (ones[point] != count[point]) low_ok = 1'b0;
            end
            if (level > high_limit) begin
                high_points++;
                if (ones[point] != 0) high_ok = 1'b0;
            end
            $display("  level %4d: %5d of %5d", level, ones[point], count[point]);
        end
        check(!empty, "every point counted bits decided 1");
        check(falling, "fraction of ones never rises by more than 0.1 from one point to the next");
        check(low_ok && low_points > 0,
              $sformatf("no 1 bit under the level at the %0d points below %0d, under dLev(0,1) %0d", low_points,
                        low_limit, levels_at_first_point[1]));
        check(high_ok && high_points > 0,
              $sformatf("every 1 bit under the level at the %0d points above %0d, over dLev(1,1) %0d", high_points,
                        high_limit, levels_at_first_point[0]));
        figure("scan_points", points);
    endtask

    task automatic run_offsets();
        int at;
        real worst;
        set_unequal_offsets();
        bring_up(at);
        check_trims(2.0);
        worst_trim_error(worst);
        figure("trim_error_max", worst);
        if (at >= 0) check_prbs_clean(2.0);
    endtask

    task automatic run_trim_range();
        bit seen;
        int found_cause;
        int found_index;

        // The odd + sampler sits 80 mV off, past the 31 codes of a 2 mV trim.
        model.offset[3] = 80e-3;
        far_mode = 2'd0;
        power_up();
        wait_failed(words_of(20.0), seen);
        check(seen, "sequencer failed within 20 us of reset");
        check_failure(TRIM_RANGE, 3, "TRIM_RANGE on the odd + sampler", found_cause, found_index);
        check(!trim_valid, "trim_valid clear after the failure");
        check_trims(2.0, 2);
        figure("cause", found_cause);
        figure("index", found_index);
    endtask

    task automatic run_trim_stuck();
        bit seen;
        int found_cause;
        int found_index;
        int code;

        // The even - latch decides on its own noise.
        model.stuck_sampler = 1;
        model.stuck_mode = STUCK_NOISE;
        far_mode = 2'd0;
        power_up();
        wait_failed(words_of(20.0), seen);
        check(seen, "sequencer failed with a latch deciding at random");
        check_failure(TRIM_STUCK, 1, "TRIM_STUCK on the even - sampler", found_cause, found_index);
        read_signed(TRIM_REGISTER[1], code);
        check(code > -31 && code < 31, $sformatf("its search ended inside the range, at %0d", code));
        figure("noise_cause", found_cause);
        figure("noise_index", found_index);

        // A latch stuck at 1 drives its search to the rail, which the logic reports as TRIM_RANGE.
        model.stuck_sampler = 0;
        model.stuck_mode = STUCK_ONE;
        write_register(CONTROL, 2);
        wait_state(WAIT_IDLE, 2000, seen);
        check(seen, "restart went back to the wait for idle");
        wait_failed(words_of(20.0), seen);
        check(seen, "sequencer failed with a latch stuck at 1");
        check_failure(TRIM_RANGE, 0, "TRIM_RANGE on the even + sampler stuck at 1", found_cause, found_index);
        read_signed(TRIM_REGISTER[0], code);
        check(code == 31, $sformatf("its search ended at the rail, at %0d", code));
        figure("constant_cause", found_cause);
        figure("constant_index", found_index);
    endtask

    task automatic run_reach();
        int at;
        int code;
        int at_rail;
        int levels [0:4];

        // h0 + h1 of 300 mV with both DACs 15 % low
        model.pulse_scale = 0.6 / (cursor0 + cursor1);
        for (int sampler = 0; sampler < 6; sampler++) begin
            model.g_th[sampler] = 0.85 * model.g_th[sampler];
            model.g_trim[sampler] = 0.85 * model.g_trim[sampler];
        end
        read_pulse();
        figure("dlev11_mv", 1e3 * target_volts(target11_mv));
        bring_up(at);
        check_levels(2.0);
        at_rail = 0;
        for (int index = 0; index < 12; index++) begin
            read_signed(CODE_REGISTER[index], code);
            if (code == CODE_RAIL[index] || code == -CODE_RAIL[index]) at_rail++;
        end
        read_levels(levels);
        for (int index = 0; index < 4; index++)
            if (levels[index] == FULL_SCALE || levels[index] == -FULL_SCALE) at_rail++;
        if (levels[4] == 63 || levels[4] == -63) at_rail++;
        check(at_rail == 0, $sformatf("no code at its rail (%0d at a rail)", at_rail));
        figure("codes_at_rail", at_rail);
        if (at >= 0) check_prbs_clean(2.0);
    endtask

    task automatic run_reset_sending();
        int at;
        int repeats;
        bit seen;
        set_unequal_offsets();

        // reset while the far end sends, which goes idle 5 us later
        far_mode = 2'd1;
        power_up();
        wait_words(words_of(5.0));
        far_mode = 2'd0;
        check(first_trim_cycle < 0, "no trim while the far end sends");
        check(int'(dut.state) == WAIT_IDLE, "waiting for an idle line when the far end stops");
        wait_state(TRIM, words_of(2.0), seen);
        check(seen, "trim started within 2 us of an idle line");

        // send 0.3 us of data 0.6 us into the third slot
        for (int count = 0; count < words_of(10.0) && int'(dut.trim_slot) != 2; count++)
            wait_words(1);
        check(int'(dut.trim_slot) == 2 && int'(dut.state) == TRIM, "third trim slot reached");
        wait_words(words_of(0.6));
        far_mode = 2'd1;
        wait_words(words_of(0.3));
        far_mode = 2'd0;

        for (int count = 0; count < words_of(15.0) && !trim_valid && !failed; count++)
            wait_words(1);
        check(trim_valid, "trim finished after the burst");
        check(most_repeats[2] >= 1 && most_repeats[0] == 0 && most_repeats[1] == 0 && most_repeats[3] == 0,
              $sformatf("only the third slot repeated (repeats %0d %0d %0d %0d)", most_repeats[0], most_repeats[1],
                        most_repeats[2], most_repeats[3]));
        repeats = most_repeats[0] + most_repeats[1] + most_repeats[2] + most_repeats[3];
        figure("slot_repeats", repeats);

        // the far end sends again 1 us later
        wait_words(words_of(1.0));
        far_mode = 2'd1;
        wait_trained(words_of(30.0), at);
        check(at >= 0, "trained after the wait for data");
        time_figure("train_us", at < 0 ? -1 : at - reset_cycle);
        check_trims(2.0);
        if (at < 0) return;
        check_levels(2.0);
        check_prbs_clean(2.0);
    endtask

    task automatic run_sleep_trim();
        int at;
        int fall;
        bit seen;
        set_unequal_offsets();
        far_mode = 2'd0;
        power_up();

        // sleep in the second slot
        wait_state(TRIM, words_of(10.0), seen);
        for (int count = 0; count < words_of(10.0) && int'(dut.trim_slot) != 1; count++)
            wait_words(1);
        check(seen && int'(dut.trim_slot) == 1, "second trim slot reached");
        wait_words(words_of(0.2));
        sleep_req = 1'b1;
        trim_valid_set_asleep = 1'b0;
        loop_valid_clear_asleep = 1'b1;
        wait_sleep(1'b1, 64, seen);
        check(seen, "sleep asserted after the request");
        wait_words(words_of(1.0));
        check(!trim_valid_set_asleep && loop_valid_clear_asleep, "trim_valid and loop_valid clear during the sleep");

        // wake with the far end idle, which sends 8 us later
        start_watch();
        sleep_req = 1'b0;
        fall = cycle;
        far_end_later(words_of(8.0), 2'd1);
        wait_trained(words_of(40.0), at);
        check(saw_wait_idle, "wake went to the wait for idle");
        check(saw_trim && trim_valid_rose, "a full trim ran after the wake");
        check(at >= 0, "trained within 40 us of the wake");
        time_figure("retrain_us", at < 0 ? -1 : at - fall);
        check_trims(2.0);
        if (at < 0) return;
        check_levels(2.0);
        check_prbs_clean(2.0);
    endtask

    task automatic run_sleep_sending();
        int at;
        int fall;
        bit seen;
        int trims [0:5];
        far_mode = 2'd0;
        power_up();
        far_end_later(words_of(8.0), 2'd1);

        // sleep 2 us into the loops while the far end sends
        wait_state(ADAPT, words_of(20.0), seen);
        check(seen, "loops started");
        wait_words(words_of(2.0));
        read_trims(trims);
        sleep_req = 1'b1;
        trim_valid_kept_asleep = 1'b1;
        loop_valid_clear_asleep = 1'b1;
        wait_sleep(1'b1, 64, seen);
        check(seen, "sleep asserted after the request");
        wait_words(words_of(1.0));
        check(trim_valid_kept_asleep && loop_valid_clear_asleep, "trim_valid kept and loop_valid clear during the sleep");
        start_watch();
        sleep_req = 1'b0;
        fall = cycle;
        wait_trained(words_of(25.0), at);
        check(!saw_wait_idle && !saw_trim, "wake resumed without waiting for an idle line");
        check(saw_wait_data, "wake resumed at the wait for data");
        check(at >= 0, "trained within 25 us of the wake");
        time_figure("retrain_us", at < 0 ? -1 : at - fall);
        check_trims_kept(trims);
        if (at < 0) begin
            time_figure("wake_us", -1);
            return;
        end
        check_levels(2.0);

        // a warm wake from LOCKED, the far end still sending
        wait_words(words_of(2.0));
        sleep_req = 1'b1;
        wait_words(words_of(1.0));
        sleep_req = 1'b0;
        fall = cycle;
        wait_trained(words_of(4.0), at);
        check(at >= 0, "trained again within 4 us of a wake from LOCKED");
        time_figure("wake_us", at < 0 ? -1 : at - fall);
        check_trims_kept(trims);
        check_levels_kept(levels_at_sleep, 2, "at the second sleep");
        if (at >= 0) check_prbs_clean(2.0);
    endtask

    task automatic run_sleep_scan();
        int at;
        int fall;
        int status;
        int ones;
        int count;
        bit ended;
        bit seen;
        bring_up(at);
        if (at < 0) begin
            time_figure("wake_us", -1);
            return;
        end
        wait_words(words_of(1.0));

        // scan the odd threshold and sleep in the middle of its eleventh point
        point_phase = 1;
        write_register(SCAN_PHASE, point_phase);
        for (int point = 0; point < 10; point++) begin
            start_point(scan_level(point));
            finish_point(ended, ones, count, status);
            if (!ended) break;
        end
        check(ended && points_left == 10, $sformatf("ten points ended with scan_done (%0d)", points_left));
        start_point(scan_level(10));
        wait_state(SCAN, 200, seen);
        check(seen, "eleventh point started");
        wait_words(4 * 32);
        check(int'(dut.state) == SCAN && dut.scan_busy, "point still counting at the sleep request");
        sleep_req = 1'b1;
        wait_sleep(1'b1, 64, seen);
        wait_words(1);
        check(seen && sleep_rise_cycle >= 0, "sleep asserted after the request");
        check(!scan_busy_at_sleep, "point stopped before sleep was asserted");
        check(eth_before_sleep[1] == levels_at_scan[2] && eth_at_sleep[1] == levels_at_scan[2],
              $sformatf("odd threshold at dLev(1,1) %0d on the word before sleep and at it (%0d, %0d)",
                        levels_at_scan[2], eth_before_sleep[1], eth_at_sleep[1]));
        check(levels_at_sleep == levels_at_first_point,
              "dLev and alpha at the sleep exactly as at the first point");
        finish_point(ended, ones, count, status);
        check(status[9] && !status[8] && !status[7], "scan_aborted set, scan_done and scan_busy clear");

        // a point requested while asleep is refused and clears the last result
        start_point(scan_level(11));
        finish_point(ended, ones, count, status);
        check(!status[7] && !status[8] && !status[9] && ones == 0 && count == 0,
              $sformatf("point refused while asleep: status %04h, counts %0d of %0d", status, ones, count));
        wait_words(words_of(1.0));
        sleep_req = 1'b0;
        fall = cycle;
        wait_trained(words_of(4.0), at);
        check(at >= 0, "trained again within 4 us of the wake");
        time_figure("wake_us", at < 0 ? -1 : at - fall);
        check_levels_kept(levels_at_sleep, 2, "at the sleep");
        if (at >= 0) check_prbs_clean(2.0);

        // the scan runs again after the wake
        start_point(scan_level(11));
        finish_point(ended, ones, count, status);
        check(ended && count > 0 && ones == count,
              $sformatf("a point at %0d after the wake ends with scan_done, %0d of %0d", scan_level(11), ones, count));
    endtask

    task automatic run_error_curve();
        int at;
        real linear;

        // The error preamps' measured large-signal curve is not available yet, so a compression of
        // 10 % at full scale stands in for it, with h0 + h1 of 300 mV where it matters.
        model.pulse_scale = 0.6 / (cursor0 + cursor1);
        read_pulse();
        linear = target_volts(target11_mv) / model.g_th[2];
        model.error_compression = 0.1;
        figure("dlev11_linear", linear);
        figure("dlev11_expected", expected_dlev11(0, 0.0));
        bring_up(at);
        check_levels(2.0);
        if (at >= 0) check_prbs_clean(2.0);
    endtask

    // Speculative codes at the DAC pins, which the model decodes, and not the alpha register, so a
    // sign lost between the loops and the pins is seen.
    task automatic check_alpha_pins(input real tolerance, output real worst);
        int codes [0:3];
        real wanted [0:3];
        string names [0:3] = '{"even +", "even -", "odd +", "odd -"};
        int samplers [0:3] = '{0, 1, 3, 4};

        // With symbols of +-1/2 a previous 1 adds h1 / 2 to the signal, so alpha is h1 / 2 of the
        // pulse, half the difference of the two levels, in codes of each linear speculative DAC.
        codes[0] = code_of(9'(ev_thp_ob), 7);
        codes[1] = code_of(9'(ev_thm_ob), 7);
        codes[2] = code_of(9'(od_thp_ob), 7);
        codes[3] = code_of(9'(od_thm_ob), 7);
        for (int pin = 0; pin < 4; pin++)
            wanted[pin] = (pin % 2 == 0 ? 1.0 : -1.0) * cursor1 / 2.0 / model.g_th[samplers[pin]];
        worst = 0.0;
        for (int pin = 0; pin < 4; pin++) begin
            check(codes[pin] != 0 && (codes[pin] > 0) == (wanted[pin] > 0.0),
                  $sformatf("%s pins at %0d, the sign of %0.2f for h1 of %0.1f mV", names[pin], codes[pin],
                            wanted[pin], 1e3 * cursor1));
            check(absolute(codes[pin] - wanted[pin]) <= tolerance,
                  $sformatf("%s pins at %0d within %0.1f codes of %0.2f", names[pin], codes[pin], tolerance,
                            wanted[pin]));
            if (absolute(codes[pin] - wanted[pin]) > worst) worst = absolute(codes[pin] - wanted[pin]);
        end
    endtask

    task automatic run_dfe();
        int at;
        real worst;
        check(absolute(cursor1) > 0.15 * cursor0,
              $sformatf("h1 of %0.1f mV is more than 15 %% of h0 of %0.1f mV", 1e3 * cursor1, 1e3 * cursor0));
        set_unequal_offsets();
        bring_up(at);
        if (at < 0) begin
            figure("alpha_pin_error", FULL_SCALE);
            return;
        end
        check_trims(2.0);
        check_levels(2.0);
        @(negedge clk312);
        check_alpha_pins(2.5, worst);
        figure("alpha_pin_error", worst);
        check_prbs_clean(4.0);
    endtask

    initial begin
        for (int slot = 0; slot < 4; slot++) most_repeats[slot] = 0;
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "logic_tb: no +case=NAME");
        void'($value$plusargs("timeout_cycles=%d", timeout_cycles));
        if (!$value$plusargs("dlev11_mv=%f", target11_mv) || !$value$plusargs("dlev01_mv=%f", target01_mv))
            $fatal(1, "logic_tb: no +dlev11_mv=MV and +dlev01_mv=MV targets");

        // set the case up once the model has read its file
        #1;
        model.unshaped_words = UNSHAPED_WORDS;
        read_pulse();
        $display("logic_tb: case %s, boost code %0d, h0 + h1 = %0.1f mV, residual ISI %0.1f mV", case_name,
                 boost_code, 1e3 * (cursor0 + cursor1) / 2.0, 1e3 * isi_volts);
        $display("logic_tb: median dLev(1,1) %0.2f and dLev(0,1) %0.2f mV", target11_mv, target01_mv);
        check(model.use_noise && model.use_jitter && model.noise > 0.0 && model.jitter_ps > 0.0,
              $sformatf("model noise %0.2f mV and jitter %0.2f ps on", 1e3 * model.noise, model.jitter_ps));

        case (case_name)
            "cold": run_cold();
            "wake": run_wake();
            "scan": run_scan();
            "offsets": run_offsets();
            "trim_range": run_trim_range();
            "trim_stuck": run_trim_stuck();
            "reach": run_reach();
            "reset_sending": run_reset_sending();
            "sleep_trim": run_sleep_trim();
            "sleep_sending": run_sleep_sending();
            "sleep_scan": run_sleep_scan();
            "error_curve": run_error_curve();
            "dfe": run_dfe();
            default: $fatal(1, "logic_tb: unknown case %s", case_name);
        endcase

        check(parking_violations == 0,
              $sformatf("every speculative search ran with the other phase parked (%0d words off)",
                        parking_violations));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
