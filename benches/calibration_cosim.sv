`timescale 1ns/1ps

// The controller and the calibration bench's input logic in one Icarus
// simulation, since an ngspice process can run only one. The logic reads cal,
// the sampling roles and the decisions where the controller has them.
module calibration_cosim (
    input  logic [14:0] in_bits,
    output logic [16:0] out_roles,
    output logic [27:0] out_codes
);

    controller_cosim control (
        .in_bits   (in_bits[13:0]),
        .out_roles (out_roles),
        .out_codes (out_codes[26:0])
    );

    calibration_input stimulus (
        .tick     (in_bits[14]),
        .cal      (out_roles[16]),
        .sampling (out_roles[7:4]),
        .cmp      (in_bits[5:2]),
        .din      (out_codes[27])
    );

endmodule
