`timescale 1ns/1ps

module decoder (
    input  logic din,
    input  logic rst_n,
    output logic data,
    output logic strobe,
    output logic valid,
    output logic err
);

    logic       d, er, ef;
    logic [3:0] p, s, c, r;
    logic       cal;
    logic [5:0] trim0, trim1, trim2, trim3;
    logic [3:0] cmp, fw, fl;

    schmitt_edge input_edges (.din, .d, .er, .ef);

    slice #(.INDEX(0)) slice0 (.d, .er, .ef, .p(p[0]), .s(s[0]), .c(c[0]), .r(r[0]), .cal, .trim(trim0),
                               .cmp(cmp[0]), .fw(fw[0]), .fl(fl[0]));
    slice #(.INDEX(1)) slice1 (.d, .er, .ef, .p(p[1]), .s(s[1]), .c(c[1]), .r(r[1]), .cal, .trim(trim1),
                               .cmp(cmp[1]), .fw(fw[1]), .fl(fl[1]));
    slice #(.INDEX(2)) slice2 (.d, .er, .ef, .p(p[2]), .s(s[2]), .c(c[2]), .r(r[2]), .cal, .trim(trim2),
                               .cmp(cmp[2]), .fw(fw[2]), .fl(fl[2]));
    slice #(.INDEX(3)) slice3 (.d, .er, .ef, .p(p[3]), .s(s[3]), .c(c[3]), .r(r[3]), .cal, .trim(trim3),
                               .cmp(cmp[3]), .fw(fw[3]), .fl(fl[3]));

    controller control (
        .ef, .rst_n, .cmp, .fw, .fl, .p, .s, .c, .r, .cal,
        .trim0, .trim1, .trim2, .trim3, .data, .valid, .err
    );

    assign strobe = d & valid;

endmodule
