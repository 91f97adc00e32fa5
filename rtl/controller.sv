`timescale 1ns/1ps

module controller (
    input  logic       ef,
    input  logic       rst_n,
    input  logic [3:0] cmp,
    input  logic [3:0] fw,
    input  logic [3:0] fl,
    output logic [3:0] p,
    output logic [3:0] s,
    output logic [3:0] c,
    output logic [3:0] r,
    output logic       cal,
    output logic [5:0] trim0,
    output logic [5:0] trim1,
    output logic [5:0] trim2,
    output logic [5:0] trim3,
    output logic       data,
    output logic       valid,
    output logic       err
);

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge ef or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign rst_sync_n = reset_sync[1];

    // role rotation
    // Slice 0 leaves R at every edge and each other slice enters P one period
    // behind its neighbour, so the stagger after reset needs no counter.
    // p, sampling, comparing and resetting hold the rotation; s, c and r are
    // what the slices see.
    logic [3:0] p_next;
    logic [3:0] sampling;
    logic [3:0] comparing;
    logic [3:0] resetting;
    logic [3:0] resetting_next;
    logic [3:0] handover;
    logic [3:0] held;
    logic       cal_next;

    assign p_next = resetting & {p[2:0], 1'b1};
    assign resetting_next = comparing | (resetting & ~p_next);

    // The slice leaving P as cal opens entered P with cal closed, so its
    // decision is dropped. It is shown R in place of S, and of C one period
    // later, so its capacitors stay discharged and its preamp inputs keep the
    // level of its last calibration compare.
    assign handover = p & {4{cal & ~cal_next}};

    always_ff @(posedge ef or negedge rst_sync_n)
        if (!rst_sync_n) begin
            p <= 4'b0000;
            sampling <= 4'b0000;
            comparing <= 4'b0000;
            resetting <= 4'b1111;
            held <= 4'b0000;
            s <= 4'b0000;
            c <= 4'b0000;
            r <= 4'b1111;
        end else begin
            p <= p_next;
            sampling <= p;
            comparing <= sampling;
            resetting <= resetting_next;
            held <= handover;
            s <= p & ~handover;
            c <= sampling & ~held;
            r <= resetting_next | handover | (sampling & held);
        end

    // successive approximation, one search per slice
    // Each slice's first compare after release is not used: its preamp inputs
    // come to it from the level they held through reset, which shares onto C1
    // and sets that compare about 20 mV below the common mode of the rest. Five
    // decisions then set bits 5 to 1, and the last step leaves bit 0 set, half
    // a step of the search, which centres the residual.
    logic [5:0] trim [4];
    logic [5:0] test [4];
    logic [5:0] test_next [4];
    logic [3:0] primed;
    logic [3:0] searching;
    logic [3:0] done_next;

    assign searching = {4{cal}} & comparing & primed;

    always_comb begin
        for (int j = 0; j < 4; j++) begin
            test_next[j] = searching[j] ? test[j] >> 1 : test[j];
            done_next[j] = test_next[j] == 6'b000001;
        end
        cal_next = cal & ~(&done_next);
    end

    always_ff @(posedge ef or negedge rst_sync_n)
        if (!rst_sync_n) begin
            primed <= 4'b0000;
            for (int j = 0; j < 4; j++) begin
                trim[j] <= 6'b100000;
                test[j] <= 6'b100000;
            end
        end else begin
            primed <= primed | comparing;
            for (int j = 0; j < 4; j++) begin
                test[j] <= test_next[j];
                if (searching[j])
                    trim[j] <= (trim[j] & ~(cmp[j] ? test[j] : 6'b000000)) | (test[j] >> 1);
            end
        end

    always_ff @(posedge ef or negedge rst_sync_n)
        if (!rst_sync_n)
            cal <= 1'b1;
        else
            cal <= cal_next;

    // decisions after calibration
    // A slice counts as clean once it has entered P with cal already open.
    // Decisions of slices whose P or S overlapped cal are dropped.
    logic [3:0] clean;
    logic       decision;

    always_ff @(posedge ef or negedge rst_sync_n)
        if (!rst_sync_n)
            clean <= 4'b0000;
        else
            for (int j = 0; j < 4; j++)
                if (p_next[j])
                    clean[j] <= ~cal_next;

    always_comb begin
        decision = 1'b0;
        for (int j = 0; j < 4; j++)
            if (comparing[j] && clean[j])
                decision = cmp[j];
    end

    // output one period later, with the flags of the same slice
    // The flags are decided while the slice is in R, so a decision read at one
    // edge waits for the next, where its slice's flags have settled.
    logic [3:0] pending;
    logic       pending_bit;

    always_ff @(posedge ef or negedge rst_sync_n)
        if (!rst_sync_n) begin
            pending <= 4'b0000;
            pending_bit <= 1'b0;
            data <= 1'b0;
            valid <= 1'b0;
            err <= 1'b0;
        end else begin
            pending <= comparing & clean;
            pending_bit <= decision;
            err <= |(pending & ~(fw & fl));
            if (|pending) begin
                data <= pending_bit;
                valid <= 1'b1;
            end
        end

    assign trim0 = trim[0];
    assign trim1 = trim[1];
    assign trim2 = trim[2];
    assign trim3 = trim[3];

endmodule
