`timescale 1ns/1ps

module decode_tb;

    localparam int LEAD = 36;
    localparam int PATTERN_BITS = 32;
    localparam int TRAIL = 4;
    localparam int LATENCY = 3;

    real freq_hz;
    real alpha_pct;
    real period_ns;
    real release_ns;
    int  random_bits;
    int  seed;

    wire  din;
    logic rst_n;
    logic data, strobe, valid, err;

    decoder dut (.*);

    pwm_source #(.LEAD(LEAD), .PATTERN_BITS(PATTERN_BITS), .TRAIL(TRAIL)) source (.din(din));

    int checked_bits;

    // strobed bits
    realtime strobe_time [$];
    logic    strobe_data [$];
    logic    strobe_err [$];

    always @(posedge strobe) begin
        strobe_time.push_back($realtime);
        strobe_data.push_back(data);
        strobe_err.push_back(err);
    end

    // bit errors: wrong, missing and extra strobes, from the first strobe's bit
    // (or the pattern's first bit, whichever comes first) to the last checked bit
    // flagged: strobes in that range with err high, extra strobes included
    int wrong, missing, extra, flagged, start, last;

    task automatic count_errors();
        int next;

        last = LEAD + checked_bits - 1;
        start = LEAD;
        if (strobe_time.size() > 0) begin
            int slot;
            slot = $rtoi(strobe_time[0] / period_ns);
            if (strobe_time[0] - (slot + 0.5) * period_ns > period_ns / 2)
                slot++;
            start = slot - LATENCY < LEAD ? slot - LATENCY : LEAD;
            if (start < 0)
                start = 0;
        end

        wrong = 0;
        missing = 0;
        extra = 0;
        flagged = 0;
        next = 0;
        for (int pulse = start; pulse <= last; pulse++) begin
            realtime centre;
            int found;
            logic value;

            centre = (pulse + LATENCY + 0.5) * period_ns;
            while (next < strobe_time.size() && strobe_time[next] < centre - period_ns / 2)
                next++;
            found = 0;
            while (next < strobe_time.size() && strobe_time[next] < centre + period_ns / 2) begin
                if (found == 0)
                    value = strobe_data[next];
                if (strobe_err[next] !== 1'b0)
                    flagged++;
                found++;
                next++;
            end
            if (found == 0)
                missing++;
            else begin
                extra += found - 1;
                if (value !== source.sent[pulse])
                    wrong++;
            end
        end
    endtask

    // input pulses from pwm_source
    initial begin
        if (!$value$plusargs("freq_hz=%f", freq_hz))
            $fatal(1, "decode_tb: +freq_hz= is missing");
        if (!$value$plusargs("alpha_pct=%f", alpha_pct))
            $fatal(1, "decode_tb: +alpha_pct= is missing");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "decode_tb: +seed= is missing");
        if (!$value$plusargs("random_bits=%d", random_bits))
            random_bits = 0;
        if (freq_hz <= 0.0 || alpha_pct < 0.0 || alpha_pct >= 50.0 || random_bits < 0)
            $fatal(1, "decode_tb: needs a positive +freq_hz, +alpha_pct from 0 to 50 and a non-negative +random_bits");

        period_ns = 1.0e9 / freq_hz;
        release_ns = 3.3 * period_ns;
        checked_bits = source.build(random_bits, seed);

        rst_n = 1'b0;
        fork
            begin
                #(release_ns) rst_n = 1'b1;
            end
            source.drive(period_ns, alpha_pct);
        join
        #(period_ns);

        count_errors();
        $display("bit_errors = %0d", wrong + missing + extra);
        $display("bits_checked = %0d", last - start + 1);
        $display("wrong_bits = %0d", wrong);
        $display("missing_bits = %0d", missing);
        $display("extra_bits = %0d", extra);
        $display("err_bits = %0d", flagged);
        $display("trim_code0 = %0d", dut.control.trim0);
        $display("trim_code1 = %0d", dut.control.trim1);
        $display("trim_code2 = %0d", dut.control.trim2);
        $display("trim_code3 = %0d", dut.control.trim3);
        $display("residual0_mv = %.4f", dut.slice0.residual_mv);
        $display("residual1_mv = %.4f", dut.slice1.residual_mv);
        $display("residual2_mv = %.4f", dut.slice2.residual_mv);
        $display("residual3_mv = %.4f", dut.slice3.residual_mv);
        if (strobe_time.size() == 0)
            $fatal(1, "decode_tb: no strobe after reset release");
        $display("first_bit_us = %.4f", (strobe_time[0] - release_ns) / 1000.0);
        $finish(0);
    end

endmodule
