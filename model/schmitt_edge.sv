`timescale 1ns/1ps

module schmitt_edge (
    input  logic din,
    output logic d,
    output logic er,
    output logic ef
);

    localparam real PULSE_NS = 1.0;

    real width_error_ns;
    real rise_delay_ns;
    real fall_delay_ns;

    initial begin
        if (!$value$plusargs("width_error_ns=%f", width_error_ns))
            $fatal(1, "schmitt_edge: +width_error_ns= is missing");

        // A negative width error moves the rising edge later, because an edge
        // cannot be scheduled before the input edge that causes it.
        rise_delay_ns = width_error_ns < 0.0 ? -width_error_ns : 0.0;
        fall_delay_ns = rise_delay_ns + width_error_ns;
    end

    // The edge pulses follow level, which starts at 0 without an event, so the
    // x to 0 step of the ports at time 0 never fires an ef.
    logic level = 1'b0;
    logic rise_pulse = 1'b0;
    logic fall_pulse = 1'b0;

    assign d = level;
    assign er = rise_pulse;
    assign ef = fall_pulse;

    always @(posedge din)
        level <= #(rise_delay_ns) 1'b1;

    always @(negedge din)
        level <= #(fall_delay_ns) 1'b0;

    // edge pulses
    always @(posedge level) begin
        rise_pulse = 1'b1;
        #(PULSE_NS) rise_pulse = 1'b0;
    end

    always @(negedge level) begin
        fall_pulse = 1'b1;
        #(PULSE_NS) fall_pulse = 1'b0;
    end

endmodule
