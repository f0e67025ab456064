`timescale 1ns/1ps

// Start-up, power-down and gain decode of the time-difference amplifier. On enable we
// connect the preset at code 1000, find its code by a 4-step successive approximation
// against the comparator, hand Vctrl over to the charge pump and raise ready after 16
// tracking cycles. Power-down holds Vctrl and gates our own clock, and wake skips the
// search while the calibration is still valid. A new gain code drops ready for one cycle
// while the gain DAC settles. Everything runs on the falling edge of clk, away from the
// replica and input edges.
module tda_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       pd,
    input  logic [2:0] gain,
    input  logic       cmp,
    output logic [2:0] n,
    output logic [3:0] preset,
    output logic       connect,
    output logic       clear,
    output logic       track,
    output logic       discharge,
    output logic       sleep,
    output logic       on,
    output logic       launch,
    output logic       ready
);

    localparam int SEARCH_STEPS = 4;
    localparam int TRACK_CYCLES = 16;
    localparam int WAKE_SETTLE_CYCLES = 2;
    localparam int WAKE_TRACK_CYCLES = 4;
    localparam int SLEEP_LIMIT = 1024;
    localparam int CODE_SETTLE_CYCLES = 1;
    localparam logic [3:0] FIRST_TRIAL = 4'b1000;

    typedef enum logic [2:0] {
        IDLE,
        SEARCH,
        TRACKING,
        STOPPING,
        ASLEEP,
        WAKING
    } mode_t;

    mode_t       mode, mode_next;
    logic [3:0]  count, count_next;
    logic [3:0]  code, code_next, trial_bit;
    logic        ready_next;
    logic        connect_q, clear_q, track_q, discharge_q, sleep_q, launch_q, ready_q;
    logic [2:0]  gain_sample, n_q;
    logic        code_change;
    logic [1:0]  settle_count;

    logic        en_meta, en_sync, pd_meta, pd_sync;
    logic [10:0] sleep_count;
    logic        sleep_expired;
    logic        calibrated;
    logic        early;
    logic        waiting, starting;
    logic        clock_enable, gate_open, gated_clk;

    // Always-on domain: synchronisers, sleep counter, calibrated flag
    always_ff @(negedge clk or negedge en)
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end

    assign sleep_expired = (sleep_count == 11'(SLEEP_LIMIT));

    always_ff @(negedge clk or negedge en)
        if (!en)
            sleep_count <= '0;
        else if (!pd_sync)
            sleep_count <= '0;
        else if (!sleep_expired)
            sleep_count <= sleep_count + 11'd1;

    always_ff @(negedge clk or negedge en)
        if (!en)
            calibrated <= 1'b0;
        else if (sleep_expired)
            calibrated <= 1'b0;
        else if (ready_q)
            calibrated <= 1'b1;

    // Early preset connection
    // PD is sampled here directly, so the preset charges Cloop during the synchroniser
    // cycles. This flop only drives analog switches, and the state machine acts on the
    // synchronised PD two cycles later. Once the search has started, early falls together
    // with connect_q, so the ORed outputs never glitch.
    assign waiting = (mode == IDLE) || (mode == ASLEEP && !calibrated);
    assign starting = waiting && en_sync && !pd_sync;

    always_ff @(negedge clk or negedge en)
        if (!en)
            early <= 1'b0;
        else if (waiting && !starting)
            early <= !pd;
        else
            early <= early && (mode_next == SEARCH);

    // Clock gate for everything else
    // The latch is open while clk is high, so gated_clk can only fall with clk. The gate
    // stays open while EN is low, so that every CLK fall applies the reset to the gated
    // flops: with the gate shut they saw no event when EN started low without a falling
    // edge (d_cosim at time 0), kept their unknown start values, and READY and the
    // calibrated flag stayed unknown.
    assign clock_enable = !(mode == IDLE || mode == ASLEEP) || !pd_sync;

    always_latch
        if (!en)
            gate_open = 1'b1;
        else if (clk)
            gate_open = clock_enable;

    assign gated_clk = clk | !gate_open;

    // Next state
    assign trial_bit = FIRST_TRIAL >> count;

    always_comb begin
        mode_next = mode;
        count_next = count;
        code_next = code;

        case (mode)
            IDLE:
                if (en_sync && !pd_sync) begin
                    mode_next = SEARCH;
                    count_next = '0;
                    code_next = FIRST_TRIAL;
                end

            SEARCH:
                if (pd_sync)
                    mode_next = STOPPING;
                else if (count == 4'(SEARCH_STEPS)) begin
                    mode_next = TRACKING;
                    count_next = 4'(TRACK_CYCLES - 1);
                end else begin
                    // keep the trial bit when Vctrl is still too low, then try the next one
                    code_next = (cmp ? code : code & ~trial_bit) | (trial_bit >> 1);
                    count_next = count + 4'd1;
                end

            TRACKING:
                if (pd_sync)
                    mode_next = STOPPING;
                else if (count != 0)
                    count_next = count - 4'd1;

            STOPPING: begin
                // early may connect the preset at this code before a new search
                mode_next = ASLEEP;
                code_next = FIRST_TRIAL;
            end

            ASLEEP:
                if (!pd_sync) begin
                    if (calibrated) begin
                        mode_next = WAKING;
                        count_next = 4'(WAKE_SETTLE_CYCLES - 1);
                    end else begin
                        mode_next = SEARCH;
                        count_next = '0;
                        code_next = FIRST_TRIAL;
                    end
                end

            WAKING:
                if (pd_sync)
                    mode_next = STOPPING;
                else if (count == 0) begin
                    mode_next = TRACKING;
                    count_next = 4'(WAKE_TRACK_CYCLES - 1);
                end else
                    count_next = count - 4'd1;

            default:
                mode_next = IDLE;
        endcase

        ready_next = (mode_next == TRACKING) && (ready_q || (mode == TRACKING && count == 0))
                     && !code_change && settle_count == 0;
    end

    // State and registered outputs
    always_ff @(negedge gated_clk or negedge en)
        if (!en) begin
            mode <= IDLE;
            count <= '0;
            code <= FIRST_TRIAL;
            connect_q <= 1'b0;
            clear_q <= 1'b1;
            track_q <= 1'b0;
            discharge_q <= 1'b1;
            sleep_q <= 1'b1;
            launch_q <= 1'b0;
            ready_q <= 1'b0;
        end else begin
            mode <= mode_next;
            count <= count_next;
            code <= code_next;
            connect_q <= (mode_next == SEARCH);
            clear_q <= (mode_next != TRACKING);
            track_q <= (mode_next == TRACKING);
            discharge_q <= (mode_next == IDLE);
            sleep_q <= (mode_next == IDLE || mode_next == ASLEEP);
            launch_q <= (mode_next == SEARCH || mode_next == TRACKING);
            ready_q <= ready_next;
        end

    // Gain code: accepted once two successive samples agree
    function automatic logic [2:0] decode(input logic [2:0] value);
        decode = (value >= 3'd1 && value <= 3'd5) ? value : 3'd3;
    endfunction

    assign code_change = (gain == gain_sample) && (decode(gain_sample) != n_q);

    always_ff @(negedge gated_clk or negedge en)
        if (!en) begin
            gain_sample <= '0;
            n_q <= decode(3'd0);
            settle_count <= '0;
        end else begin
            gain_sample <= gain;
            if (gain == gain_sample)
                n_q <= decode(gain_sample);
            if (code_change)
                settle_count <= 2'(CODE_SETTLE_CYCLES - 1);
            else if (settle_count != 0)
                settle_count <= settle_count - 2'd1;
        end

    // Outputs
    assign connect = connect_q | early;
    assign launch = launch_q | early;
    assign sleep = sleep_q & !early;
    assign on = !sleep;
    assign discharge = discharge_q & !early;
    assign clear = clear_q;
    assign track = track_q;
    assign ready = ready_q;
    assign preset = code;
    assign n = n_q;

endmodule
