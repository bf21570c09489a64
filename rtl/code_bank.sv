// Sampler codes

module code_bank (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [1:0]        mode,
    input  logic signed [8:0] det,
    input  logic signed [6:0] alpha,
    input  logic signed [8:0] loop_even_eth,
    input  logic signed [8:0] loop_odd_eth,
    input  logic              scan_busy,
    input  logic              scan_phase,
    input  logic signed [8:0] scan_level,
    input  logic signed [6:0] trim_even_thp,
    input  logic signed [6:0] trim_even_thm,
    input  logic signed [8:0] trim_even_eth,
    input  logic signed [6:0] trim_odd_thp,
    input  logic signed [6:0] trim_odd_thm,
    input  logic signed [8:0] trim_odd_eth,
    input  logic signed [5:0] trim_even_trp,
    input  logic signed [5:0] trim_even_trm,
    input  logic signed [5:0] trim_even_etr,
    input  logic signed [5:0] trim_odd_trp,
    input  logic signed [5:0] trim_odd_trm,
    input  logic signed [5:0] trim_odd_etr,
    input  logic [11:0]       write_code,
    input  logic [15:0]       write_data,
    output logic signed [6:0] even_thp,
    output logic signed [6:0] even_thm,
    output logic signed [5:0] even_trp,
    output logic signed [5:0] even_trm,
    output logic signed [8:0] even_eth,
    output logic signed [5:0] even_etr,
    output logic signed [6:0] odd_thp,
    output logic signed [6:0] odd_thm,
    output logic signed [5:0] odd_trp,
    output logic signed [5:0] odd_trm,
    output logic signed [8:0] odd_eth,
    output logic signed [5:0] odd_etr
);
    localparam logic [1:0] MODE_DETECT = 2'd0;
    localparam logic [1:0] MODE_TRIM = 2'd1;
    localparam logic [1:0] MODE_LOOPS = 2'd2;

    logic signed [6:0] written_threshold;
    logic signed [5:0] written_trim;
    logic signed [8:0] written_level;
    logic signed [6:0] next_even_thp;
    logic signed [6:0] next_even_thm;
    logic signed [5:0] next_even_trp;
    logic signed [5:0] next_even_trm;
    logic signed [8:0] next_even_eth;
    logic signed [5:0] next_even_etr;
    logic signed [6:0] next_odd_thp;
    logic signed [6:0] next_odd_thm;
    logic signed [5:0] next_odd_trp;
    logic signed [5:0] next_odd_trm;
    logic signed [8:0] next_odd_eth;
    logic signed [5:0] next_odd_etr;

    // saturate a bus write at each field's rails
    always_comb begin
        if ($signed(write_data) > 16'sd63)
            written_threshold = 7'sd63;
        else if ($signed(write_data) < -16'sd63)
            written_threshold = -7'sd63;
        else
            written_threshold = write_data[6:0];

        if ($signed(write_data) > 16'sd31)
            written_trim = 6'sd31;
        else if ($signed(write_data) < -16'sd31)
            written_trim = -6'sd31;
        else
            written_trim = write_data[5:0];

        if ($signed(write_data) > 16'sd255)
            written_level = 9'sd255;
        else if ($signed(write_data) < -16'sd255)
            written_level = -9'sd255;
        else
            written_level = write_data[8:0];
    end

    // choose every code by mode
    always_comb begin
        next_even_thp = even_thp;
        next_even_thm = even_thm;
        next_even_trp = even_trp;
        next_even_trm = even_trm;
        next_even_eth = even_eth;
        next_even_etr = even_etr;
        next_odd_thp  = odd_thp;
        next_odd_thm  = odd_thm;
        next_odd_trp  = odd_trp;
        next_odd_trm  = odd_trm;
        next_odd_eth  = odd_eth;
        next_odd_etr  = odd_etr;

        case (mode)
            MODE_DETECT, MODE_LOOPS, MODE_TRIM: begin
                next_even_trp = trim_even_trp;
                next_even_trm = trim_even_trm;
                next_even_etr = trim_even_etr;
                next_odd_trp  = trim_odd_trp;
                next_odd_trm  = trim_odd_trm;
                next_odd_etr  = trim_odd_etr;
                next_even_thp = alpha;
                next_even_thm = -alpha;
                next_odd_thp  = alpha;
                next_odd_thm  = -alpha;
                if (mode == MODE_TRIM) begin
                    next_even_thp = trim_even_thp;
                    next_even_thm = trim_even_thm;
                    next_even_eth = trim_even_eth;
                    next_odd_thp  = trim_odd_thp;
                    next_odd_thm  = trim_odd_thm;
                    next_odd_eth  = trim_odd_eth;
                end else if (mode == MODE_LOOPS) begin
                    next_even_eth = scan_busy && !scan_phase ? scan_level : loop_even_eth;
                    next_odd_eth  = scan_busy && scan_phase ? scan_level : loop_odd_eth;
                end else begin
                    next_even_eth = det;
                    next_odd_eth  = det;
                end
            end
            default: begin
                if (write_code[0])
                    next_even_thp = written_threshold;
                if (write_code[1])
                    next_even_thm = written_threshold;
                if (write_code[2])
                    next_even_trp = written_trim;
                if (write_code[3])
                    next_even_trm = written_trim;
                if (write_code[4])
                    next_even_eth = written_level;
                if (write_code[5])
                    next_even_etr = written_trim;
                if (write_code[6])
                    next_odd_thp = written_threshold;
                if (write_code[7])
                    next_odd_thm = written_threshold;
                if (write_code[8])
                    next_odd_trp = written_trim;
                if (write_code[9])
                    next_odd_trm = written_trim;
                if (write_code[10])
                    next_odd_eth = written_level;
                if (write_code[11])
                    next_odd_etr = written_trim;
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            even_thp <= '0;
            even_thm <= '0;
            even_trp <= '0;
            even_trm <= '0;
            even_eth <= '0;
            even_etr <= '0;
            odd_thp  <= '0;
            odd_thm  <= '0;
            odd_trp  <= '0;
            odd_trm  <= '0;
            odd_eth  <= '0;
            odd_etr  <= '0;
        end else begin
            even_thp <= next_even_thp;
            even_thm <= next_even_thm;
            even_trp <= next_even_trp;
            even_trm <= next_even_trm;
            even_eth <= next_even_eth;
            even_etr <= next_even_etr;
            odd_thp  <= next_odd_thp;
            odd_thm  <= next_odd_thm;
            odd_trp  <= next_odd_trp;
            odd_trm  <= next_odd_trm;
            odd_eth  <= next_odd_eth;
            odd_etr  <= next_odd_etr;
        end
    end
endmodule
