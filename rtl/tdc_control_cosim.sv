// ----------------------------------------------------------------------------
// tdc_control_cosim.sv   Vector ports of tdc_control for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

// ivlng carries each port in one 32-bit word, so the 37 inputs are split
// into two vectors. d_cosim lists every vector from its most significant
// bit and the ports in the order below.
//
//   din_control  {done, fire, conv, rst_n, clk}
//   din_therm    therm[32:1]
//   dout         {preset, dn, up, clr_last_n, clr_n, arm, cal, err, ovf,
//                 valid, code[12:0]}

module tdc_control_cosim (
    input  logic [4:0]  din_control,
    input  logic [32:1] din_therm,
    output logic [22:0] dout
);

    tdc_control control (
        .clk        (din_control[0]),
        .rst_n      (din_control[1]),
        .conv       (din_control[2]),
        .fire       (din_control[3]),
        .done       (din_control[4]),
        .therm      (din_therm),
        .code       (dout[12:0]),
        .valid      (dout[13]),
        .ovf        (dout[14]),
        .err        (dout[15]),
        .cal        (dout[16]),
        .arm        (dout[17]),
        .clr_n      (dout[18]),
        .clr_last_n (dout[19]),
        .up         (dout[20]),
        .dn         (dout[21]),
        .preset     (dout[22])
    );

    // activity dump for the power bench's OpenSTA run
`ifdef DUMP_ACTIVITY
    initial begin
        $dumpfile("tdc_control.vcd");
        $dumpvars(0, control);
    end
`endif

endmodule
