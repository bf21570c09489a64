// Offset-binary bench

`timescale 1ns / 1ps

module offset_binary_tb;
    logic signed [5:0] code6;
    logic signed [6:0] code7;
    logic signed [8:0] code9;
    logic [5:0]        pins6;
    logic [6:0]        pins7;
    logic [8:0]        pins9;
    int                mismatches = 0;

    offset_binary #(.WIDTH(6)) trim_code (.code(code6), .pins(pins6));
    offset_binary #(.WIDTH(7)) threshold_code (.code(code7), .pins(pins7));
    offset_binary #(.WIDTH(9)) level_code (.code(code9), .pins(pins9));

    // print the named cases
    task automatic show7(input int value);
        code7 = 7'(value);
        #1;
        $display("width 7 code %0d pins %02h", value, pins7);
    endtask

    initial begin
        show7(-1);
        show7(-64);
        show7(63);
        show7(0);

        // sweep every code of each width against code + half scale
        for (int value = -32; value < 32; value++) begin
            code6 = 6'(value);
            #1;
            if (int'(pins6) != value + 32)
                mismatches++;
        end
        for (int value = -64; value < 64; value++) begin
            code7 = 7'(value);
            #1;
            if (int'(pins7) != value + 64)
                mismatches++;
        end
        for (int value = -256; value < 256; value++) begin
            code9 = 9'(value);
            #1;
            if (int'(pins9) != value + 256)
                mismatches++;
        end
        $display("offset_binary sweep mismatches = %0d", mismatches);
        $display("offset_binary_tb done");
        $finish(0);
    end
endmodule
