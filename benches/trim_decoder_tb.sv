// Self-checking bench of the trim decoder against a reference model of its function.
// Prints "summary NAME VALUE" lines; benches/logic_bench.py reads them.
`timescale 1ns/10ps

module trim_decoder_tb;

    localparam int WIDTH = 16;
    localparam int SHOWN = 10;

    logic [3:0] gain;
    logic [3:0] offset;
    logic       en;
    logic       loop_en;
    wire  [3:0] gon;
    wire  [3:0] goff;
    wire  [2:0] mag;
    wire        tosig;
    wire        torep;
    wire        enb;
    wire        lon;
    wire        lonb;

    trim_decoder dut (
        .gain(gain), .offset(offset), .en(en), .loop_en(loop_en),
        .gon(gon), .goff(goff), .mag(mag), .tosig(tosig), .torep(torep), .enb(enb),
        .lon(lon), .lonb(lonb)
    );

    wire [WIDTH-1:0] outputs = {gon, goff, mag, tosig, torep, enb, lon, lonb};

    int cases_power_up = 0;
    int cases_codes = 0;
    int cases_disabled = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int shown = 0;

    // Reference model, two-state
    function automatic logic [WIDTH-1:0] reference(bit [3:0] g, bit [3:0] o, bit e, bit l);
        bit [3:0] on;
        bit [2:0] m;
        on = {4{e}} & ~g;
        m  = e ? o[2:0] : 3'b000;
        return {on, ~on, m, e & ~o[3], e & o[3], ~e, e & l, ~(e & l)};
    endfunction

    function automatic logic level4(int code);
        case (code)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic show(string phase);
        if (shown < SHOWN)
            $display("mismatch %s gain=%b offset=%b en=%b loop_en=%b outputs=%b expected=%b",
                     phase, gain, offset, en, loop_en, outputs, reference(gain, offset, en, loop_en));
        shown++;
    endtask

    // Inputs all defined: every output must equal the reference
    task automatic check_defined(string phase);
        logic [WIDTH-1:0] expected;
        #1;
        expected = reference(gain, offset, en, loop_en);
        if ($isunknown(outputs))
            unknown_outputs++;
        if (outputs !== expected) begin
            failures++;
            show(phase);
        end
    endtask

    // Enable low, other inputs possibly undefined: every output known and equal to the reference
    task automatic check_disabled();
        logic [WIDTH-1:0] expected;
        bit wrong;
        #1;
        expected = reference(4'b0000, 4'b0000, 1'b0, 1'b0);
        wrong = 0;
        for (int index = 0; index < WIDTH; index++)
            if (!$isunknown(outputs[index]) && outputs[index] !== expected[index])
                wrong = 1;
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            show("disabled");
        end
        if (wrong) begin
            failures++;
            show("disabled");
        end
    endtask

    initial begin
        // Power-up: inputs undefined, then defined
        #1;
        gain = 4'b0000;
        offset = 4'b0000;
        en = 1'b1;
        loop_en = 1'b0;
        check_defined("power_up");
        cases_power_up++;

        // Every gain code, offset code, enable and loop enable state
        for (int loop = 0; loop < 2; loop++)
            for (int enable = 0; enable < 2; enable++)
                for (int g = 0; g < 16; g++)
                    for (int o = 0; o < 16; o++) begin
                        gain = g[3:0];
                        offset = o[3:0];
                        en = enable[0];
                        loop_en = loop[0];
                        check_defined("code");
                        cases_codes++;
                    end

        // Enable low with every bus bit and loop_en at 0, 1, x or z
        en = 1'b0;
        for (int code = 0; code < 4 ** 9; code++) begin
            for (int index = 0; index < 4; index++) begin
                gain[index] = level4((code >> (2 * index)) & 3);
                offset[index] = level4((code >> (2 * index + 8)) & 3);
            end
            loop_en = level4((code >> 16) & 3);
            check_disabled();
            cases_disabled++;
        end

        $display("summary cases_power_up %0d", cases_power_up);
        $display("summary cases_codes %0d", cases_codes);
        $display("summary cases_disabled %0d", cases_disabled);
        $display("summary failures %0d", failures);
        $display("summary unknown_outputs %0d", unknown_outputs);
        $display("summary end");
        $finish;
    end

endmodule
