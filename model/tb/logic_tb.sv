`timescale 1ns/1ps

module logic_tb;

    localparam int LEAD = 36;
    localparam int PATTERN_BITS = 127;
    localparam int TRAIL = 4;
    localparam int LATENCY = 3;
    localparam int SYNC_EDGES = 2;
    localparam int TRIM_BITS = 6;

    // slice j's first compare, at edge SYNC_EDGES + 4 + j, is not used, and it decides bits 5 to 1
    // at edges SYNC_EDGES + 8 + j + 4i; cal opens with the last decision of slice 3
    localparam int CAL_OPEN_EDGE = SYNC_EDGES + 8 + 3 + 4 * (TRIM_BITS - 2);
    localparam int FIRST_BIT_EDGE = CAL_OPEN_EDGE + 4;

    localparam real SETUP_NS = 30.0;
    localparam real HOLD_NS = 40.0;

    // least distance of a pulse width from a flag threshold, as a share of the period
    localparam real FLAG_MARGIN = 0.01;

    localparam int P = 0, S = 1, C = 2, R = 3;

    real freq_hz;
    real alpha_pct;
    real period_ns;

    wire  din;
    logic rst_n;
    logic data, strobe, valid, err;

    decoder dut (.*);

    pwm_source #(.LEAD(LEAD), .PATTERN_BITS(PATTERN_BITS), .TRAIL(TRAIL)) source (.din(din));

    logic       d, ef, cal;
    logic [3:0] p, s, c, r;
    logic [5:0] trim [4];

    assign d = dut.d;
    assign ef = dut.ef;
    assign cal = dut.cal;
    assign {p, s, c, r} = {dut.p, dut.s, dut.c, dut.r};
    assign trim[0] = dut.trim0;
    assign trim[1] = dut.trim1;
    assign trim[2] = dut.trim2;
    assign trim[3] = dut.trim3;

    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 50)
                $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic real offset_of(input int j);
        case (j)
            0: return dut.slice0.offset_mv;
            1: return dut.slice1.offset_mv;
            2: return dut.slice2.offset_mv;
            default: return dut.slice3.offset_mv;
        endcase
    endfunction

    function automatic real lsb_of(input int j);
        case (j)
            0: return dut.slice0.lsb_mv;
            1: return dut.slice1.lsb_mv;
            2: return dut.slice2.lsb_mv;
            default: return dut.slice3.lsb_mv;
        endcase
    endfunction

    // expected flags
    // A pulse is out of range when its width or its low time is not above the
    // model's threshold. Widths from set_width replace the bench deviation.
    function automatic real width_of(input int pulse);
        real share;
        if (source.has_width(pulse))
            share = source.width_share[pulse];
        else
            share = 0.5 + (source.sent[pulse] ? alpha_pct : -alpha_pct) / 100.0;
        return share + dut.input_edges.width_error_ns / period_ns;
    endfunction

    function automatic bit out_of_range(input int pulse);
        real width, threshold;
        width = width_of(pulse);
        threshold = dut.slice0.flag_share;
        return !(width > threshold && 1.0 - width > threshold);
    endfunction

    // reference schedule
    // Slice j enters P at edge SYNC_EDGES + 1 + j after release. The slice that
    // leaves P as cal opens shows R in place of S and then of C.
    function automatic int expected_role(input int j, input int n);
        int k;
        int role;
        k = n - SYNC_EDGES - 1 - j;
        if (k < 0)
            return R;
        role = k % 4;
        if ((n == CAL_OPEN_EDGE && role == S) || (n == CAL_OPEN_EDGE + 1 && role == C))
            return R;
        return role;
    endfunction

    function automatic string role_name(input int role);
        case (role)
            -1: return "no single role";
            P: return "P";
            S: return "S";
            C: return "C";
            default: return "R";
        endcase
    endfunction

    function automatic int shown_role(input int j);
        case ({p[j], s[j], c[j], r[j]})
            4'b1000: return P;
            4'b0100: return S;
            4'b0010: return C;
            4'b0001: return R;
            default: return -1;
        endcase
    endfunction

    // calibration codes
    // The search tests even codes and keeps the highest that still decides 0,
    // then leaves bit 0 set, so inside its range the residual lies in
    // (-lsb, lsb]. Outside it the code saturates at 1 or 63.
    task automatic check_code(input int j);
        real offset, lsb, residual;
        offset = offset_of(j);
        lsb = lsb_of(j);
        residual = offset + lsb * ($itor(trim[j]) - 31.5);
        if (offset - 31.5 * lsb > 0.0)
            check(trim[j] == 6'd1,
                  $sformatf("slice %0d code %0d, offset %.3f mV above the range needs 1", j, trim[j], offset));
        else if (offset + 30.5 * lsb <= 0.0)
            check(trim[j] == 6'd63,
                  $sformatf("slice %0d code %0d, offset %.3f mV below the range needs 63", j, trim[j], offset));
        else
            check(trim[j][0] && residual <= lsb + 1.0e-6 && residual > -lsb + 1.0e-6,
                  $sformatf("slice %0d code %0d leaves %.3f mV of %.3f mV offset (lsb %.3f mV)",
                            j, trim[j], residual, offset, lsb));
    endtask

    // per-edge checks
    int         since_release = 0;
    logic [5:0] cal_codes [4];
    logic [3:0] first_clean;
    logic [3:0] previous_r;
    int         strobes_in_period;

    always @(posedge ef)
        if (rst_n === 1'b1)
            since_release++;

    always @(negedge rst_n)
        since_release = 0;

    always @(negedge ef) begin
        int n;
        n = since_release;

        if (rst_n !== 1'b1) begin
            check(p == 4'b0000 && s == 4'b0000 && c == 4'b0000 && r == 4'b1111, "every slice in R while rst_n is low");
            check(cal === 1'b1, "cal closed while rst_n is low");
            for (int j = 0; j < 4; j++)
                check(trim[j] === 6'd32, $sformatf("slice %0d code 32 while rst_n is low", j));
            check(data === 1'b0 && valid === 1'b0 && err === 1'b0, "data, valid and err low while rst_n is low");
        end else begin
            for (int j = 0; j < 4; j++) begin
                int role;
                role = shown_role(j);
                check(role >= 0, $sformatf("slice %0d roles %b not one-hot after edge %0d",
                                           j, {p[j], s[j], c[j], r[j]}, n));
                check(role == expected_role(j, n),
                      $sformatf("slice %0d in %s after edge %0d, expected %s", j,
                                role_name(role), n, role_name(expected_role(j, n))));
            end

            check(cal === (n < CAL_OPEN_EDGE), $sformatf("cal %b after edge %0d", cal, n));

            if (n == CAL_OPEN_EDGE) begin
                for (int j = 0; j < 4; j++) begin
                    check_code(j);
                    cal_codes[j] = trim[j];
                end
                first_clean = p;
                check($onehot(p), $sformatf("one slice enters P as cal opens, p is %b", p));
            end
            if (n > CAL_OPEN_EDGE)
                for (int j = 0; j < 4; j++)
                    check(trim[j] === cal_codes[j], $sformatf("slice %0d code moved after calibration", j));

            check(valid === (n >= FIRST_BIT_EDGE), $sformatf("valid %b after edge %0d", valid, n));
            if (n == FIRST_BIT_EDGE)
                check(previous_r == first_clean,
                      $sformatf("valid rises after r was %b, and the first slice in P after cal opened is %b",
                                previous_r, first_clean));
            if (n < FIRST_BIT_EDGE) begin
                check(data === 1'b0, $sformatf("data low before valid, after edge %0d", n));
                check(err === 1'b0, $sformatf("err low before valid, after edge %0d", n));
            end
            if (n > FIRST_BIT_EDGE)
                check(strobes_in_period == 1,
                      $sformatf("%0d strobes in the period before edge %0d", strobes_in_period, n));
        end
        previous_r = r;
        strobes_in_period = 0;
    end

    // strobe and data timing
    // An out-of-range pulse leaves less than the setup or hold time, so there
    // the limit is its own low time before a strobe or high time after one.
    realtime data_changed = 0.0;
    realtime last_strobe = -1.0e9;
    realtime last_rise = -1.0e9;
    realtime last_fall = -1.0e9;
    int      bits_checked = 0;
    int      flagged_bits = 0;

    function automatic real least(input real a, input real b);
        return a < b ? a : b;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    always @(posedge d)
        last_rise = $realtime;

    always @(negedge d)
        last_fall = $realtime;

    always @(data or err)
        data_changed = $realtime;

    always @(data or err)
        if (rst_n === 1'b1 && valid === 1'b1) begin
            check(d === 1'b0, "data or err changed while d is high");
            check($realtime - last_strobe >= least(HOLD_NS, last_fall - last_rise),
                  $sformatf("data or err changed %.2f ns after strobe", $realtime - last_strobe));
        end

    always @(valid)
        if (rst_n === 1'b1)
            check(d === 1'b0, "valid changed while d is high, so strobe has a runt edge");

    always @(posedge strobe) begin
        int pulse;
        pulse = $rtoi($realtime / period_ns - 0.5 + 0.5);
        strobes_in_period++;
        last_strobe = $realtime;
        check($realtime == last_rise, "strobe rises with d");
        check($realtime - data_changed >= least(SETUP_NS, $realtime - last_fall),
              $sformatf("data stable for only %.2f ns before strobe", $realtime - data_changed));
        if (pulse - LATENCY >= 0 && pulse - LATENCY < source.sent.size()) begin
            check(data === source.sent[pulse - LATENCY],
                  $sformatf("bit of pulse %0d decoded %b, sent %b", pulse - LATENCY, data, source.sent[pulse - LATENCY]));
            check(err === out_of_range(pulse - LATENCY),
                  $sformatf("bit of pulse %0d (width %.1f%%) has err %b", pulse - LATENCY,
                            100.0 * width_of(pulse - LATENCY), err));
            bits_checked++;
            if (err === 1'b1)
                flagged_bits++;
        end else
            check(1'b0, $sformatf("strobe at pulse %0d outside the sequence", pulse));
    end

    // stimulus
    // The pulses come from pwm_source with the PRBS7 pattern. The
    // first release is that of the decode bench. The second reset falls in the
    // data just before a rising edge and is released at another phase of the
    // period, so the whole schedule is checked again.
    // Out-of-range pulses fall in calibration, on the two decisions dropped at
    // the hand-over and among the data of both releases. The second release's
    // first bit (pulse 131) is one of them.
    int  short_long [] = '{12, 21, 31, 32, 45, 58, 71, 84, 112, 121, 129, 130, 131, 146, 155, 160};
    real short_long_share [] = '{0.15, 0.85, 0.22, 0.78, 0.15, 0.85, 0.22, 0.78,
                                 0.85, 0.15, 0.78, 0.15, 0.22, 0.85, 0.15, 0.78};
    initial begin
        if (!$value$plusargs("freq_hz=%f", freq_hz))
            $fatal(1, "logic_tb: +freq_hz= is missing");
        if (!$value$plusargs("alpha_pct=%f", alpha_pct))
            $fatal(1, "logic_tb: +alpha_pct= is missing");
        if (freq_hz <= 0.0 || alpha_pct <= 0.0 || alpha_pct >= 8.0)
            $fatal(1, "logic_tb: needs a positive +freq_hz and +alpha_pct within 0 to 8, where every timing check holds");
        #0;
        if (dut.slice0.noise_mv != 0.0 || dut.slice1.noise_mv != 0.0 ||
            dut.slice2.noise_mv != 0.0 || dut.slice3.noise_mv != 0.0)
            $fatal(1, "logic_tb: the code checks need +noise_mv=0");

        period_ns = 1.0e9 / freq_hz;
        void'(source.build(0, 0));
        foreach (short_long[index])
            source.set_width(short_long[index], short_long_share[index]);
        for (int pulse = 0; pulse < source.sent.size(); pulse++) begin
            real width, threshold;
            width = width_of(pulse);
            threshold = dut.slice0.flag_share;
            if (magnitude(width - threshold) < FLAG_MARGIN || magnitude(1.0 - width - threshold) < FLAG_MARGIN)
                $fatal(1, "logic_tb: pulse %0d of width %.2f%% lies within %g%% of a flag threshold at %.2f%%",
                       pulse, 100.0 * width, 100.0 * FLAG_MARGIN, 100.0 * threshold);
        end

        rst_n = 1'b0;
        fork
            begin
                #(3.3 * period_ns) rst_n = 1'b1;
                #((100.2 - 3.3) * period_ns) rst_n = 1'b0;
                #(1.22 * period_ns) rst_n = 1'b1;
            end
            source.drive(period_ns, alpha_pct);
        join
        #(period_ns);

        check(bits_checked > 0, "no bit was decoded");
        $display("bits_checked = %0d", bits_checked);
        $display("flagged_bits = %0d", flagged_bits);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
