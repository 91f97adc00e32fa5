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
    output logic       cmp,
    output logic       fw,
    output logic       fl
);

    real slope_v_per_us;
    real ratio_shift_pct;
    real flag_shift_pct;
    real offset_mv;
    real lsb_mv;
    real noise_mv;
    integer noise_state;
    integer flag_noise_state;

    // C2 over C1, so that the boundary lies at (50 + ratio_shift_pct)% of the period
    real c2_over_c1;

    // share of the period over which W or L charges a flag unit to V1, so
    // accepted widths run from flag_share to 1 - flag_share of the period
    real flag_share;

    real v1;
    real v2;
    real v_w;
    real v_l;
    real x_mv;
    real x_w_mv;
    real x_l_mv;
    real residual_mv;

    realtime c1_start;
    realtime c2_start;
    realtime l_start;
    logic    c1_open;
    logic    c2_open;
    logic    l_open;

    initial begin
        string name;
        int seed;

        if (!$value$plusargs("slope_v_per_us=%f", slope_v_per_us))
            $fatal(1, "slice %0d: +slope_v_per_us= is missing", INDEX);
        if (!$value$plusargs("ratio_shift_pct=%f", ratio_shift_pct))
            $fatal(1, "slice %0d: +ratio_shift_pct= is missing", INDEX);
        if (!$value$plusargs("flag_shift_pct=%f", flag_shift_pct))
            $fatal(1, "slice %0d: +flag_shift_pct= is missing", INDEX);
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
        flag_share = 0.25 + flag_shift_pct / 100.0;
        if (flag_share <= 0.0 || flag_share >= 0.5)
            $fatal(1, "slice %0d: +flag_shift_pct=%g puts the flag thresholds outside 0 to 50%%",
                   INDEX, flag_shift_pct);
        if (noise_mv < 0.0 || lsb_mv <= 0.0)
            $fatal(1, "slice %0d: noise_mv must not be negative and lsb_mv must be positive", INDEX);

        // each slice draws its own noise sequence, and the flags one of their
        // own, so that the main decisions see the same noise as without flags
        noise_state = seed + 7919 * (INDEX + 1);
        flag_noise_state = seed + 7919 * (INDEX + 1) + 104729;
    end

    // the hold and flag latches are taken to power up at 0
    initial begin
        cmp = 1'b0;
        fw = 1'b0;
        fl = 1'b0;
        v1 = 0.0;
        v2 = 0.0;
        v_w = 0.0;
        v_l = 0.0;
        c1_open = 1'b0;
        c2_open = 1'b0;
        l_open = 1'b0;
    end

    // zero trim current lies halfway between codes 31 and 32, as in the offset bench
    always @(trim)
        residual_mv = offset_mv + lsb_mv * ($itor(trim) - 31.5);

    // P and S: window edges
    // The L window closes at the er that follows it, in C.
    always @(posedge er) begin
        if (l_open) begin
            v_l = slope_v_per_us * ($realtime - l_start) / 1000.0 / flag_share;
            l_open = 1'b0;
        end
        if (p) begin
            c1_start = $realtime;
            c1_open = 1'b1;
        end else if (s) begin
            v1 = c1_open ? slope_v_per_us * ($realtime - c1_start) / 1000.0 : 0.0;
            c1_open = 1'b0;
            c2_start = $realtime;
            c2_open = 1'b1;
        end
    end

    // The W window is the C2 window, and the L window opens as it closes.
    always @(posedge ef)
        if (s && c2_open) begin
            v2 = slope_v_per_us * ($realtime - c2_start) / 1000.0 / c2_over_c1;
            v_w = slope_v_per_us * ($realtime - c2_start) / 1000.0 / flag_share;
            c2_open = 1'b0;
            l_start = $realtime;
            l_open = 1'b1;
        end

    // C: comparator, fired by c and d
    // while cal is high both of its inputs sit on C1, so only the offset decides
    always @(posedge d)
        if (c) begin
            x_mv = 1000.0 * (cal ? 0.0 : v2 - v1) + residual_mv
                   + noise_mv * $dist_normal(noise_state, 0, 1000000) / 1.0e6;
            cmp = x_mv > 0.0;
        end

    // R: both flags decided against V1, then every capacitor discharged and
    // every window closed
    always @(r)
        if (r) begin
            x_w_mv = 1000.0 * (v_w - v1) + residual_mv
                     + noise_mv * $dist_normal(flag_noise_state, 0, 1000000) / 1.0e6;
            x_l_mv = 1000.0 * (v_l - v1) + residual_mv
                     + noise_mv * $dist_normal(flag_noise_state, 0, 1000000) / 1.0e6;
            fw = x_w_mv > 0.0;
            fl = x_l_mv > 0.0;
            v1 = 0.0;
            v2 = 0.0;
            v_w = 0.0;
            v_l = 0.0;
            c1_open = 1'b0;
            c2_open = 1'b0;
            l_open = 1'b0;
        end

endmodule
