// Bring-up sequencer

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sleep_request,
    input  logic        manual,
    input  logic        restart,
    input  logic        scan_request,
    input  logic        present,
    input  logic        window_done,
    input  logic        trim_done,
    input  logic        trim_failed,
    input  logic [1:0]  trim_failure,
    input  logic [2:0]  trim_index,
    input  logic        loops_done,
    input  logic        rail_failed,
    input  logic [2:0]  rail_index,
    input  logic        prbs_lock,
    input  logic        prbs_clean_word,
    input  logic        prbs_error_word,
    input  logic        scan_busy,
    input  logic [15:0] settle_cycles,
    input  logic [15:0] idle_timeout,
    input  logic [15:0] data_timeout,
    input  logic [15:0] adapt_timeout,
    input  logic [15:0] prbs_timeout,
    input  logic [7:0]  prbs_words,
    output logic [3:0]  state,
    output logic [1:0]  code_mode,
    output logic        awake,
    output logic        trim_start,
    output logic        trim_abort,
    output logic        loops_start_cold,
    output logic        loops_start_warm,
    output logic        loops_run,
    output logic        prbs_enable,
    output logic        prbs_restart,
    output logic        scan_start,
    output logic        scan_abort,
    output logic        sleep,
    output logic        trim_valid,
    output logic        loop_valid,
    output logic        trained,
    output logic        failed,
    output logic [3:0]  cause,
    output logic [3:0]  fail_index
);
    localparam logic [3:0] RESET = 4'd0;
    localparam logic [3:0] SETTLE = 4'd1;
    localparam logic [3:0] WAIT_IDLE = 4'd2;
    localparam logic [3:0] TRIM = 4'd3;
    localparam logic [3:0] WAIT_DATA = 4'd4;
    localparam logic [3:0] ADAPT = 4'd5;
    localparam logic [3:0] PRBS_CHECK = 4'd6;
    localparam logic [3:0] LOCKED = 4'd7;
    localparam logic [3:0] SCAN = 4'd8;
    localparam logic [3:0] SLEEP = 4'd9;
    localparam logic [3:0] MANUAL = 4'd10;
    localparam logic [3:0] FAILED = 4'd11;

    localparam logic [3:0] NONE = 4'd0;
    localparam logic [3:0] IDLE_TIMEOUT = 4'd1;
    localparam logic [3:0] TRIM_RANGE = 4'd2;
    localparam logic [3:0] TRIM_STUCK = 4'd3;
    localparam logic [3:0] SLOT_REPEAT = 4'd4;
    localparam logic [3:0] DATA_TIMEOUT = 4'd5;
    localparam logic [3:0] ADAPT_TIMEOUT = 4'd6;
    localparam logic [3:0] CODE_RAIL = 4'd7;
    localparam logic [3:0] PRBS_TIMEOUT = 4'd8;
    localparam logic [3:0] UNSETTLED = 4'd9;

    localparam logic [1:0] MODE_DETECT = 2'd0;
    localparam logic [1:0] MODE_TRIM = 2'd1;
    localparam logic [1:0] MODE_LOOPS = 2'd2;
    localparam logic [1:0] MODE_HOLD = 2'd3;

    logic [3:0]  next_state;
    logic [3:0]  next_cause;
    logic [3:0]  next_index;
    logic [15:0] timer;
    logic [7:0]  clean_words;
    logic        adapted;
    logic [1:0]  sleep_mode;
    logic        entering;

    // pick the next state
    always_comb begin
        next_state = state;
        next_cause = NONE;
        next_index = '0;
        if (sleep_request && state != SLEEP) begin
            next_state = SLEEP;
        end else if (restart && state != SLEEP) begin
            next_state = RESET;
        end else if (manual && state != MANUAL && state != SLEEP && state != RESET
                     && state != SETTLE) begin
            next_state = MANUAL;
        end else begin
            case (state)
                RESET:
                    next_state = SETTLE;
                SETTLE:
                    if (timer >= settle_cycles)
                        next_state = manual ? MANUAL : trim_valid ? WAIT_DATA : WAIT_IDLE;
                MANUAL:
                    if (!manual)
                        next_state = WAIT_IDLE;
                WAIT_IDLE:
                    if (window_done && !present) begin
                        next_state = TRIM;
                    end else if (timer >= idle_timeout) begin
                        next_state = FAILED;
                        next_cause = IDLE_TIMEOUT;
                    end
                TRIM:
                    if (trim_failed) begin
                        next_state = FAILED;
                        next_index = {1'b0, trim_index};
                        case (trim_failure)
                            2'd0: next_cause = TRIM_RANGE;
                            2'd1: next_cause = TRIM_STUCK;
                            default: next_cause = SLOT_REPEAT;
                        endcase
                    end else if (trim_done) begin
                        next_state = WAIT_DATA;
                    end
                WAIT_DATA:
                    if (window_done && present) begin
                        next_state = ADAPT;
                    end else if (timer >= data_timeout) begin
                        next_state = FAILED;
                        next_cause = DATA_TIMEOUT;
                    end
                ADAPT:
                    // The loops flag a level that never settled with done and a loop failure at
                    // once, and a code at its rail with the failure alone.
                    if (rail_failed) begin
                        next_state = FAILED;
                        next_cause = loops_done ? UNSETTLED : CODE_RAIL;
                        next_index = {1'b0, rail_index};
                    end else if (loops_done) begin
                        next_state = PRBS_CHECK;
                    end else if (timer >= adapt_timeout) begin
                        next_state = FAILED;
                        next_cause = ADAPT_TIMEOUT;
                    end
                PRBS_CHECK:
                    if (rail_failed) begin
                        next_state = FAILED;
                        next_cause = CODE_RAIL;
                        next_index = {1'b0, rail_index};
                    end else if (clean_words >= prbs_words) begin
                        next_state = LOCKED;
                    end else if (timer >= prbs_timeout) begin
                        next_state = FAILED;
                        next_cause = PRBS_TIMEOUT;
                    end
                LOCKED:
                    if (rail_failed) begin
                        next_state = FAILED;
                        next_cause = CODE_RAIL;
                        next_index = {1'b0, rail_index};
                    end else if (scan_request) begin
                        next_state = SCAN;
                    end
                SCAN:
                    if (!scan_busy)
                        next_state = LOCKED;
                SLEEP:
                    if (!sleep_request)
                        next_state = SETTLE;
                default:
                    next_state = state;
            endcase
        end
    end

    assign entering = next_state != state;

    // hold state, timer, flags and the failure
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= RESET;
            timer       <= '0;
            trim_valid  <= 1'b0;
            loop_valid  <= 1'b0;
            adapted     <= 1'b0;
            sleep_mode  <= MODE_DETECT;
            cause       <= NONE;
            fail_index  <= '0;
            clean_words <= '0;
            sleep       <= 1'b0;
            trained     <= 1'b0;
        end else begin
            state <= next_state;
            if (entering)
                timer <= '0;
            else if (timer != 16'hffff)
                timer <= timer + 16'd1;

            if (entering && next_state == FAILED) begin
                cause      <= next_cause;
                fail_index <= next_index;
            end else if (entering && state == FAILED) begin
                cause      <= NONE;
                fail_index <= '0;
            end

            // Only a sleep during trim loses the trims. After trim the codes are kept, and wake
            // goes to the wait for data, because a sending far end never gives an idle line.
            if (entering && next_state == SLEEP) begin
                loop_valid <= 1'b0;
                if (state == TRIM)
                    trim_valid <= 1'b0;
                if (state == SETTLE)
                    sleep_mode <= sleep_mode;
                else if (state == MANUAL || state == FAILED)
                    sleep_mode <= MODE_HOLD;
                else if (state == ADAPT || state == PRBS_CHECK || state == LOCKED
                         || state == SCAN)
                    sleep_mode <= MODE_LOOPS;
                else
                    sleep_mode <= MODE_DETECT;
            end

            if (entering && (next_state == RESET || next_state == TRIM
                             || (state == MANUAL && next_state == WAIT_IDLE))) begin
                trim_valid <= 1'b0;
                loop_valid <= 1'b0;
                adapted    <= 1'b0;
            end
            if (state == TRIM && next_state == WAIT_DATA)
                trim_valid <= 1'b1;
            if (state == ADAPT && next_state == PRBS_CHECK) begin
                loop_valid <= 1'b1;
                adapted    <= 1'b1;
            end

            // count error-free words in a row
            if (state != PRBS_CHECK || !prbs_lock || prbs_error_word)
                clean_words <= '0;
            else if (prbs_clean_word && clean_words != 8'hff)
                clean_words <= clean_words + 8'd1;

            // Cut the tails one cycle after the codes have been restored.
            sleep   <= state == SLEEP && timer != 16'd0;
            trained <= (state == LOCKED || state == SCAN) && prbs_lock;
        end
    end

    // hand the other blocks their controls
    always_comb begin
        case (state)
            TRIM: code_mode = MODE_TRIM;
            ADAPT, PRBS_CHECK, LOCKED, SCAN: code_mode = MODE_LOOPS;
            MANUAL, FAILED: code_mode = MODE_HOLD;
            SLEEP, SETTLE: code_mode = sleep_mode;
            default: code_mode = MODE_DETECT;
        endcase
    end

    assign awake            = state != RESET && state != SETTLE && state != SLEEP && !sleep;
    assign failed           = state == FAILED;
    assign trim_start       = entering && next_state == TRIM;
    assign trim_abort       = entering && state == TRIM;
    assign loops_start_cold = entering && state == WAIT_DATA && next_state == ADAPT && !adapted;
    assign loops_start_warm = entering && state == WAIT_DATA && next_state == ADAPT && adapted;
    assign loops_run        = state == ADAPT || state == PRBS_CHECK || state == LOCKED;
    assign prbs_enable      = state == PRBS_CHECK || state == LOCKED || state == SCAN
                              || state == MANUAL;
    assign prbs_restart     = entering && next_state == PRBS_CHECK;
    assign scan_start       = entering && state == LOCKED && next_state == SCAN;
    assign scan_abort       = entering && state == SCAN;
endmodule
