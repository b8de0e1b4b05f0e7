// =============================================================================
// calibration_cosim.sv : calibration controller for ngspice d_cosim
// =============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first node of each instance vector to the MSB of the port,
// so the bit order below is the node order of the instance.
module calibration_cosim (
    input  logic [4:0] digital_in,   // clk rst_n en cal_start cmp
    output logic [7:0] digital_out   // code[4:0] cal_en cal_done cal_clk
);

    calibration_controller controller (
        .clk       (digital_in[4]),
        .rst_n     (digital_in[3]),
        .en        (digital_in[2]),
        .cal_start (digital_in[1]),
        .cmp       (digital_in[0]),
        .code      (digital_out[7:3]),
        .cal_en    (digital_out[2]),
        .cal_done  (digital_out[1]),
        .cal_clk   (digital_out[0])
    );

endmodule
