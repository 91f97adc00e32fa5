`timescale 1ns/1ps

// Every output vector is kept within 32 bits, because ngspice's Icarus shim
// passes only the first word of a vector value and stalls on a wider port.
module controller_cosim (
    input  logic [13:0] in_bits,
    output logic [16:0] out_roles,
    output logic [26:0] out_codes
);

    controller dut (
        .ef    (in_bits[0]),
        .rst_n (in_bits[1]),
        .cmp   (in_bits[5:2]),
        .fw    (in_bits[9:6]),
        .fl    (in_bits[13:10]),
        .p     (out_roles[3:0]),
        .s     (out_roles[7:4]),
        .c     (out_roles[11:8]),
        .r     (out_roles[15:12]),
        .cal   (out_roles[16]),
        .trim0 (out_codes[5:0]),
        .trim1 (out_codes[11:6]),
        .trim2 (out_codes[17:12]),
        .trim3 (out_codes[23:18]),
        .data  (out_codes[24]),
        .valid (out_codes[25]),
        .err   (out_codes[26])
    );

endmodule
