`timescale 1ns/1ps

// Input stream of the model's benches, as in the decode bench.
// The bit sequence is an alternating lead that ends in a 1, then the PRBS7
// pattern (x^7 + x^6 + 1 from the all-ones state) or random bits, then a short
// trail. Pulse n rises at (n + 0.5) T and falls at (n + 1 +/- alpha/100) T, the
// later fall for a 1, unless set_width has given it a width of its own.
module pwm_source #(
    parameter int LEAD = 36,
    parameter int PATTERN_BITS = 32,
    parameter int TRAIL = 4
) (
    output logic din = 1'b0
);

    bit  sent [$];
    real width_share [$];

    // random_bits > 0 puts that many bits drawn from seed in place of the
    // pattern; returns the count of bits after the lead that are checked
    function automatic int build(input int random_bits, input int seed);
        logic [6:0] state;
        logic       feedback;
        int         random_state;

        for (int index = 0; index < LEAD; index++)
            sent.push_back((LEAD - index) % 2);

        if (random_bits > 0) begin
            random_state = seed ^ 32'h2545_f491;
            repeat (random_bits + TRAIL)
                sent.push_back($random(random_state) & 1);
            return random_bits;
        end
        state = 7'h7f;
        repeat (PATTERN_BITS + TRAIL) begin
            feedback = state[6] ^ state[5];
            state = {state[5:0], feedback};
            sent.push_back(feedback);
        end
        return PATTERN_BITS;
    endfunction

    // width of one pulse as a share of the period; its bit becomes the main
    // decision that the width gives, a 1 above half the period
    function automatic void set_width(input int pulse, input real share);
        if (pulse < 0 || pulse >= sent.size() || share <= 0.0 || share >= 1.0)
            $fatal(1, "pwm_source: no pulse %0d of width %g in a stream of %0d", pulse, share, sent.size());
        while (width_share.size() <= pulse)
            width_share.push_back(0.0);
        width_share[pulse] = share;
        sent[pulse] = share > 0.5;
    endfunction

    function automatic bit has_width(input int pulse);
        return pulse < width_share.size() && width_share[pulse] > 0.0;
    endfunction

    // one pulse a period for every bit of sent; returns after the last fall
    task automatic drive(input real period_ns, input real alpha_pct);
        for (int pulse = 0; pulse < sent.size(); pulse++) begin
            real fall;
            if (has_width(pulse))
                fall = pulse + 0.5 + width_share[pulse];
            else
                fall = pulse + 1.0 + (sent[pulse] ? alpha_pct : -alpha_pct) / 100.0;
            #((pulse + 0.5) * period_ns - $realtime) din = 1'b1;
            #(fall * period_ns - $realtime) din = 1'b0;
        end
    endtask

endmodule
