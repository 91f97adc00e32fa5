`timescale 1ns/1ps

// Until a slice has entered P with cal open, the pulses carry the decode
// bench's alternating lead at 4%, so each slice sees one bit value through the
// whole search. Then each slice's windows bisect its own threshold, from 50% in
// steps of 0.4% of the period that halve at each of its decisions.
module calibration_input (
    input  logic       tick,
    input  logic       cal,
    input  logic [3:0] sampling,
    input  logic [3:0] cmp,
    output logic       din
);

    localparam int SLICES = 4;
    localparam real LEAD_SHARE = 0.04;
    localparam real FIRST_STEP = 0.004;
    localparam int DECISIONS = 5;
    localparam int MOST_PULSES = 1024;

    real deviation [SLICES];
    real step [SLICES];
    int  decided [SLICES];
    int  sampler [MOST_PULSES];
    bit  searched [MOST_PULSES];
    bit  cal_open [MOST_PULSES];

    real last_tick;
    real now;
    real period;
    real share;
    int  pulse;
    int  slice;
    int  hit;

    initial begin
        din = 1'b0;
        pulse = 0;
        last_tick = -1.0;
        for (int index = 0; index < SLICES; index++) begin
            deviation[index] = 0.0;
            step[index] = FIRST_STEP;
            decided[index] = 0;
        end
    end

    // the first tick only starts the period count, so the first pulse comes with the second
    always @(posedge tick) begin
        now = $realtime;
        if (last_tick >= 0.0 && pulse < MOST_PULSES) begin
            period = now - last_tick;

            // the slice that sampled pulse - 2 compared at the last rising edge
            if (pulse >= 2 && searched[pulse - 2]) begin
                slice = sampler[pulse - 2];
                if (cmp[slice])
                    deviation[slice] -= step[slice];
                else
                    deviation[slice] += step[slice];
                step[slice] /= 2.0;
            end

            // a slice is clean once it entered P with cal open, one edge before it samples
            hit = -1;
            for (int index = 0; index < SLICES; index++)
                if (sampling[index])
                    hit = index;
            sampler[pulse] = hit;
            cal_open[pulse] = !cal;
            searched[pulse] = hit >= 0 && pulse >= 1 && cal_open[pulse - 1] && decided[hit] < DECISIONS;
            if (searched[pulse]) begin
                share = 0.5 + deviation[hit];
                decided[hit]++;
            end else
                share = (pulse % 2) != 0 ? 0.5 + LEAD_SHARE : 0.5 - LEAD_SHARE;

            din = 1'b1;
            #(share * period) din = 1'b0;
            pulse++;
        end
        last_tick = now;
    end

endmodule
