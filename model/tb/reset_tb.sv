`timescale 1ns/1ps

module reset_tb;

    localparam int PULSES = 400;

    real freq_hz;
    real alpha_pct;
    real period_ns;

    logic din = 1'b0;
    logic rst_n;
    logic data, strobe, valid, err;

    decoder dut (.*);

    // unknown outputs
    // A reduction xor compared with 1'bx stands in for $isunknown, which
    // Icarus 13 reports as true for any operand wider than 32 bits.
    int unknown_outputs = 0;
    int samples = 0;
    int releases = 0;

    task automatic count_unknown(input logic [5:0] value, input int width, input string name);
        logic [5:0] mask;
        mask = 6'b111111 >> (6 - width);
        if (^(value & mask) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 50)
                $display("unknown %s at %0.3f ns", name, $realtime);
        end
    endtask

    task automatic sample(input string when);
        samples++;
        count_unknown(dut.control.p, 4, {"p ", when});
        count_unknown(dut.control.s, 4, {"s ", when});
        count_unknown(dut.control.c, 4, {"c ", when});
        count_unknown(dut.control.r, 4, {"r ", when});
        count_unknown(dut.control.cal, 1, {"cal ", when});
        count_unknown(dut.control.trim0, 6, {"trim0 ", when});
        count_unknown(dut.control.trim1, 6, {"trim1 ", when});
        count_unknown(dut.control.trim2, 6, {"trim2 ", when});
        count_unknown(dut.control.trim3, 6, {"trim3 ", when});
        count_unknown(dut.control.data, 1, {"controller data ", when});
        count_unknown(dut.control.valid, 1, {"controller valid ", when});
        count_unknown(dut.control.err, 1, {"controller err ", when});
        count_unknown(data, 1, {"data ", when});
        count_unknown(valid, 1, {"valid ", when});
        count_unknown(strobe, 1, {"strobe ", when});
        count_unknown(err, 1, {"err ", when});
    endtask

    // at each ef after a release, both before and after the flip-flops move
    realtime released = -1.0;

    always @(posedge dut.ef)
        if (rst_n === 1'b1 && released >= 0.0) begin
            sample("at ef");
            #0.5 sample("after ef");
        end

    // reset events
    // An event is placed by pulse index and by share of the period after that
    // pulse's rising edge, so fall_share() puts it on the falling edge and ef.
    task automatic reset_at(input int pulse, input real share, input logic level);
        #((pulse + 0.5 + share) * period_ns - $realtime);
        rst_n = level;
        if (level) begin
            releases++;
            released = $realtime;
        end
    endtask

    initial begin
        if (!$value$plusargs("freq_hz=%f", freq_hz))
            $fatal(1, "reset_tb: +freq_hz= is missing");
        if (!$value$plusargs("alpha_pct=%f", alpha_pct))
            $fatal(1, "reset_tb: +alpha_pct= is missing");
        if (freq_hz <= 0.0 || alpha_pct < 0.0 || alpha_pct >= 50.0)
            $fatal(1, "reset_tb: needs a positive +freq_hz and +alpha_pct from 0 to 50");
        period_ns = 1.0e9 / freq_hz;

        // rst_n starts unknown, as at power-up, and falls before the first edge
        #(0.1 * period_ns) rst_n = 1'b0;
    end

    // The input alternates 1 and 0, so a 0 pulse (pulse index odd) falls at
    // share 0.5 - alpha/100 and a 1 pulse at 0.5 + alpha/100.
    function automatic real fall_share(input int pulse);
        return pulse % 2 == 0 ? 0.5 + alpha_pct / 100.0 : 0.5 - alpha_pct / 100.0;
    endfunction

    initial begin
        #(0.2 * period_ns);

        // power-up release in a low time
        reset_at(2, 0.8, 1'b1);

        // during calibration: asserted in a high time, released on a falling edge
        reset_at(14, 0.3, 1'b0);
        reset_at(17, fall_share(17), 1'b1);

        // during calibration: a 3 ns pulse across an ef
        reset_at(30, fall_share(30) - 0.005, 1'b0);
        #3.0 rst_n = 1'b1;
        releases++;
        released = $realtime;

        // at the cal hand-over: asserted with an ef, released 0.4 ns into the ef pulse
        reset_at(60, fall_share(60), 1'b0);
        reset_at(61, fall_share(61) + 0.4 / period_ns, 1'b1);

        // during data: asserted in a low time, released 1 ps after an ef
        reset_at(130, 0.7, 1'b0);
        reset_at(133, fall_share(133) + 0.001 / period_ns, 1'b1);

        // during data: released 1 ps before an ef
        reset_at(200, 0.1, 1'b0);
        reset_at(202, fall_share(202) - 0.001 / period_ns, 1'b1);

        // a glitch of 50 ps in the data, then a long run
        reset_at(260, 0.25, 1'b0);
        #0.05 rst_n = 1'b1;
        releases++;
        released = $realtime;
    end

    // input: alternating bits at the bench deviation
    initial begin
        #0;
        for (int pulse = 0; pulse < PULSES; pulse++) begin
            #((pulse + 0.5) * period_ns - $realtime) din = 1'b1;
            #((pulse + 0.5 + fall_share(pulse)) * period_ns - $realtime) din = 1'b0;
        end
        #(period_ns);

        $display("releases = %0d", releases);
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
