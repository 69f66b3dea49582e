#!/usr/bin/env python3
"""Verilog-A model against the transistors: parameters from block simulations at the corner."""
import math

import numpy as np

from frontend import ROOT, Corner, compact_models, open_trimmed, output_noise, report, transimpedance
from tia import measure, model
from tia.ngspice import Session

MODEL = model.COMPILED

# Rf, Cf, the node capacitances and the stage's output conductance are read near the closed-loop
# bandwidth, since the small legs of the array fade at gigahertz; the transconductance at 10 MHz.
# Every parameter comes from a block, never from the closed-loop response it is compared with.
READ_FREQUENCY = 1.5e9
LOW_FREQUENCY = 10e6
NOISE_BAND = (100e6, 1e9)

# bench photodiode and bond, as in benches/photodiode.inc
PHOTODIODE = {"cpd": 250e-15, "lbond": 2e-9, "qbond": 30, "fq": 1.5e9}
END_CODES = (0, 15)


def cells(corner):
    return [f".include {corner.header}",
            f".include {corner.netlist}",
            f".include {ROOT / 'circuit' / 'postdiode_tia.spice'}",
            f".include {ROOT / 'benches' / 'supply.inc'}"]


def one_point(session, frequency):
    return session.run(f"ac lin 1 {frequency:g} {frequency:g}")


def admittance(plot, source):
    """Current delivered into the circuit by a port source, per volt of drive."""
    return complex(-plot.vector(f"i({source})")[0])


def capacitance(value, frequency):
    return value.imag / (2 * math.pi * frequency)


def white_density(plot, spectrum):
    """Median of a noise density over the white band, above flicker noise and below the poles."""
    freq = np.real(plot.vector("frequency"))
    density = np.real(plot.vector(spectrum))
    band = (freq >= NOISE_BAND[0]) & (freq <= NOISE_BAND[1])
    if not np.any(band):
        raise SystemExit("no noise points in the white band")
    return float(np.median(density[band]))


def ports(sensed):
    """AC ports on in and out through 1 F, in driven; v(sense) carries the current of one port."""
    return ["cportin in drivein 1",
            "vdrivein drivein 0 dc 0 ac 1",
            "cportout out driveout 1",
            "vdriveout driveout 0 dc 0 ac 0",
            f"hsense sense 0 {sensed} 1"]


def stage(corner):
    """tia_stages opened and loaded: gain, output resistance and input-referred voltage noise.

    The stage biases itself through an ideal 1 kH coil from out to in, with its real bias
    (bias_mirror), its replica, the CML pair and the estimated wiring. Both nodes are held for AC
    through 1 F, so Y21 and Y22 come from the port currents, and the stage is loaded exactly as
    in the circuit except for the feedback array.
    """
    lines = [f"* tia_stages opened and loaded at {corner.name}", *cells(corner),
             "ibench vdd ibias dc 50u",
             "ven en 0 dc {vdd}",
             "venb enb 0 dc 0",
             "xbias ibias en enb vbp vcas vbn vdd 0 bias_mirror",
             "xstages in inr out outr vcas vbp vdd 0 tia_stages",
             "xreplica outr inr outb 0 replica_rf",
             "xwiring in out outb inr outr vbp vcas vbn 0 core_wiring",
             "vcml vddcml 0 dc {vdd}",
             "itail vddcml tail_bias dc 50u",
             "xcml out outb cmlp cmln tail_bias vddcml 0 cml_load",
             "lloop out in 1e3",
             *ports("vdriveout"),
             *compact_models(), ".end"]
    session = Session(lines, corner.folder / "model_stage")
    session.set_temperature(corner.temperature)

    # transconductance
    y21 = admittance(one_point(session, LOW_FREQUENCY), "vdriveout")

    # the short-circuit output noise current over gm: the stage's input-referred voltage
    noise = session.run("noise v(sense) vdrivein dec 20 1e6 3e9")
    noise_voltage = white_density(noise, "inoise_spectrum")
    # Output conductance near the bandwidth, not at 10 MHz: the load's Cgd couples out to the
    # filtered vbp, which adds about a quarter to Re(Y22) above the filter's corner.
    session.alter("@vdrivein[acmag] = 0")
    session.alter("@vdriveout[acmag] = 1")
    y22 = admittance(one_point(session, READ_FREQUENCY), "vdriveout")
    session.close()

    gm = y21.real
    ro = 1 / y22.real
    return {"gm": gm, "ro": ro, "a0": gm * ro, "en_density": noise_voltage}


def gate_levels(code, supply):
    """Leg gates as the decoder drives them: a gain bit at 1 switches its leg off."""
    levels = {}
    for bit in range(4):
        off = (code >> bit) & 1
        levels[f"gon{bit}"] = supply * (1 - off)
        levels[f"goff{bit}"] = supply * off
    return levels


def array(corner, codes, dark):
    """rf_array alone: Rf, Cf and its end capacitance at out, from the two-port admittance."""
    gates = gate_levels(codes[0], corner.supply)
    lines = [f"* rf_array two-port at {corner.name}", *cells(corner),
             f"vout out 0 dc {dark:.6f} ac 1",
             f"vin in 0 dc {dark:.6f} ac 0",
             "xarray out in gon3 gon2 gon1 gon0 goff3 goff2 goff1 goff0 vdd 0 rf_array",
             *[f"v{gate} {gate} 0 dc {level:.4f}" for gate, level in gates.items()],
             *compact_models(), ".end"]
    session = Session(lines, corner.folder / "model_array")
    session.set_temperature(corner.temperature)
    found = {}
    for code in codes:
        for gate, level in gate_levels(code, corner.supply).items():
            session.alter(f"v{gate} dc = {level:.4f}")
        plot = one_point(session, READ_FREQUENCY)
        # -Y12: current into the in source per volt at out
        feedback = complex(plot.vector("i(vin)")[0])
        output = admittance(plot, "vout")
        found[code] = {"rf": 1 / feedback.real,
                       "cf": capacitance(feedback, READ_FREQUENCY),
                       "cend": capacitance(output - feedback, READ_FREQUENCY),
                       "rf_low": 1 / complex(one_point(session, LOW_FREQUENCY).vector("i(vin)")[0]).real}
    session.close()
    return found


def nodes(corner, codes, offset_code, feedback):
    """Whole in and out nodes of the circuit at each code; the in node's short-circuit noise."""
    lines = [f"* whole in and out nodes at {corner.name}", *cells(corner),
             f".include {ROOT / 'benches' / 'harness.inc'}",
             *ports("vdrivein"),
             *compact_models(), ".end"]
    session = Session(lines, corner.folder / "model_nodes")
    session.set_temperature(corner.temperature)
    for bit in range(4):
        session.alter(f"voffset{bit} dc = {corner.supply * ((offset_code >> bit) & 1):.4f}")

    found = {}
    for code in codes:
        for bit in range(4):
            session.alter(f"vgain{bit} dc = {corner.supply * ((code >> bit) & 1):.4f}")
        session.alter("@vdrivein[acmag] = 1")
        session.alter("@vdriveout[acmag] = 0")
        y11 = admittance(one_point(session, READ_FREQUENCY), "vdrivein")
        session.alter("@vdrivein[acmag] = 0")
        session.alter("@vdriveout[acmag] = 1")
        y22 = admittance(one_point(session, READ_FREQUENCY), "vdriveout")
        cf = feedback[code]["cf"]
        found[code] = {"cin": capacitance(y11, READ_FREQUENCY) - cf,
                       "cout": capacitance(y22, READ_FREQUENCY) - cf}
        if code == codes[0]:
            # short-circuit noise current of the in node, both nodes held
            session.alter("@vdriveout[acmag] = 0")
            session.alter("@vdrivein[acmag] = 1")
            noise = session.run("noise v(sense) vdrivein dec 20 1e6 3e9")
            found[code]["in_density"] = white_density(noise, "onoise_spectrum")
    session.close()
    return found


def model_response(corner, parameters):
    """The compiled model on the bench photodiode: transimpedance and output noise."""
    if not MODEL.is_file():
        raise SystemExit(f"{MODEL} is missing; build it with make model")
    lines = model.deck(MODEL, parameters, f"postdiode_tia model at {corner.name}", ["iph in ret dc 0 ac 1"])
    session = Session(lines, corner.folder / "model_run")
    response = transimpedance(session)
    noise = output_noise(session)
    session.close()
    return response, noise


def save_curves(corner, curves):
    """Transimpedance and input-referred noise density at the trimmed code, for the datasheet's plots."""
    columns = {}
    for kind, ((freq, zt, zmid), (noise_freq, density)) in curves.items():
        columns[f"{kind}_frequency"] = freq
        columns[f"{kind}_transimpedance"] = zt
        columns[f"{kind}_noise_frequency"] = noise_freq
        columns[f"{kind}_input_noise"] = density / np.interp(noise_freq, freq, zt)
    np.savez_compressed(corner.folder / "curves.npz", **columns)


def figures(freq, zt, zmid):
    return {"bw": measure.bandwidth(freq, zt, zmid), "peaking": measure.peaking_db(freq, zt, zmid),
            "zt": measure.to_dbohm(zmid)}


def main():
    corner = Corner()
    session, tester, result, _ = open_trimmed(corner)
    trimmed = result.gain_code
    codes = [trimmed] + [code for code in END_CODES if code != trimmed]

    transistors = {}
    for code in codes:
        tester.set_gain_code(code)
        response = transimpedance(session)
        transistors[code] = figures(*response)
        if code == trimmed:
            curves = {"transistor": (response, output_noise(session))}
    tester.set_gain_code(trimmed)
    operating = session.run("op")
    dark = {node: operating.scalar(node) for node in ("in", "out", "outb")}
    session.close()

    amplifier = stage(corner)
    feedback = array(corner, codes, dark["in"])
    node = nodes(corner, codes, result.offset_code, feedback)

    errors = {}
    models = {}
    for code in codes:
        parameters = {"a0": amplifier["a0"], "ro": amplifier["ro"],
                      "cout": node[code]["cout"], "cin": node[code]["cin"],
                      "rf": feedback[code]["rf"], "cf": feedback[code]["cf"],
                      **PHOTODIODE, "vdark": dark["outb"],
                      "in_density": node[trimmed]["in_density"],
                      "en_density": amplifier["en_density"]}
        response, noise = model_response(corner, parameters)
        models[code] = figures(*response)
        if code == trimmed:
            curves["model"] = (response, noise)
        errors[code] = 100 * (models[code]["bw"] / transistors[code]["bw"] - 1)

    noise = {kind: measure.input_noise(*curves[kind][1], curves[kind][0][2]) for kind in curves}
    save_curves(corner, curves)

    worst = max(codes, key=lambda code: abs(errors[code]))
    report("bw_error_pct", abs(errors[worst]))
    print(f"bw_error_worst_code = {worst}")
    print(f"gain_code = {trimmed}")
    report("bw_ghz", models[trimmed]["bw"] / 1e9)
    report("peaking_db", models[trimmed]["peaking"])
    trim = node[trimmed]
    report("a0", amplifier["a0"])
    report("gm_ms", amplifier["gm"] * 1e3)
    report("ro_ohm", amplifier["ro"])
    report("fp_ghz", 1 / (2 * math.pi * amplifier["ro"] * trim["cout"]) / 1e9)
    report("cout_ff", trim["cout"] * 1e15)
    report("cin_ff", trim["cin"] * 1e15)
    report("rf_ohm", feedback[trimmed]["rf"])
    report("rf_low_ohm", feedback[trimmed]["rf_low"])
    report("cf_ff", feedback[trimmed]["cf"] * 1e15)
    report("cend_ff", feedback[trimmed]["cend"] * 1e15)
    report("cpd_ff", PHOTODIODE["cpd"] * 1e15)
    report("vdark_v", dark["outb"])
    report("in_density_pa", trim["in_density"] * 1e12)
    report("en_density_nv", amplifier["en_density"] * 1e9)
    report("noise_model_na", noise["model"] * 1e9)
    report("noise_transistor_na", noise["transistor"] * 1e9)
    for code in codes:
        suffix = f"code{code:02d}"
        report(f"bw_model_ghz_{suffix}", models[code]["bw"] / 1e9)
        report(f"bw_transistor_ghz_{suffix}", transistors[code]["bw"] / 1e9)
        report(f"bw_error_pct_{suffix}", errors[code])
        report(f"peaking_model_db_{suffix}", models[code]["peaking"])
        report(f"peaking_transistor_db_{suffix}", transistors[code]["peaking"])
        report(f"zt_model_dbohm_{suffix}", models[code]["zt"], 5)
        report(f"zt_transistor_dbohm_{suffix}", transistors[code]["zt"], 5)


if __name__ == "__main__":
    main()
