`timescale 1ns/1ps

module slice #(
    parameter int INDEX
) (
    input  logic       d,
    input  logic       er,
    input  logic       ef,
    input  logic       p,
    input  logic       s,
    input  logic       c,
    input  logic       r,
    input  logic       cal,
    input  logic [5:0] trim,
    output logic       cmp
);

    real slope_v_per_us;
    real ratio_shift_pct;
    real offset_mv;
    real lsb_mv;
    real noise_mv;
    integer noise_state;

    // C2 over C1, so that the boundary lies at (50 + ratio_shift_pct)% of the period
    real c2_over_c1;

    real v1;
    real v2;
    real x_mv;
    real residual_mv;

    realtime c1_start;
    realtime c2_start;
    logic    c1_open;
    logic    c2_open;
    logic    c1_joined;

    initial begin
        string name;
        int seed;

        if (!$value$plusargs("slope_v_per_us=%f", slope_v_per_us))
            $fatal(1, "slice %0d: +slope_v_per_us= is missing", INDEX);
        if (!$value$plusargs("ratio_shift_pct=%f", ratio_shift_pct))
            $fatal(1, "slice %0d: +ratio_shift_pct= is missing", INDEX);
        if (!$value$plusargs("offset_mv=%f", offset_mv))
            $fatal(1, "slice %0d: +offset_mv= is missing", INDEX);
        name = $sformatf("offset%0d_mv=%%f", INDEX);
        void'($value$plusargs(name, offset_mv));
        if (!$value$plusargs("lsb_mv=%f", lsb_mv))
            $fatal(1, "slice %0d: +lsb_mv= is missing", INDEX);
        if (!$value$plusargs("noise_mv=%f", noise_mv))
            $fatal(1, "slice %0d: +noise_mv= is missing", INDEX);
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "slice %0d: +seed= is missing", INDEX);

        c2_over_c1 = 0.5 + ratio_shift_pct / 100.0;
        if (c2_over_c1 <= 0.0)
            $fatal(1, "slice %0d: +ratio_shift_pct=%g leaves no C2", INDEX, ratio_shift_pct);
        if (noise_mv < 0.0 || lsb_mv <= 0.0)
            $fatal(1, "slice %0d: noise_mv must not be negative and lsb_mv must be positive", INDEX);

        // each slice draws its own noise sequence
        noise_state = seed + 7919 * (INDEX + 1);
    end

    // the hold latch is taken to power up at 0
    initial begin
        cmp = 1'b0;
        v1 = 0.0;
        v2 = 0.0;
        c1_open = 1'b0;
        c2_open = 1'b0;
        c1_joined = 1'b0;
    end

    // zero trim current lies halfway between codes 31 and 32, as in the offset bench
    always @(trim)
        residual_mv = offset_mv + lsb_mv * ($itor(trim) - 31.5);

    // P and S: window edges
    always @(posedge er) begin
        if (p) begin
            c1_start = $realtime;
            c1_open = 1'b1;
        end else if (s) begin
            v1 = c1_open ? slope_v_per_us * ($realtime - c1_start) / 1000.0 : 0.0;
            c1_joined = cal;
            c1_open = 1'b0;
            c2_start = $realtime;
            c2_open = 1'b1;
        end
    end

    // While cal is closed C1 and C2 are one node. A C2 window that follows a
    // joined C1 window with cal open starts from V1, as the hand-over slice would.
    always @(posedge ef)
        if (s && c2_open) begin
            if (cal)
                v2 = v1;
            else
                v2 = (c1_joined ? v1 : 0.0)
                     + slope_v_per_us * ($realtime - c2_start) / 1000.0 / c2_over_c1;
            c2_open = 1'b0;
        end

    // C: comparator, fired by c and d
    always @(posedge d)
        if (c) begin
            x_mv = 1000.0 * (v2 - v1) + residual_mv
                   + noise_mv * $dist_normal(noise_state, 0, 1000000) / 1.0e6;
            cmp = x_mv > 0.0;
        end

    // R: both capacitors discharged, both windows closed
    always @(r)
        if (r) begin
            v1 = 0.0;
            v2 = 0.0;
            c1_open = 1'b0;
            c2_open = 1'b0;
        end

endmodule
