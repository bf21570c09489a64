// Offset-binary DAC code

module offset_binary #(
    parameter int WIDTH = 7
) (
    input  logic signed [WIDTH-1:0] code,
    output logic        [WIDTH-1:0] pins
);
    assign pins = {~code[WIDTH-1], code[WIDTH-2:0]};
endmodule
