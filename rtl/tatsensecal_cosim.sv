// Co-simulation wrapper for d_cosim
`timescale 1ns / 1ps

// The Icarus shim of ngspice 45 keeps each port in one 32-bit word and loops
// forever on a wider output, so the outputs are split into two ports. Read in
// order, they form one vector, most significant bit first.
module tatsensecal_cosim (
    input  logic [18:0] in,
    output logic [22:0] out_high,
    output logic [31:0] out_low
);

    logic [54:0] logic_out;

    tatsensecal_logic u_logic (
        .clk      (in[0]),
        .rst_n    (in[1]),
        .cs       (in[2]),
        .we       (in[3]),
        .a        (in[9:4]),
        .d        (in[13:10]),
        .decision (in[17:14]),
        .en       (logic_out[0]),
        .write    (logic_out[1]),
        .cal      (logic_out[2]),
        .rd       (logic_out[3]),
        .ra       (logic_out[7:4]),
        .ca       (logic_out[9:8]),
        .wd       (logic_out[13:10]),
        .trim_p   (logic_out[33:14]),
        .trim_n   (logic_out[53:34]),
        .ready    (logic_out[54])
    );

    // Release the registers' new values when the reference flip-flop in the
    // netlist toggles. It is a kit flip-flop on the same clock, so the outputs
    // follow the clock by the kit's clock-to-output at the corner.
    initial {out_high, out_low} = '0;

    always @(in[18]) {out_high, out_low} = logic_out;

    // Release the reset values as well, as soon as they appear while RST_N is
    // low. The reference flip-flop does not toggle when its output is already
    // low at the fall of RST_N, and the outputs would hold the access under
    // way through the whole reset.
    always @(in[1] or logic_out) if (!in[1]) {out_high, out_low} = logic_out;

endmodule
