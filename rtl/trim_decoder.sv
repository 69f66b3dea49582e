// Trim decoder of the transimpedance amplifier, purely combinational.
// Gain code 0 switches every feedback leg on, the lowest feedback resistance.
module trim_decoder (
    input  logic [3:0] gain,
    input  logic [3:0] offset,
    input  logic       en,
    input  logic       loop_en,
    output logic [3:0] gon,
    output logic [3:0] goff,
    output logic [2:0] mag,
    output logic       tosig,
    output logic       torep,
    output logic       enb,
    output logic       lon,
    output logic       lonb
);

    // Feedback legs, transmission gate halves
    assign gon  = {4{en}} & ~gain;
    assign goff = ~gon;

    // Offset current side and magnitude
    assign mag   = en ? offset[2:0] : 3'b000;
    assign tosig = en & ~offset[3];
    assign torep = en & offset[3];

    assign enb = ~en;

    // Offset loop mode
    assign lon  = en & loop_en;
    assign lonb = ~lon;

endmodule
