`timescale 1ns/1ps

module controller_tb;

    localparam logic [31:0] PATTERN = 32'hB5C3_1E6D;
    localparam logic [31:0] OUT_OF_RANGE = 32'h8C01_2048;
    localparam int SYNC_EDGES = 2;
    localparam int TRIM_BITS = 6;
    // one rotation for the unused first compares, then one for each of bits 5 to 1
    localparam int CAL_OPEN_EDGE = SYNC_EDGES + 4 * TRIM_BITS + 3;
    localparam int FIRST_BIT_EDGE = CAL_OPEN_EDGE + 4;
    localparam int LATENCY = 3;

    logic       ef = 1'b0;
    logic       rst_n;
    logic [3:0] cmp = 4'b0000;
    logic [3:0] fw = 4'b1111;
    logic [3:0] fl = 4'b1111;
    logic [3:0] p, s, c, r;
    logic       cal;
    logic [5:0] trim0, trim1, trim2, trim3;
    logic       data, valid, err;

    controller dut (.*);

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    task automatic check(input bit condition, input string what);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic logic [5:0] trim_of(input int j);
        case (j)
            0: return trim0;
            1: return trim1;
            2: return trim2;
            default: return trim3;
        endcase
    endfunction

    // clock
    realtime period = 100.0;
    int edge_index = 0;

    always begin
        #(period - 1.0) ef = 1'b1;
        edge_index++;
        #1.0 ef = 1'b0;
    end

    function automatic logic pattern_bit(input int index);
        return PATTERN[index % 32];
    endfunction

    function automatic logic out_of_range(input int index);
        return OUT_OF_RANGE[index % 32];
    endfunction

    // comparator stand-in
    // Decisions follow what the slice integrated: an offset search while cal
    // was closed over P and S, the input bit of its S period once cal was open,
    // and a 1 when cal opened between P and S, a decision that the controller
    // must drop. The slice held in R at the hand-over never compares, so its
    // latch keeps the last decision.
    // The flags are set halfway through R from the pulse of the S period,
    // calibration included: a short 0 clears fw and a long 1 clears fl.
    int         offset [4];
    logic [3:0] cal_in_p = '0;
    logic [3:0] cal_in_s = '0;
    logic [3:0] sampled_bit = '0;
    logic [3:0] sampled_out_of_range = '0;

    always @(negedge ef)
        for (int j = 0; j < 4; j++) begin
            if (p[j])
                cal_in_p[j] = cal;
            if (s[j]) begin
                cal_in_s[j] = cal;
                sampled_bit[j] = pattern_bit(edge_index);
                sampled_out_of_range[j] = out_of_range(edge_index);
            end
        end

    always @(negedge ef) begin
        #(period / 2 - 1.0);
        for (int j = 0; j < 4; j++)
            if (r[j]) begin
                fw[j] = !(sampled_out_of_range[j] && !sampled_bit[j]);
                fl[j] = !(sampled_out_of_range[j] && sampled_bit[j]);
            end
    end

    always @(negedge ef) begin
        #(period / 2 - 1.0);
        for (int j = 0; j < 4; j++)
            if (c[j]) begin
                if (cal_in_p[j] && cal_in_s[j])
                    cmp[j] = trim_of(j) > offset[j];
                else if (!cal_in_p[j] && !cal_in_s[j])
                    cmp[j] = sampled_bit[j];
                else
                    cmp[j] = 1'b1;
            end
    end

    // reference schedule
    int         since_release = 0;
    realtime    release_time = 0;
    logic [5:0] expected_trim [4];
    logic [3:0] seen_p, seen_s;

    function automatic int role_of(input int j, input int n);
        int k;
        k = n - SYNC_EDGES - 1 - j;
        return k < 0 ? 3 : k % 4;
    endfunction

    always @(posedge ef)
        if (rst_n)
            since_release++;

    always @(negedge rst_n) begin
        since_release = 0;
        seen_p = '0;
        seen_s = '0;
        for (int j = 0; j < 4; j++)
            expected_trim[j] = 6'b100000;
    end

    task automatic check_reset_state(input string when);
        check({p, s, c} == 12'h000 && r == 4'b1111, {"all slices in R ", when});
        check(cal === 1'b1, {"cal closed ", when});
        check({trim0, trim1, trim2, trim3} == {4{6'b100000}}, {"trim codes at 100000 ", when});
        check(data === 1'b0 && valid === 1'b0 && err === 1'b0, {"data, valid and err low ", when});
    endtask

    // unknown outputs
    // The reduction xor stands in for $isunknown, which Icarus 13 reports as
    // true for any operand wider than 32 bits.
    always @(negedge ef)
        if (^{p, s, c, r, cal, trim0, trim1, trim2, trim3, data, valid, err} === 1'bx) begin
            unknown_outputs++;
            check(1'b0, "output is x or z");
        end

    // data changes only with ef or reset
    always @(data or valid or err)
        if (rst_n && !ef && $time > 0)
            check(1'b0, "data, valid or err changed between ef pulses");

    // per-edge checks
    always @(negedge ef) begin
        int n;
        n = since_release;

        if (!rst_n)
            check_reset_state("while rst_n is low");
        else begin
            // the slice that leaves P as cal opens is shown R in place of S and C
            for (int j = 0; j < 4; j++) begin
                int role;
                role = role_of(j, n);
                if ((n == CAL_OPEN_EDGE && role == 1) || (n == CAL_OPEN_EDGE + 1 && role == 2))
                    role = 3;
                check({p[j], s[j], c[j], r[j]} == 4'b1000 >> role,
                      $sformatf("slice %0d role after edge %0d", j, n));
                if (p[j])
                    seen_p[j] = 1'b1;
                if (s[j] || (n == CAL_OPEN_EDGE && role_of(j, n) == 1))
                    seen_s[j] = 1'b1;
                if (c[j])
                    check(seen_p[j] && seen_s[j],
                          $sformatf("slice %0d reached C through P and S", j));
                if (s[j])
                    check(cal || !cal_in_p[j],
                          $sformatf("slice %0d in S with cal open after a P with cal closed", j));
            end
            if (n == CAL_OPEN_EDGE)
                check($onehot(p) && s == 4'b0000 && $onehot(c) && $countones(r) == 2,
                      $sformatf("hand-over roles after edge %0d", n));
            else if (n == CAL_OPEN_EDGE + 1)
                check($onehot(p) && $onehot(s) && c == 4'b0000 && $countones(r) == 2,
                      $sformatf("hand-over roles after edge %0d", n));
            else if (n >= SYNC_EDGES + 4)
                check($onehot(p) && $onehot(s) && $onehot(c) && $onehot(r),
                      $sformatf("one slice in each role after edge %0d", n));

            for (int j = 0; j < 4; j++)
                for (int i = 0; i < TRIM_BITS - 1; i++)
                    if (n == SYNC_EDGES + 8 + j + 4 * i) begin
                        if (expected_trim[j] > offset[j])
                            expected_trim[j][TRIM_BITS - 1 - i] = 1'b0;
                        expected_trim[j][TRIM_BITS - 2 - i] = 1'b1;
                    end
            for (int j = 0; j < 4; j++)
                check(trim_of(j) == expected_trim[j],
                      $sformatf("slice %0d trim %b, expected %b after edge %0d",
                                j, trim_of(j), expected_trim[j], n));

            check(cal == (n < CAL_OPEN_EDGE), $sformatf("cal after edge %0d", n));
            if (n == CAL_OPEN_EDGE)
                for (int j = 0; j < 4; j++)
                    check(trim_of(j) == (offset[j] | 1),
                          $sformatf("slice %0d converged to %0d (offset %0d, bit 0 left set)",
                                    j, trim_of(j), offset[j]));

            check(valid == (n >= FIRST_BIT_EDGE), $sformatf("valid after edge %0d", n));
            if (n == FIRST_BIT_EDGE) begin
                $display("first valid bit %0.2f us after release", ($realtime - release_time) / 1000.0);
                check($realtime - release_time < 10000.0, "first valid bit within 10 us");
            end
            if (n >= FIRST_BIT_EDGE) begin
                check(data == pattern_bit(edge_index - LATENCY),
                      $sformatf("data bit after edge %0d", n));
                check(err == out_of_range(edge_index - LATENCY),
                      $sformatf("err %b after edge %0d", err, n));
            end else begin
                check(data == 1'b0, $sformatf("data held low after edge %0d", n));
                check(err == 1'b0, $sformatf("err held low after edge %0d", n));
            end
        end
    end

    // stimulus
    task automatic wait_edges(input int count);
        repeat (count) @(negedge ef);
    endtask

    task automatic set_offsets(input int a, input int b, input int c, input int d);
        offset[0] = a;
        offset[1] = b;
        offset[2] = c;
        offset[3] = d;
    endtask

    task automatic release_reset(input real fraction);
        @(negedge ef);
        #(fraction * period);
        rst_n = 1'b1;
        release_time = $realtime;
    endtask

    task automatic assert_reset(input real fraction);
        @(negedge ef);
        #(fraction * period);
        rst_n = 1'b0;
        #0.01;
        check_reset_state("at once after rst_n falls");
    endtask

    task automatic pulse_reset(input real fraction);
        assert_reset(fraction);
        #20.0;
        rst_n = 1'b1;
        release_time = $realtime;
    endtask

    initial begin
        rst_n = 1'b0;
        #0.01;
        check_reset_state("at power-up");

        // 9 MHz, release in mid-period
        period = 111.1;
        set_offsets(13, 42, 0, 63);
        wait_edges(4);
        release_reset(0.45);
        wait_edges(70);

        // reset pulse during decoding, then 11 MHz
        assert_reset(0.3);
        period = 90.9;
        set_offsets(32, 31, 1, 62);
        wait_edges(3);
        release_reset(0.62);
        wait_edges(70);

        // short reset pulses between two edges, in decoding and in calibration
        period = 100.0;
        set_offsets(5, 55, 20, 38);
        wait_edges(5);
        pulse_reset(0.2);
        wait_edges(12);
        pulse_reset(0.5);
        wait_edges(60);

        #10.0;
        if (failed > 0)
            $fatal(0);
        $finish(0);
    end

    final begin
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
    end

endmodule
