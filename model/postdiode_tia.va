// postdiode-tia behavioural model: small signal, continuous time.
//
// Photodiode and stray capacitance cpd from in to ret, the bond from ret to
// vss, the on-chip capacitance cin of in, the feedback branch rf || cf from in
// to out, and an inverting transconductance stage in Norton form: gm from the
// in-to-outb voltage, ro from out to outb, cout from out to vss. outb holds
// the dark level. The photocurrent source is outside the model, from in to ret.
// Resistors here are noiseless; all noise is in in_density and en_density.

`include "constants.vams"
`include "disciplines.vams"

module postdiode_tia_model(in, ret, out, outb, vss);
    inout in, ret, out, outb, vss;
    electrical in, ret, out, outb, vss;
    electrical vnoise;

    branch (ret, vss) bond;
    branch (vnoise, vss) en_branch;

    // amplifier: open-loop gain a0, one pole at 1/(2 pi ro cout)
    parameter real a0 = 20 from (0:inf);
    parameter real ro = 5e3 from (0:inf);
    parameter real cout = 30e-15 from [0:inf);
    // input node and feedback
    parameter real cin = 60e-15 from [0:inf);
    parameter real rf = 1536 from (0:inf);
    // cf is what the array shows at 1.5 GHz, and its switched taps can take it below zero
    parameter real cf = 7e-15;
    // photodiode plus stray, and bond with its Q stated at fq
    parameter real cpd = 250e-15 from [0:inf);
    parameter real lbond = 2e-9 from (0:inf);
    parameter real qbond = 30 from (0:inf);
    parameter real fq = 1.5e9 from (0:inf);
    // dark level of in, out and outb
    parameter real vdark = 0.66;
    // input-referred noise: current (A/rtHz) at in, voltage (V/rtHz) of the amplifier
    parameter real in_density = 4e-12 from [0:inf);
    parameter real en_density = 1.2e-9 from [0:inf);

    real gm, rbond, vn;

    analog begin
        gm = a0 / ro;
        rbond = 2 * `M_PI * fq * lbond / qbond;

        // photodiode and stray
        I(in, ret) <+ ddt(cpd * V(in, ret));

        // bond
        V(bond) <+ rbond * I(bond) + ddt(lbond * I(bond));

        // on-chip input capacitance
        I(in, vss) <+ ddt(cin * V(in, vss));

        // feedback branch
        I(in, out) <+ V(in, out) / rf + ddt(cf * V(in, out));

        // amplifier voltage noise across 1 Ohm
        I(en_branch) <+ V(en_branch);
        I(en_branch) <+ white_noise(en_density * en_density, "amplifier_voltage");
        vn = V(en_branch);

        // transconductance stage, inverting
        I(out, outb) <+ gm * (V(in, outb) + vn);
        I(out, outb) <+ V(out, outb) / ro;
        I(out, vss) <+ ddt(cout * V(out, vss));

        // dark level
        V(outb, vss) <+ vdark;

        // input current noise
        I(in, vss) <+ white_noise(in_density * in_density, "input_current");
    end
endmodule
