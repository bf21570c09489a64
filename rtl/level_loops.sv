// dLev and alpha loops

module level_loops (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic              start_cold,
    input  logic              start_warm,
    input  logic              run,
    input  logic              present,
    input  logic [7:0]        errors,
    input  logic [7:0]        current_bits,
    input  logic [7:0]        previous_bits,
    input  logic [3:0]        latency,
    input  logic [7:0]        block_words,
    input  logic [7:0]        fine_block_words,
    input  logic [7:0]        coarse_step,
    input  logic [7:0]        fine_step,
    input  logic [7:0]        coarse_updates,
    input  logic [7:0]        gear_updates,
    input  logic [7:0]        fine_updates,
    input  logic [7:0]        warm_updates,
    input  logic [7:0]        dead_zone,
    input  logic [7:0]        rail_updates,
    input  logic signed [8:0] start_level,
    input  logic              boost_write,
    input  logic [15:0]       boost_settle,
    output logic signed [8:0] even_dlev11,
    output logic signed [8:0] even_dlev01,
    output logic signed [8:0] odd_dlev11,
    output logic signed [8:0] odd_dlev01,
    output logic signed [6:0] alpha,
    output logic signed [8:0] even_eth,
    output logic signed [8:0] odd_eth,
    output logic              done,
    output logic              rail_failed,
    output logic [2:0]        rail_index
);
    // The top carries one failure flag and index from the loops. A level that never settled raises
    // rail_failed together with done, which a code at its rail never does.
    localparam logic signed [9:0] LEVEL_RAIL = 10'sd255;
    localparam logic signed [10:0] ALPHA_RAIL = 11'sd63;
    localparam logic [1:0] COARSE = 2'd0;
    localparam logic [1:0] GEARS = 2'd1;
    localparam logic [1:0] FINE = 2'd2;
    localparam logic [1:0] STILL = 2'd0;
    localparam logic [1:0] UP = 2'd1;
    localparam logic [1:0] DOWN = 2'd2;
    localparam logic [1:0] SETTLED = 2'd3;

    logic               target_01;
    logic [1:0]         stage;
    logic [7:0]         gear_step;
    logic [7:0]         first_gear;
    logic [7:0]         halved;
    logic               use_first_gear;
    logic               more_gears;
    logic [7:0]         stage_words;
    logic [7:0]         stage_limit;
    logic signed [10:0] stage_dead_zone;
    logic               warm;
    logic               frozen;
    logic [15:0]        freeze;
    logic [3:0]         settle;
    logic [7:0]         words;
    logic               present_held;
    logic [7:0]         updates;
    logic signed [10:0] even_net;
    logic signed [10:0] odd_net;
    logic signed [3:0]  even_vote;
    logic signed [3:0]  odd_vote;
    logic signed [10:0] even_total;
    logic signed [10:0] odd_total;
    logic               measuring;
    logic               last_word;
    logic signed [9:0]  step;
    logic signed [8:0]  even_next;
    logic signed [8:0]  odd_next;
    logic signed [10:0] alpha_sum;
    logic [7:0]         fine_limit;
    logic [7:0]         rail_count [0:4];
    logic [4:0]         at_rail;
    logic               rail_hit;
    logic [2:0]         rail_hit_index;
    logic [1:0]         even_move;
    logic [1:0]         odd_move;
    logic [3:0][1:0]    coarse_move;
    logic [3:0]         crossed;
    logic [3:0]         crossed_next;
    logic [3:0][1:0]    trend;
    logic [3:0][1:0]    trend_next;
    logic [3:0][1:0]    fine_moves;
    logic [3:0][1:0]    fine_moves_next;
    logic [3:0]         drifting;
    logic [2:0]         drift_index;
    logic               updating;
    logic [3:0]         chosen;
    logic [3:0][1:0]    level_move;

    function automatic logic signed [8:0] move(input logic signed [8:0] level,
                                                input logic signed [10:0] total,
                                                input logic signed [9:0] amount,
                                                input logic signed [10:0] margin);
        logic signed [9:0] moved;
        moved = {level[8], level};
        if (total > margin)
            moved = moved + amount;
        else if (total < -margin)
            moved = moved - amount;
        if (moved > LEVEL_RAIL)
            moved = LEVEL_RAIL;
        else if (moved < -LEVEL_RAIL)
            moved = -LEVEL_RAIL;
        return moved[8:0];
    endfunction

    function automatic logic [1:0] direction(input logic signed [8:0] level,
                                             input logic signed [8:0] moved);
        if (moved > level)
            return UP;
        if (moved < level)
            return DOWN;
        return STILL;
    endfunction

    // A fine update that holds a level, or moves it against its earlier fine moves, settles it.
    function automatic logic [1:0] follow(input logic [1:0] state, input logic [1:0] moved);
        if (state == SETTLED || moved == STILL)
            return SETTLED;
        if (state == STILL || state == moved)
            return moved;
        return SETTLED;
    endfunction

    assign frozen     = !run || freeze != 16'd0;
    assign measuring  = settle >= latency;
    assign last_word  = measuring && {1'b0, words} + 9'd1 >= {1'b0, stage_words};
    assign fine_limit = warm ? warm_updates : fine_updates;

    // Short blocks at the coarse step carry the levels from the start, and the step then halves
    // down to the fine step on long blocks. Near its target a level is pulled by only a few
    // percent of its votes, so a short block votes almost at random and the level wanders by
    // several codes.
    always_comb begin
        case (stage)
            COARSE: begin
                step            = {2'b00, coarse_step};
                stage_words     = block_words;
                stage_limit     = coarse_updates;
                stage_dead_zone = '0;
            end
            GEARS: begin
                step            = {2'b00, gear_step};
                stage_words     = fine_block_words;
                stage_limit     = gear_updates;
                stage_dead_zone = '0;
            end
            default: begin
                step            = {2'b00, fine_step};
                stage_words     = fine_block_words;
                stage_limit     = fine_limit;
                stage_dead_zone = {3'b000, dead_zone};
            end
        endcase
    end

    // pick the next step, skipping stages without updates
    assign first_gear     = coarse_step >> 1;
    assign use_first_gear = gear_updates != 8'd0 && first_gear > fine_step;
    assign halved         = (stage == COARSE ? coarse_step : gear_step) >> 1;
    assign more_gears     = gear_updates != 8'd0 && halved > fine_step;

    // vote on the pairs of the block target
    always_comb begin
        even_vote = '0;
        odd_vote  = '0;
        for (int word = 0; word < 4; word++) begin
            if (current_bits[2 * word] && previous_bits[2 * word] != target_01)
                even_vote = errors[2 * word] ? even_vote + 4'sd1 : even_vote - 4'sd1;
            if (current_bits[2 * word + 1] && previous_bits[2 * word + 1] != target_01)
                odd_vote = errors[2 * word + 1] ? odd_vote + 4'sd1 : odd_vote - 4'sd1;
        end
        even_total = even_net + {{7{even_vote[3]}}, even_vote};
        odd_total  = odd_net + {{7{odd_vote[3]}}, odd_vote};
        even_next  = move(target_01 ? even_dlev01 : even_dlev11, even_total, step, stage_dead_zone);
        odd_next   = move(target_01 ? odd_dlev01 : odd_dlev11, odd_total, step, stage_dead_zone);
    end

    // judge the moves of this block's two levels
    assign updating  = !frozen && last_word && present_held && present;
    assign even_move = direction(target_01 ? even_dlev01 : even_dlev11, even_next);
    assign odd_move  = direction(target_01 ? odd_dlev01 : odd_dlev11, odd_next);

    assign chosen        = target_01 ? 4'b1010 : 4'b0101;
    assign level_move[0] = even_move;
    assign level_move[1] = even_move;
    assign level_move[2] = odd_move;
    assign level_move[3] = odd_move;

    always_comb begin
        for (int level = 0; level < 4; level++) begin
            crossed_next[level]    = crossed[level];
            trend_next[level]      = trend[level];
            fine_moves_next[level] = fine_moves[level];
            if (chosen[level] && stage == COARSE && level_move[level] != STILL
                && coarse_move[level] != STILL && level_move[level] != coarse_move[level])
                crossed_next[level] = 1'b1;
            if (chosen[level] && stage == FINE) begin
                trend_next[level] = follow(trend[level], level_move[level]);
                if (fine_moves[level] != 2'd3)
                    fine_moves_next[level] = fine_moves[level] + 2'd1;
            end
        end

        // A level judged on two or more fine updates that all went the same way has not settled.
        drift_index = '0;
        for (int level = 0; level < 4; level++)
            drifting[level] = fine_moves_next[level] >= 2'd2
                              && (trend_next[level] == UP || trend_next[level] == DOWN);
        for (int level = 3; level >= 0; level--)
            if (drifting[level])
                drift_index = 3'(level);
    end

    // count the words of a block, then update the target's levels
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            even_dlev11  <= '0;
            even_dlev01  <= '0;
            odd_dlev11   <= '0;
            odd_dlev01   <= '0;
            target_01    <= 1'b0;
            stage        <= COARSE;
            gear_step    <= '0;
            warm         <= 1'b0;
            settle       <= '0;
            words        <= '0;
            present_held <= 1'b1;
            updates      <= '0;
            even_net     <= '0;
            odd_net      <= '0;
            done         <= 1'b0;
            crossed      <= '0;
            for (int level = 0; level < 4; level++) begin
                coarse_move[level] <= STILL;
                trend[level]       <= STILL;
                fine_moves[level]  <= '0;
            end
        end else if (load) begin
            even_dlev11 <= start_level;
            even_dlev01 <= start_level;
            odd_dlev11  <= start_level;
            odd_dlev01  <= start_level;
            done        <= 1'b0;
        end else if (start_cold || start_warm) begin
            target_01    <= 1'b0;
            gear_step    <= first_gear;
            if (start_warm)
                stage <= FINE;
            else if (coarse_updates != 8'd0)
                stage <= COARSE;
            else if (use_first_gear)
                stage <= GEARS;
            else
                stage <= FINE;
            warm         <= start_warm;
            settle       <= '0;
            words        <= '0;
            present_held <= 1'b1;
            updates      <= '0;
            even_net     <= '0;
            odd_net      <= '0;
            done         <= 1'b0;
            crossed      <= '0;
            for (int level = 0; level < 4; level++) begin
                coarse_move[level] <= STILL;
                trend[level]       <= STILL;
                fine_moves[level]  <= '0;
            end
        end else if (frozen) begin
            target_01    <= 1'b0;
            settle       <= '0;
            words        <= '0;
            present_held <= 1'b1;
            even_net     <= '0;
            odd_net      <= '0;
        end else if (!measuring) begin
            settle       <= settle + 4'd1;
            present_held <= present_held && present;
        end else if (!last_word) begin
            words        <= words + 8'd1;
            even_net     <= even_total;
            odd_net      <= odd_total;
            present_held <= present_held && present;
        end else begin
            settle       <= '0;
            words        <= '0;
            even_net     <= '0;
            odd_net      <= '0;
            present_held <= 1'b1;
            target_01    <= !target_01;

            // The detect gates every update, so an idle line leaves the levels where they are.
            if (updating) begin
                if (target_01) begin
                    even_dlev01 <= even_next;
                    odd_dlev01  <= odd_next;
                end else begin
                    even_dlev11 <= even_next;
                    odd_dlev11  <= odd_next;
                end
                crossed    <= crossed_next;
                trend      <= trend_next;
                fine_moves <= fine_moves_next;
                for (int level = 0; level < 4; level++)
                    if (stage == COARSE && chosen[level] && level_move[level] != STILL)
                        coarse_move[level] <= level_move[level];

                // The coarse step ends once every level has turned back across its target, or
                // after COARSE_UPDATES blocks. A level that never turns runs into its rail.
                if (stage == COARSE && crossed_next != 4'hf && updates + 8'd1 < stage_limit) begin
                    updates <= updates + 8'd1;
                end else if (stage != COARSE && updates + 8'd1 < stage_limit) begin
                    updates <= updates + 8'd1;
                end else if (stage == FINE) begin
                    // A code that reaches its rail on this block holds done back, so that the
                    // sequencer reads the rail and not an unsettled level.
                    if (!rail_hit)
                        done <= 1'b1;
                end else begin
                    stage     <= more_gears ? GEARS : FINE;
                    gear_step <= halved;
                    updates   <= '0;
                    for (int level = 0; level < 4; level++) begin
                        trend[level]      <= STILL;
                        fine_moves[level] <= '0;
                    end
                end
            end
        end
    end

    // set alpha to half the level difference, averaged over the phases
    assign alpha_sum = (11'(even_dlev11) - 11'(even_dlev01) + 11'(odd_dlev11) - 11'(odd_dlev01)
                        + 11'sd2) >>> 2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            alpha <= '0;
        else if (alpha_sum > ALPHA_RAIL)
            alpha <= 7'sd63;
        else if (alpha_sum < -ALPHA_RAIL)
            alpha <= -7'sd63;
        else
            alpha <= alpha_sum[6:0];
    end

    // freeze both loops while the CTLE settles after a boost write
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            freeze <= '0;
        else if (boost_write)
            freeze <= boost_settle;
        else if (freeze != 16'd0)
            freeze <= freeze - 16'd1;
    end

    assign even_eth = !frozen && target_01 ? even_dlev01 : even_dlev11;
    assign odd_eth  = !frozen && target_01 ? odd_dlev01 : odd_dlev11;

    // fail on a code held at its rail for a block of updates
    assign at_rail[0] = even_dlev11 == 9'sd255 || even_dlev11 == -9'sd255;
    assign at_rail[1] = even_dlev01 == 9'sd255 || even_dlev01 == -9'sd255;
    assign at_rail[2] = odd_dlev11 == 9'sd255 || odd_dlev11 == -9'sd255;
    assign at_rail[3] = odd_dlev01 == 9'sd255 || odd_dlev01 == -9'sd255;
    assign at_rail[4] = alpha == 7'sd63 || alpha == -7'sd63;

    always_comb begin
        rail_hit       = 1'b0;
        rail_hit_index = '0;
        for (int code = 4; code >= 0; code--) begin
            if (at_rail[code] && {1'b0, rail_count[code]} + 9'd1 >= {1'b0, rail_updates}) begin
                rail_hit       = 1'b1;
                rail_hit_index = 3'(code);
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int code = 0; code < 5; code++)
                rail_count[code] <= '0;
            rail_failed <= 1'b0;
            rail_index  <= '0;
        end else if (start_cold || start_warm) begin
            for (int code = 0; code < 5; code++)
                rail_count[code] <= '0;
            rail_failed <= 1'b0;
            rail_index  <= '0;
        end else if (updating) begin
            for (int code = 0; code < 5; code++) begin
                if (!at_rail[code])
                    rail_count[code] <= '0;
                else if (rail_count[code] != 8'hff)
                    rail_count[code] <= rail_count[code] + 8'd1;
            end
            if (!rail_failed && rail_hit) begin
                rail_failed <= 1'b1;
                rail_index  <= rail_hit_index;
            end else if (!rail_failed && !done && stage == FINE && updates + 8'd1 >= stage_limit
                         && drifting != 4'h0) begin
                rail_failed <= 1'b1;
                rail_index  <= drift_index;
            end
        end
    end
endmodule
