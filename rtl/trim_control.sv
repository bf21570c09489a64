// Trim slots

module trim_control (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              cancel,
    input  logic [127:0]      bits,
    input  logic [7:0]        errors,
    input  logic              present,
    input  logic              window_done,
    input  logic signed [8:0] det,
    input  logic [3:0]        latency,
    input  logic [7:0]        data_step_words,
    input  logic [7:0]        error_step_words,
    input  logic [7:0]        slot_repeats,
    output logic signed [6:0] even_thp,
    output logic signed [6:0] even_thm,
    output logic signed [8:0] even_eth,
    output logic signed [6:0] odd_thp,
    output logic signed [6:0] odd_thm,
    output logic signed [8:0] odd_eth,
    output logic signed [5:0] even_trp,
    output logic signed [5:0] even_trm,
    output logic signed [5:0] even_etr,
    output logic signed [5:0] odd_trp,
    output logic signed [5:0] odd_trm,
    output logic signed [5:0] odd_etr,
    output logic              done,
    output logic              failed,
    output logic [1:0]        failure,
    output logic [2:0]        index,
    output logic [1:0]        slot,
    output logic [7:0]        repeats
);
    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] RUN = 2'd1;
    localparam logic [1:0] CHECK = 2'd2;

    localparam logic [1:0] FAIL_RANGE = 2'd0;
    localparam logic [1:0] FAIL_STUCK = 2'd1;
    localparam logic [1:0] FAIL_REPEAT = 2'd2;

    localparam logic signed [6:0] PARK = 7'sd63;

    logic [1:0]        stage;
    logic              slot_start;
    logic              seen;
    logic              phase;
    logic              plus;
    logic              error_slot;
    logic [63:0]       phase_bits;
    logic [6:0]        data_ones;
    logic [6:0]        error_ones;
    logic signed [5:0] data_code;
    logic signed [5:0] error_code;
    logic              data_done;
    logic              error_done;
    logic              data_passed;
    logic              error_passed;
    logic              data_rail;
    logic              error_rail;
    logic [2:0]        data_index;
    logic [2:0]        error_index;
    logic signed [5:0] even_trp_store;
    logic signed [5:0] even_trm_store;
    logic signed [5:0] even_etr_store;
    logic signed [5:0] odd_trp_store;
    logic signed [5:0] odd_trm_store;
    logic signed [5:0] odd_etr_store;

    // Slots run even +, even -, odd +, odd -. The error sampler of the slot's phase is searched
    // alongside the + sampler.
    assign phase       = slot[1];
    assign plus        = !slot[0];
    assign error_slot  = !slot[0];
    assign data_index  = phase ? (plus ? 3'd3 : 3'd4) : (plus ? 3'd0 : 3'd1);
    assign error_index = phase ? 3'd5 : 3'd2;

    // count the ones of the samplers under search
    always_comb begin
        for (int bit_index = 0; bit_index < 64; bit_index++)
            phase_bits[bit_index] = phase ? bits[2 * bit_index] : bits[2 * bit_index + 1];
        data_ones = '0;
        for (int bit_index = 0; bit_index < 64; bit_index++)
            data_ones = data_ones + {6'd0, phase_bits[bit_index]};
        error_ones = '0;
        for (int word = 0; word < 4; word++)
            error_ones = error_ones + {6'd0, phase ? errors[2 * word + 1] : errors[2 * word]};
    end

    trim_search data_search (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (slot_start),
        .cancel    (cancel),
        .ones      (data_ones),
        .samples   (7'd64),
        .step_words(data_step_words),
        .latency   (latency),
        .code      (data_code),
        .done      (data_done),
        .passed    (data_passed),
        .at_rail   (data_rail)
    );

    trim_search error_search (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (slot_start && error_slot),
        .cancel    (cancel),
        .ones      (error_ones),
        .samples   (7'd4),
        .step_words(error_step_words),
        .latency   (latency),
        .code      (error_code),
        .done      (error_done),
        .passed    (error_passed),
        .at_rail   (error_rail)
    );

    // run the slots, repeating one that saw data
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage          <= IDLE;
            slot           <= '0;
            slot_start     <= 1'b0;
            seen           <= 1'b0;
            repeats        <= '0;
            done           <= 1'b0;
            failed         <= 1'b0;
            failure        <= FAIL_RANGE;
            index          <= '0;
            even_trp_store <= '0;
            even_trm_store <= '0;
            even_etr_store <= '0;
            odd_trp_store  <= '0;
            odd_trm_store  <= '0;
            odd_etr_store  <= '0;
        end else if (cancel) begin
            stage      <= IDLE;
            slot_start <= 1'b0;
        end else begin
            slot_start <= 1'b0;
            case (stage)
                IDLE: begin
                    if (start) begin
                        stage          <= RUN;
                        slot           <= '0;
                        slot_start     <= 1'b1;
                        seen           <= 1'b0;
                        repeats        <= '0;
                        done           <= 1'b0;
                        failed         <= 1'b0;
                        failure        <= FAIL_RANGE;
                        index          <= '0;
                        even_trp_store <= '0;
                        even_trm_store <= '0;
                        even_etr_store <= '0;
                        odd_trp_store  <= '0;
                        odd_trm_store  <= '0;
                        odd_etr_store  <= '0;
                    end
                end
                RUN: begin
                    seen <= seen || present;
                    if (!slot_start && data_done && (!error_slot || error_done))
                        stage <= CHECK;
                end
                default: begin
                    seen <= seen || present;

                    // decide once a full window after the searches has been seen
                    if (window_done) begin
                        if (seen || present) begin
                            if (repeats >= slot_repeats) begin
                                failed  <= 1'b1;
                                failure <= FAIL_REPEAT;
                                index   <= {1'b0, slot};
                                stage   <= IDLE;
                            end else begin
                                repeats    <= repeats + 8'd1;
                                seen       <= 1'b0;
                                slot_start <= 1'b1;
                                stage      <= RUN;
                            end
                        end else begin
                            case ({phase, plus})
                                2'b01: even_trp_store <= data_code;
                                2'b00: even_trm_store <= data_code;
                                2'b11: odd_trp_store <= data_code;
                                default: odd_trm_store <= data_code;
                            endcase
                            if (error_slot && !phase)
                                even_etr_store <= error_code;
                            if (error_slot && phase)
                                odd_etr_store <= error_code;

                            if (!data_passed) begin
                                failed  <= 1'b1;
                                failure <= data_rail ? FAIL_RANGE : FAIL_STUCK;
                                index   <= data_index;
                                stage   <= IDLE;
                            end else if (error_slot && !error_passed) begin
                                failed  <= 1'b1;
                                failure <= error_rail ? FAIL_RANGE : FAIL_STUCK;
                                index   <= error_index;
                                stage   <= IDLE;
                            end else if (slot == 2'd3) begin
                                done  <= 1'b1;
                                stage <= IDLE;
                            end else begin
                                slot       <= slot + 2'd1;
                                repeats    <= '0;
                                seen       <= 1'b0;
                                slot_start <= 1'b1;
                                stage      <= RUN;
                            end
                        end
                    end
                end
            endcase
        end
    end

    // park the other phase so that its decisions force this phase's select
    always_comb begin
        even_thp = '0;
        even_thm = '0;
        odd_thp  = '0;
        odd_thm  = '0;
        even_eth = det;
        odd_eth  = det;
        if (phase) begin
            even_thp = plus ? -PARK : PARK;
            even_thm = plus ? -PARK : PARK;
            if (error_slot)
                odd_eth = '0;
        end else begin
            odd_thp = plus ? -PARK : PARK;
            odd_thm = plus ? -PARK : PARK;
            if (error_slot)
                even_eth = '0;
        end
    end

    // show the search codes on the samplers under search
    always_comb begin
        even_trp = even_trp_store;
        even_trm = even_trm_store;
        even_etr = even_etr_store;
        odd_trp  = odd_trp_store;
        odd_trm  = odd_trm_store;
        odd_etr  = odd_etr_store;
        if (stage != IDLE) begin
            case ({phase, plus})
                2'b01: even_trp = data_code;
                2'b00: even_trm = data_code;
                2'b11: odd_trp = data_code;
                default: odd_trm = data_code;
            endcase
            if (error_slot && !phase)
                even_etr = error_code;
            if (error_slot && phase)
                odd_etr = error_code;
        end
    end
endmodule
