// Decoder RTL with a syntax error, for the synthesis failure test
module trim_decoder (
    input  logic [3:0] gain,
    output logic [3:0] gon
);
    assign gon = ~gain
endmodule
