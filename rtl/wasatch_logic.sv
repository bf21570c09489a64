// Wasatch-Unroll slice logic

module wasatch_logic (
    input  logic        clk312,
    input  logic        rst_n,
    input  logic [31:0] dout,
    input  logic [1:0]  err,
    input  logic        sleep_req,
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic        clk78,
    output logic        sleep,
    output logic [2:0]  boost,
    output logic [6:0]  ev_thp_ob,
    output logic [6:0]  ev_thm_ob,
    output logic [5:0]  ev_trp_ob,
    output logic [5:0]  ev_trm_ob,
    output logic [8:0]  ev_eth_ob,
    output logic [5:0]  ev_etr_ob,
    output logic [6:0]  od_thp_ob,
    output logic [6:0]  od_thm_ob,
    output logic [5:0]  od_trp_ob,
    output logic [5:0]  od_trm_ob,
    output logic [8:0]  od_eth_ob,
    output logic [5:0]  od_etr_ob,
    output logic        trained,
    output logic        failed,
    output logic [3:0]  cause,
    output logic        trim_valid,
    output logic        loop_valid,
    output logic        prbs_lock,
    output logic        data_present
);
    logic              rst312_n;
    logic              rst78_n;
    logic [1:0]        divider;
    logic [127:0]      bits;
    logic [7:0]        errors;
    logic [7:0]        current_bits;
    logic [7:0]        previous_bits;
    logic [1:0]        sleep_sync;

    logic              manual;
    logic              restart;
    logic              prbs_clear;
    logic              scan_request;
    logic              boost_write;
    logic [11:0]       write_code;
    logic signed [8:0] det;
    logic [7:0]        detect_count;
    logic [7:0]        detect_window;
    logic [3:0]        latency;
    logic [7:0]        data_step_words;
    logic [7:0]        error_step_words;
    logic [7:0]        slot_repeats;
    logic [7:0]        block_words;
    logic [7:0]        fine_block_words;
    logic [7:0]        coarse_step;
    logic [7:0]        fine_step;
    logic [7:0]        coarse_updates;
    logic [7:0]        gear_updates;
    logic [7:0]        fine_updates;
    logic [7:0]        warm_updates;
    logic [7:0]        dead_zone;
    logic [7:0]        rail_updates;
    logic signed [8:0] start_level;
    logic [7:0]        prbs_words;
    logic [15:0]       settle_cycles;
    logic [15:0]       boost_settle;
    logic [15:0]       idle_timeout;
    logic [15:0]       data_timeout;
    logic [15:0]       adapt_timeout;
    logic [15:0]       prbs_timeout;
    logic              scan_phase_setting;
    logic signed [8:0] scan_level_setting;
    logic [15:0]       scan_words;

    logic [3:0]        state;
    logic [1:0]        code_mode;
    logic              awake;
    logic              trim_start;
    logic              trim_abort;
    logic              loops_start_cold;
    logic              loops_start_warm;
    logic              loops_run;
    logic              prbs_allowed;
    logic              prbs_restart;
    logic              scan_start;
    logic              scan_abort;
    logic [3:0]        fail_index;

    logic              window_done;
    logic              trim_done;
    logic              trim_failed;
    logic [1:0]        trim_failure;
    logic [2:0]        trim_index;
    logic [1:0]        trim_slot;
    logic [7:0]        trim_repeats;
    logic signed [6:0] trim_even_thp;
    logic signed [6:0] trim_even_thm;
    logic signed [8:0] trim_even_eth;
    logic signed [6:0] trim_odd_thp;
    logic signed [6:0] trim_odd_thm;
    logic signed [8:0] trim_odd_eth;
    logic signed [5:0] trim_even_trp;
    logic signed [5:0] trim_even_trm;
    logic signed [5:0] trim_even_etr;
    logic signed [5:0] trim_odd_trp;
    logic signed [5:0] trim_odd_trm;
    logic signed [5:0] trim_odd_etr;

    logic signed [8:0] even_dlev11;
    logic signed [8:0] even_dlev01;
    logic signed [8:0] odd_dlev11;
    logic signed [8:0] odd_dlev01;
    logic signed [6:0] alpha;
    logic signed [8:0] loop_even_eth;
    logic signed [8:0] loop_odd_eth;
    logic              loops_done;
    logic              rail_failed;
    logic [2:0]        rail_index;

    logic [15:0]       prbs_errors;
    logic              prbs_clean_word;
    logic              prbs_error_word;

    logic              scan_busy;
    logic              scan_phase;
    logic signed [8:0] scan_level;
    logic              scan_done;
    logic              scan_aborted;
    logic [15:0]       scan_ones;
    logic [15:0]       scan_count;

    logic signed [6:0] even_thp;
    logic signed [6:0] even_thm;
    logic signed [5:0] even_trp;
    logic signed [5:0] even_trm;
    logic signed [8:0] even_eth;
    logic signed [5:0] even_etr;
    logic signed [6:0] odd_thp;
    logic signed [6:0] odd_thm;
    logic signed [5:0] odd_trp;
    logic signed [5:0] odd_trm;
    logic signed [8:0] odd_eth;
    logic signed [5:0] odd_etr;

    // clocks and resets
    reset_sync reset312 (
        .clk       (clk312),
        .rst_n     (rst_n),
        .rst_sync_n(rst312_n)
    );

    clock_divider divider_stage (
        .clk312(clk312),
        .rst_n (rst312_n),
        .count (divider),
        .clk78 (clk78)
    );

    // The logic reset follows the word-clock reset, which sees clk312 edges while rst_n is low,
    // because clk78 stands still during reset and a reset held from power-up has no edge.
    reset_sync reset78 (
        .clk       (clk78),
        .rst_n     (rst312_n),
        .rst_sync_n(rst78_n)
    );

    // capture
    word_capture capture (
        .clk312  (clk312),
        .rst312_n(rst312_n),
        .count   (divider),
        .dout    (dout),
        .err     (err),
        .clk78   (clk78),
        .rst78_n (rst78_n),
        .bits    (bits),
        .errors  (errors)
    );

    // pick the data bit and the bit before it for each error bit
    always_comb begin
        for (int word = 0; word < 4; word++) begin
            for (int phase = 0; phase < 2; phase++) begin
                current_bits[2 * word + phase]  = bits[32 * word + 9 + phase];
                previous_bits[2 * word + phase] = bits[32 * word + 8 + phase];
            end
        end
    end

    // synchronise the sleep request
    always_ff @(posedge clk78 or negedge rst78_n) begin
        if (!rst78_n)
            sleep_sync <= '0;
        else
            sleep_sync <= {sleep_sync[0], sleep_req};
    end

    register_block registers (
        .clk             (clk78),
        .rst_n           (rst78_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_write       (reg_write),
        .reg_rdata       (reg_rdata),
        .manual          (manual),
        .restart         (restart),
        .prbs_clear      (prbs_clear),
        .scan_request    (scan_request),
        .boost           (boost),
        .boost_write     (boost_write),
        .write_code      (write_code),
        .det             (det),
        .detect_count    (detect_count),
        .detect_window   (detect_window),
        .latency         (latency),
        .data_step_words (data_step_words),
        .error_step_words(error_step_words),
        .slot_repeats    (slot_repeats),
        .block_words     (block_words),
        .fine_block_words(fine_block_words),
        .coarse_step     (coarse_step),
        .fine_step       (fine_step),
        .coarse_updates  (coarse_updates),
        .gear_updates    (gear_updates),
        .fine_updates    (fine_updates),
        .warm_updates    (warm_updates),
        .dead_zone       (dead_zone),
        .rail_updates    (rail_updates),
        .start_level     (start_level),
        .prbs_words      (prbs_words),
        .settle_cycles   (settle_cycles),
        .boost_settle    (boost_settle),
        .idle_timeout    (idle_timeout),
        .data_timeout    (data_timeout),
        .adapt_timeout   (adapt_timeout),
        .prbs_timeout    (prbs_timeout),
        .scan_phase      (scan_phase_setting),
        .scan_level      (scan_level_setting),
        .scan_words      (scan_words),
        .trained         (trained),
        .failed          (failed),
        .trim_valid      (trim_valid),
        .loop_valid      (loop_valid),
        .prbs_lock       (prbs_lock),
        .data_present    (data_present),
        .sleep           (sleep),
        .scan_busy       (scan_busy),
        .scan_done       (scan_done),
        .scan_aborted    (scan_aborted),
        .state           (state),
        .cause           (cause),
        .fail_index      (fail_index),
        .prbs_errors     (prbs_errors),
        .trim_slot       (trim_slot),
        .trim_repeats    (trim_repeats),
        .scan_ones       (scan_ones),
        .scan_count      (scan_count),
        .even_thp        (even_thp),
        .even_thm        (even_thm),
        .even_trp        (even_trp),
        .even_trm        (even_trm),
        .even_eth        (even_eth),
        .even_etr        (even_etr),
        .odd_thp         (odd_thp),
        .odd_thm         (odd_thm),
        .odd_trp         (odd_trp),
        .odd_trm         (odd_trm),
        .odd_eth         (odd_eth),
        .odd_etr         (odd_etr),
        .even_dlev11     (even_dlev11),
        .even_dlev01     (even_dlev01),
        .odd_dlev11      (odd_dlev11),
        .odd_dlev01      (odd_dlev01),
        .alpha           (alpha)
    );

    sequencer control (
        .clk             (clk78),
        .rst_n           (rst78_n),
        .sleep_request   (sleep_sync[1]),
        .manual          (manual),
        .restart         (restart),
        .scan_request    (scan_request),
        .present         (data_present),
        .window_done     (window_done),
        .trim_done       (trim_done),
        .trim_failed     (trim_failed),
        .trim_failure    (trim_failure),
        .trim_index      (trim_index),
        .loops_done      (loops_done),
        .rail_failed     (rail_failed),
        .rail_index      (rail_index),
        .prbs_lock       (prbs_lock),
        .prbs_clean_word (prbs_clean_word),
        .prbs_error_word (prbs_error_word),
        .scan_busy       (scan_busy),
        .settle_cycles   (settle_cycles),
        .idle_timeout    (idle_timeout),
        .data_timeout    (data_timeout),
        .adapt_timeout   (adapt_timeout),
        .prbs_timeout    (prbs_timeout),
        .prbs_words      (prbs_words),
        .state           (state),
        .code_mode       (code_mode),
        .awake           (awake),
        .trim_start      (trim_start),
        .trim_abort      (trim_abort),
        .loops_start_cold(loops_start_cold),
        .loops_start_warm(loops_start_warm),
        .loops_run       (loops_run),
        .prbs_enable     (prbs_allowed),
        .prbs_restart    (prbs_restart),
        .scan_start      (scan_start),
        .scan_abort      (scan_abort),
        .sleep           (sleep),
        .trim_valid      (trim_valid),
        .loop_valid      (loop_valid),
        .trained         (trained),
        .failed          (failed),
        .cause           (cause),
        .fail_index      (fail_index)
    );

    data_detect detect (
        .clk        (clk78),
        .rst_n      (rst78_n),
        .awake      (awake),
        .errors     (errors),
        .even_eth   (even_eth),
        .odd_eth    (odd_eth),
        .det        (det),
        .latency    (latency),
        .window     (detect_window),
        .threshold  (detect_count),
        .present    (data_present),
        .window_done(window_done)
    );

    trim_control trim (
        .clk             (clk78),
        .rst_n           (rst78_n),
        .start           (trim_start),
        .cancel          (trim_abort),
        .bits            (bits),
        .errors          (errors),
        .present         (data_present),
        .window_done     (window_done),
        .det             (det),
        .latency         (latency),
        .data_step_words (data_step_words),
        .error_step_words(error_step_words),
        .slot_repeats    (slot_repeats),
        .even_thp        (trim_even_thp),
        .even_thm        (trim_even_thm),
        .even_eth        (trim_even_eth),
        .odd_thp         (trim_odd_thp),
        .odd_thm         (trim_odd_thm),
        .odd_eth         (trim_odd_eth),
        .even_trp        (trim_even_trp),
        .even_trm        (trim_even_trm),
        .even_etr        (trim_even_etr),
        .odd_trp         (trim_odd_trp),
        .odd_trm         (trim_odd_trm),
        .odd_etr         (trim_odd_etr),
        .done            (trim_done),
        .failed          (trim_failed),
        .failure         (trim_failure),
        .index           (trim_index),
        .slot            (trim_slot),
        .repeats         (trim_repeats)
    );

    level_loops loops (
        .clk             (clk78),
        .rst_n           (rst78_n),
        .load            (trim_start),
        .start_cold      (loops_start_cold),
        .start_warm      (loops_start_warm),
        .run             (loops_run),
        .present         (data_present),
        .errors          (errors),
        .current_bits    (current_bits),
        .previous_bits   (previous_bits),
        .latency         (latency),
        .block_words     (block_words),
        .fine_block_words(fine_block_words),
        .coarse_step     (coarse_step),
        .fine_step       (fine_step),
        .coarse_updates  (coarse_updates),
        .gear_updates    (gear_updates),
        .fine_updates    (fine_updates),
        .warm_updates    (warm_updates),
        .dead_zone       (dead_zone),
        .rail_updates    (rail_updates),
        .start_level     (start_level),
        .boost_write     (boost_write),
        .boost_settle    (boost_settle),
        .even_dlev11     (even_dlev11),
        .even_dlev01     (even_dlev01),
        .odd_dlev11      (odd_dlev11),
        .odd_dlev01      (odd_dlev01),
        .alpha           (alpha),
        .even_eth        (loop_even_eth),
        .odd_eth         (loop_odd_eth),
        .done            (loops_done),
        .rail_failed     (rail_failed),
        .rail_index      (rail_index)
    );

    prbs_checker prbs (
        .clk        (clk78),
        .rst_n      (rst78_n),
        .active     (prbs_allowed),
        .enable     (prbs_allowed && data_present),
        .clear      (prbs_clear || prbs_restart),
        .bits       (bits),
        .lock       (prbs_lock),
        .error_count(prbs_errors),
        .clean_word (prbs_clean_word),
        .error_word (prbs_error_word)
    );

    margin_scan scan (
        .clk         (clk78),
        .rst_n       (rst78_n),
        .request     (scan_request),
        .start       (scan_start),
        .cancel      (scan_abort),
        .phase       (scan_phase_setting),
        .point_level (scan_level_setting),
        .point_words (scan_words),
        .latency     (latency),
        .present     (data_present),
        .errors      (errors),
        .current_bits(current_bits),
        .busy        (scan_busy),
        .scan_phase  (scan_phase),
        .level       (scan_level),
        .done        (scan_done),
        .aborted     (scan_aborted),
        .ones        (scan_ones),
        .count       (scan_count)
    );

    code_bank codes (
        .clk          (clk78),
        .rst_n        (rst78_n),
        .mode         (code_mode),
        .det          (det),
        .alpha        (alpha),
        .loop_even_eth(loop_even_eth),
        .loop_odd_eth (loop_odd_eth),
        .scan_busy    (scan_busy),
        .scan_phase   (scan_phase),
        .scan_level   (scan_level),
        .trim_even_thp(trim_even_thp),
        .trim_even_thm(trim_even_thm),
        .trim_even_eth(trim_even_eth),
        .trim_odd_thp (trim_odd_thp),
        .trim_odd_thm (trim_odd_thm),
        .trim_odd_eth (trim_odd_eth),
        .trim_even_trp(trim_even_trp),
        .trim_even_trm(trim_even_trm),
        .trim_even_etr(trim_even_etr),
        .trim_odd_trp (trim_odd_trp),
        .trim_odd_trm (trim_odd_trm),
        .trim_odd_etr (trim_odd_etr),
        .write_code   (write_code),
        .write_data   (reg_wdata),
        .even_thp     (even_thp),
        .even_thm     (even_thm),
        .even_trp     (even_trp),
        .even_trm     (even_trm),
        .even_eth     (even_eth),
        .even_etr     (even_etr),
        .odd_thp      (odd_thp),
        .odd_thm      (odd_thm),
        .odd_trp      (odd_trp),
        .odd_trm      (odd_trm),
        .odd_eth      (odd_eth),
        .odd_etr      (odd_etr)
    );

    // offset binary at the DAC pins
    offset_binary #(.WIDTH(7)) ev_thp_pins (.code(even_thp), .pins(ev_thp_ob));
    offset_binary #(.WIDTH(7)) ev_thm_pins (.code(even_thm), .pins(ev_thm_ob));
    offset_binary #(.WIDTH(6)) ev_trp_pins (.code(even_trp), .pins(ev_trp_ob));
    offset_binary #(.WIDTH(6)) ev_trm_pins (.code(even_trm), .pins(ev_trm_ob));
    offset_binary #(.WIDTH(9)) ev_eth_pins (.code(even_eth), .pins(ev_eth_ob));
    offset_binary #(.WIDTH(6)) ev_etr_pins (.code(even_etr), .pins(ev_etr_ob));
    offset_binary #(.WIDTH(7)) od_thp_pins (.code(odd_thp), .pins(od_thp_ob));
    offset_binary #(.WIDTH(7)) od_thm_pins (.code(odd_thm), .pins(od_thm_ob));
    offset_binary #(.WIDTH(6)) od_trp_pins (.code(odd_trp), .pins(od_trp_ob));
    offset_binary #(.WIDTH(6)) od_trm_pins (.code(odd_trm), .pins(od_trm_ob));
    offset_binary #(.WIDTH(9)) od_eth_pins (.code(odd_eth), .pins(od_eth_ob));
    offset_binary #(.WIDTH(6)) od_etr_pins (.code(odd_etr), .pins(od_etr_ob));
endmodule
