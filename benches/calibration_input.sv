`timescale 1ns/1ps

// Until a slice has entered P with cal open, the pulses carry the decode
// bench's alternating lead at 4%, so each slice sees one bit value through the
// whole search. Then each slice's windows bisect its own threshold, from 49.5%
// in steps of 0.8% of the period that halve after each of its six decisions, so
// they reach from 47.95% to 51.05% and the last two lie 0.05% apart. A search
// from 50% in steps of 0.4% reached only down to 49.225%, and some slices at
// ff_hot turned below 49.25%.
module calibration_input (
    input  logic       tick,
    input  logic       cal,
    input  logic [3:0] sampling,
    input  logic [3:0] cmp,
    output logic       din
);

    localparam int SLICES = 4;
    localparam real LEAD_SHARE = 0.04;
    localparam real START = -0.005;
    localparam real FIRST_STEP = 0.008;
    localparam int DECISIONS = 6;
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
            deviation[index] = START;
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
