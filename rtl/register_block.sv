// Register block

module register_block (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        reg_addr,
    input  logic [15:0]       reg_wdata,
    input  logic              reg_write,
    output logic [15:0]       reg_rdata,

    // control
    output logic              manual,
    output logic              restart,
    output logic              prbs_clear,
    output logic              scan_request,
    output logic [2:0]        boost,
    output logic              boost_write,
    output logic [11:0]       write_code,

    // settings
    output logic signed [8:0] det,
    output logic [7:0]        detect_count,
    output logic [7:0]        detect_window,
    output logic [3:0]        latency,
    output logic [7:0]        data_step_words,
    output logic [7:0]        error_step_words,
    output logic [7:0]        slot_repeats,
    output logic [7:0]        block_words,
    output logic [7:0]        fine_block_words,
    output logic [7:0]        coarse_step,
    output logic [7:0]        fine_step,
    output logic [7:0]        coarse_updates,
    output logic [7:0]        gear_updates,
    output logic [7:0]        fine_updates,
    output logic [7:0]        warm_updates,
    output logic [7:0]        dead_zone,
    output logic [7:0]        rail_updates,
    output logic signed [8:0] start_level,
    output logic [7:0]        prbs_words,
    output logic [15:0]       settle_cycles,
    output logic [15:0]       boost_settle,
    output logic [15:0]       idle_timeout,
    output logic [15:0]       data_timeout,
    output logic [15:0]       adapt_timeout,
    output logic [15:0]       prbs_timeout,
    output logic              scan_phase,
    output logic signed [8:0] scan_level,
    output logic [15:0]       scan_words,

    // status
    input  logic              trained,
    input  logic              failed,
    input  logic              trim_valid,
    input  logic              loop_valid,
    input  logic              prbs_lock,
    input  logic              data_present,
    input  logic              sleep,
    input  logic              scan_busy,
    input  logic              scan_done,
    input  logic              scan_aborted,
    input  logic [3:0]        state,
    input  logic [3:0]        cause,
    input  logic [3:0]        fail_index,
    input  logic [15:0]       prbs_errors,
    input  logic [1:0]        trim_slot,
    input  logic [7:0]        trim_repeats,
    input  logic [15:0]       scan_ones,
    input  logic [15:0]       scan_count,

    // codes
    input  logic signed [6:0] even_thp,
    input  logic signed [6:0] even_thm,
    input  logic signed [5:0] even_trp,
    input  logic signed [5:0] even_trm,
    input  logic signed [8:0] even_eth,
    input  logic signed [5:0] even_etr,
    input  logic signed [6:0] odd_thp,
    input  logic signed [6:0] odd_thm,
    input  logic signed [5:0] odd_trp,
    input  logic signed [5:0] odd_trm,
    input  logic signed [8:0] odd_eth,
    input  logic signed [5:0] odd_etr,
    input  logic signed [8:0] even_dlev11,
    input  logic signed [8:0] even_dlev01,
    input  logic signed [8:0] odd_dlev11,
    input  logic signed [8:0] odd_dlev01,
    input  logic signed [6:0] alpha
);
    logic              control_write;
    logic signed [8:0] written_level;

    assign control_write = reg_write && reg_addr == 8'h00;

    // saturate a scan level at the error threshold's rails
    always_comb begin
        if ($signed(reg_wdata) > 16'sd255)
            written_level = 9'sd255;
        else if ($signed(reg_wdata) < -16'sd255)
            written_level = -9'sd255;
        else
            written_level = reg_wdata[8:0];
    end

    // control bits and boost
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            manual       <= 1'b0;
            restart      <= 1'b0;
            prbs_clear   <= 1'b0;
            scan_request <= 1'b0;
            boost        <= 3'd7;
            boost_write  <= 1'b0;
        end else begin
            restart      <= control_write && reg_wdata[1];
            prbs_clear   <= control_write && reg_wdata[2];
            scan_request <= control_write && reg_wdata[3];
            boost_write  <= reg_write && reg_addr == 8'h08;
            if (control_write)
                manual <= reg_wdata[0];
            if (reg_write && reg_addr == 8'h08)
                boost <= reg_wdata[2:0];
        end
    end

    // Codes take a write only in manual mode, while the sequencer is stopped.
    always_comb begin
        write_code = '0;
        if (reg_write && manual) begin
            for (int code = 0; code < 6; code++) begin
                if (reg_addr == 8'h10 + 8'(code))
                    write_code[code] = 1'b1;
                if (reg_addr == 8'h18 + 8'(code))
                    write_code[code + 6] = 1'b1;
            end
        end
    end

    // settings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            det              <= 9'sd48;
            detect_count     <= 8'd4;
            detect_window    <= 8'd16;
            latency          <= 4'd4;
            data_step_words  <= 8'd1;
            error_step_words <= 8'd16;
            slot_repeats     <= 8'd4;
            block_words      <= 8'd8;
            // A 32-word block puts a phase's 128 error samples on every bit of the PRBS-7 period,
            // and the dead zone of one vote absorbs the one bit that is sampled twice.
            fine_block_words <= 8'd32;
            coarse_step      <= 8'd8;
            fine_step        <= 8'd1;
            coarse_updates   <= 8'd96;
            gear_updates     <= 8'd6;
            fine_updates     <= 8'd12;
            warm_updates     <= 8'd2;
            dead_zone        <= 8'd1;
            rail_updates     <= 8'd16;
            start_level      <= 9'sd64;
            prbs_words       <= 8'd16;
            settle_cycles    <= 16'd32;
            boost_settle     <= 16'd64;
            idle_timeout     <= 16'd4096;
            data_timeout     <= 16'd8192;
            adapt_timeout    <= 16'd4096;
            prbs_timeout     <= 16'd1024;
            scan_phase       <= 1'b0;
            scan_level       <= 9'sd0;
            scan_words       <= 16'd64;
        end else if (reg_write) begin
            case (reg_addr)
                8'h30: det <= reg_wdata[8:0];
                8'h31: detect_count <= reg_wdata[7:0];
                8'h32: detect_window <= reg_wdata[7:0];
                8'h33: latency <= reg_wdata[3:0];
                8'h34: data_step_words <= reg_wdata[7:0];
                8'h35: error_step_words <= reg_wdata[7:0];
                8'h36: slot_repeats <= reg_wdata[7:0];
                8'h37: block_words <= reg_wdata[7:0];
                8'h38: coarse_step <= reg_wdata[7:0];
                8'h39: fine_step <= reg_wdata[7:0];
                8'h3a: coarse_updates <= reg_wdata[7:0];
                8'h3b: fine_updates <= reg_wdata[7:0];
                8'h3c: warm_updates <= reg_wdata[7:0];
                8'h3d: rail_updates <= reg_wdata[7:0];
                8'h3e: start_level <= reg_wdata[8:0];
                8'h3f: prbs_words <= reg_wdata[7:0];
                8'h40: settle_cycles <= reg_wdata;
                8'h41: boost_settle <= reg_wdata;
                8'h42: idle_timeout <= reg_wdata;
                8'h43: data_timeout <= reg_wdata;
                8'h44: adapt_timeout <= reg_wdata;
                8'h45: prbs_timeout <= reg_wdata;
                8'h46: gear_updates <= reg_wdata[7:0];
                8'h47: fine_block_words <= reg_wdata[7:0];
                8'h48: dead_zone <= reg_wdata[7:0];
                8'h50: scan_phase <= reg_wdata[0];
                8'h51: scan_level <= written_level;
                8'h52: scan_words <= reg_wdata;
                default: ;
            endcase
        end
    end

    // read any address, signed fields sign-extended
    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            8'h00: reg_rdata = {15'd0, manual};
            // A point requested in the cycle before shows as busy, so a read right after the
            // start never sees the last point's done.
            8'h01: reg_rdata = {5'd0, manual, scan_aborted && !scan_request,
                                scan_done && !scan_request, scan_busy || scan_request, sleep,
                                data_present, prbs_lock, loop_valid, trim_valid, failed,
                                trained};
            8'h02: reg_rdata = {12'd0, state};
            8'h03: reg_rdata = {4'd0, fail_index, 4'd0, cause};
            8'h04: reg_rdata = prbs_errors;
            8'h05: reg_rdata = {trim_repeats, 6'd0, trim_slot};
            8'h08: reg_rdata = {13'd0, boost};
            8'h10: reg_rdata = 16'(even_thp);
            8'h11: reg_rdata = 16'(even_thm);
            8'h12: reg_rdata = 16'(even_trp);
            8'h13: reg_rdata = 16'(even_trm);
            8'h14: reg_rdata = 16'(even_eth);
            8'h15: reg_rdata = 16'(even_etr);
            8'h18: reg_rdata = 16'(odd_thp);
            8'h19: reg_rdata = 16'(odd_thm);
            8'h1a: reg_rdata = 16'(odd_trp);
            8'h1b: reg_rdata = 16'(odd_trm);
            8'h1c: reg_rdata = 16'(odd_eth);
            8'h1d: reg_rdata = 16'(odd_etr);
            8'h20: reg_rdata = 16'(even_dlev11);
            8'h21: reg_rdata = 16'(even_dlev01);
            8'h22: reg_rdata = 16'(odd_dlev11);
            8'h23: reg_rdata = 16'(odd_dlev01);
            8'h24: reg_rdata = 16'(alpha);
            8'h30: reg_rdata = 16'(det);
            8'h31: reg_rdata = {8'd0, detect_count};
            8'h32: reg_rdata = {8'd0, detect_window};
            8'h33: reg_rdata = {12'd0, latency};
            8'h34: reg_rdata = {8'd0, data_step_words};
            8'h35: reg_rdata = {8'd0, error_step_words};
            8'h36: reg_rdata = {8'd0, slot_repeats};
            8'h37: reg_rdata = {8'd0, block_words};
            8'h38: reg_rdata = {8'd0, coarse_step};
            8'h39: reg_rdata = {8'd0, fine_step};
            8'h3a: reg_rdata = {8'd0, coarse_updates};
            8'h3b: reg_rdata = {8'd0, fine_updates};
            8'h3c: reg_rdata = {8'd0, warm_updates};
            8'h3d: reg_rdata = {8'd0, rail_updates};
            8'h3e: reg_rdata = 16'(start_level);
            8'h3f: reg_rdata = {8'd0, prbs_words};
            8'h40: reg_rdata = settle_cycles;
            8'h41: reg_rdata = boost_settle;
            8'h42: reg_rdata = idle_timeout;
            8'h43: reg_rdata = data_timeout;
            8'h44: reg_rdata = adapt_timeout;
            8'h45: reg_rdata = prbs_timeout;
            8'h46: reg_rdata = {8'd0, gear_updates};
            8'h47: reg_rdata = {8'd0, fine_block_words};
            8'h48: reg_rdata = {8'd0, dead_zone};
            8'h50: reg_rdata = {15'd0, scan_phase};
            8'h51: reg_rdata = 16'(scan_level);
            8'h52: reg_rdata = scan_words;
            8'h53: reg_rdata = scan_ones;
            8'h54: reg_rdata = scan_count;
            default: reg_rdata = '0;
        endcase
    end
endmodule
