`timescale 1ns/1ps

// Self-checking testbench of tda_ctrl
module tda_ctrl_tb;

    localparam real PERIOD = 200.0;

    logic       clk = 1'b1;
    logic       en, pd, cmp;
    logic [2:0] gain;
    logic [2:0] n;
    logic [3:0] preset;
    logic       connect, clear, track, discharge, sleep, on, launch, ready;

    int failures = 0;
    int falls = 0;
    int target = 0;
    int connected_rises = 0;
    bit watch_unknown = 1'b0;

    tda_ctrl dut (.*);

    // A second copy whose EN starts low with no falling edge, as d_cosim starts it: its
    // outputs must equal the first copy's once the first CLK falls have passed.
    logic       quiet_en = 1'b0;
    logic [2:0] quiet_n;
    logic [3:0] quiet_preset;
    logic       quiet_connect, quiet_clear, quiet_track, quiet_discharge, quiet_sleep, quiet_on;
    logic       quiet_launch, quiet_ready;

    always @(en) if ($time > 0) quiet_en = en;

    tda_ctrl quiet (.clk, .en(quiet_en), .pd, .gain, .cmp, .n(quiet_n), .preset(quiet_preset),
                    .connect(quiet_connect), .clear(quiet_clear), .track(quiet_track),
                    .discharge(quiet_discharge), .sleep(quiet_sleep), .on(quiet_on),
                    .launch(quiet_launch), .ready(quiet_ready));

    // 5 MHz clock, rising at multiples of the period
    always #(PERIOD / 2) clk = !clk;
    always @(negedge clk) falls++;

    // Comparator: Vctrl is too low while the preset code is at or below the target.
    // The first two replica launches after connect see Cloop still charging.
    always @(posedge clk) begin
        connected_rises = connect ? connected_rises + 1 : 0;
        if (!connect)
            cmp <= $urandom_range(1);
        else if (connected_rises <= 2)
            cmp <= 1'b1;
        else
            cmp <= (preset <= target);
    end

    // Unknown outputs
    wire [18:0] outputs = {n, preset, connect, clear, track, discharge, sleep, on, launch, ready};

    // copy with EN low from the start
    wire [18:0] quiet_outputs = {quiet_n, quiet_preset, quiet_connect, quiet_clear, quiet_track,
                                 quiet_discharge, quiet_sleep, quiet_on, quiet_launch, quiet_ready};

    always @(negedge clk)
        if (watch_unknown && falls > 3) begin
            #1;
            if (quiet_outputs !== outputs) begin
                failures++;
                $display("FAIL %t: copy with EN low from the start: outputs %b, expected %b",
                         $time, quiet_outputs, outputs);
            end
        end

    always @(outputs or negedge clk)
        if (watch_unknown && $isunknown(outputs)) begin
            failures++;
            $display("FAIL %t: unknown output %b", $time, outputs);
        end

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %t (fall %0d): %s", $time, falls, message);
        end
    endtask

    // Wait until just after fall number k
    task automatic after_fall(input int k);
        wait (falls >= k);
        #1;
    endtask

    function automatic logic [2:0] expected_n(input logic [2:0] code);
        expected_n = (code >= 1 && code <= 5) ? code : 3'd3;
    endfunction

    task automatic check_reset_values(input string where);
        check({sleep, on, discharge, track, clear, connect, launch, ready} === 8'b10_1_0_1_0_0_0,
              $sformatf("%s: outputs %b are not the reset values", where,
                        {sleep, on, discharge, track, clear, connect, launch, ready}));
    endtask

    // Expected preset code after search step k (1 to 4) towards target t
    function automatic logic [3:0] search_code(input int t, input int k);
        logic [3:0] kept;
        kept = 4'(t) & (4'b1111 << (4 - k));
        search_code = (k < 4) ? (kept | (4'b1000 >> k)) : kept;
    endfunction

    // Full calibration, counted from the fall before which the start was seen (start = F0).
    // Returns with ready high.
    task automatic check_calibration(input int start, input int t, input string name);
        after_fall(start + 1);
        check(connect && !sleep && on && !discharge && launch && clear && !track && !ready,
              {name, ": preset not connected at the first fall"});
        check(preset == 4'b1000, $sformatf("%s: first trial %b", name, preset));
        for (int k = 2; k <= 7; k++) begin
            after_fall(start + k);
            check(connect && clear && !track && !ready && launch && !sleep,
                  $sformatf("%s: not searching at fall %0d", name, k));
            if (k >= 4)
                check(preset == search_code(t, k - 3),
                      $sformatf("%s: code %b after step %0d, expected %b", name, preset, k - 3,
                                search_code(t, k - 3)));
            else
                check(preset == 4'b1000, $sformatf("%s: first trial not held (%b)", name, preset));
        end
        after_fall(start + 8);
        check(!connect && !clear && track && launch && !ready,
              $sformatf("%s: no handover at fall 8", name));
        check(preset == 4'(t), $sformatf("%s: final code %b, target %0d", name, preset, t));
        for (int k = 9; k <= 23; k++) begin
            after_fall(start + k);
            check(!ready && track && !connect, $sformatf("%s: early ready or no tracking at fall %0d", name, k));
        end
        after_fall(start + 24);
        check(ready && track && !clear && !connect, $sformatf("%s: no ready at fall 24", name));
    endtask

    // Enable from reset with PD low, EN rising offset ns after a fall
    task automatic enable(input int t, input real offset, input string name);
        int start;
        en = 1'b0;
        pd = 1'b0;
        target = t;
        after_fall(falls + 2);
        #(offset - 1);
        start = falls;
        en = 1'b1;
        check_calibration(start, t, name);
    endtask

    // Power-down after ready, then wake; checks the order and the gated clock
    task automatic sleep_and_wake(input int cycles, input bit expect_full, input int new_target,
                                  input string name);
        int p, w, gated_falls;
        logic [18:0] held;
        #30;
        p = falls;
        pd = 1'b1;
        after_fall(p + 2);
        check(ready && track && launch && !clear && !sleep, {name, ": PD acted before it was synchronised"});
        after_fall(p + 3);
        check(clear && !launch && !track && !ready && !sleep && on && !connect,
              {name, ": first power-down step"});
        after_fall(p + 4);
        check(clear && !launch && !track && !ready && sleep && !on && !connect && !discharge,
              {name, ": second power-down step"});
        after_fall(p + 6);
        held = outputs;
        gated_falls = 0;
        fork
            begin : count_gated
                forever @(negedge dut.gated_clk) gated_falls++;
            end
            begin
                while (falls < p + cycles) begin
                    @(negedge clk);
                    #1;
                    if (outputs !== held) begin
                        failures++;
                        $display("FAIL %t: %s: outputs moved in power-down", $time, name);
                        held = outputs;
                    end
                end
                disable count_gated;
            end
        join
        check(gated_falls == 0, $sformatf("%s: clock not gated in power-down (%0d falls)", name, gated_falls));
        target = new_target;
        #30;
        w = falls;
        pd = 1'b0;
        if (expect_full)
            check_calibration(w, new_target, {name, " (recalibration)"});
        else begin
            after_fall(w + 2);
            check(sleep && !on, {name, ": woke before PD was synchronised"});
            after_fall(w + 3);
            check(!sleep && on && clear && !track && !launch && !connect && !ready, {name, ": bias not on at wake"});
            after_fall(w + 4);
            check(!sleep && clear && !track && !launch && !connect, {name, ": settling"});
            for (int k = 5; k <= 8; k++) begin
                after_fall(w + k);
                check(!sleep && !clear && track && launch && !connect && !ready,
                      $sformatf("%s: tracking at wake fall %0d", name, k));
            end
            after_fall(w + 9);
            check(ready && track && !connect && !discharge, {name, ": no ready four cycles after tracking"});
        end
    endtask

    initial begin
        int p, w;
        logic [2:0] old_n;

        $timeformat(-9, 0, " ns", 0);

        // Reset with every other input unknown
        en = 1'b0;
        #1 watch_unknown = 1'b1;
        after_fall(3);
        check_reset_values("reset");
        check(n === 3'd3 && preset === 4'b1000, "reset: gain or preset code");
        pd = 1'b0;
        gain = 3'd3;

        // Calibration towards every target, EN at several phases
        for (int t = 0; t < 16; t++)
            enable(t, 10.0 + 12.0 * t, $sformatf("calibration to %0d", t));

        // EN low resets at once
        after_fall(falls + 2);
        check(dut.calibrated, "calibrated flag not set after ready");
        #37 en = 1'b0;
        #1 check_reset_values("EN low during tracking");
        check(!dut.calibrated, "EN low keeps the calibrated flag");

        // Power-down after ready and wake without a search
        enable(9, 50.0, "enable before power-down");
        after_fall(falls + 5);
        sleep_and_wake(500, 1'b0, 2, "power-down 100 us");
        sleep_and_wake(1000, 1'b0, 2, "power-down 1000 cycles");

        // Power-down past the sleep limit: full calibration
        sleep_and_wake(1100, 1'b1, 14, "power-down past the limit");

        // Power-down during search step 3: preset off at once, full calibration
        en = 1'b0;
        pd = 1'b0;
        target = 5;
        after_fall(falls + 2);
        #30 p = falls;
        en = 1'b1;
        after_fall(p + 3);
        #50 pd = 1'b1;
        after_fall(p + 5);
        check(connect, "PD in search: preset dropped before PD was synchronised");
        after_fall(p + 6);
        check(!connect && clear && !launch && !track && !sleep && !ready, "PD in search: preset not disconnected at once");
        after_fall(p + 7);
        check(sleep && !on && !connect, "PD in search: bias not cut");
        after_fall(p + 60);
        check(sleep && !connect && !dut.calibrated, "PD in search: state in power-down");
        target = 12;
        #30 w = falls;
        pd = 1'b0;
        check_calibration(w, 12, "wake after PD in search");

        // PD before ready (during tracking) also needs a full calibration
        en = 1'b0;
        after_fall(falls + 2);
        #30 p = falls;
        en = 1'b1;
        after_fall(p + 12);
        #30 pd = 1'b1;
        after_fall(p + 30);
        target = 6;
        #30 w = falls;
        pd = 1'b0;
        check_calibration(w, 6, "wake after PD in tracking");

        // EN rising while PD is high waits for PD low
        en = 1'b0;
        pd = 1'b1;
        target = 10;
        after_fall(falls + 2);
        #30 en = 1'b1;
        for (int k = 1; k <= 20; k++) begin
            after_fall(falls + 1);
            check_reset_values("EN with PD high");
        end
        #30 w = falls;
        pd = 1'b0;
        check_calibration(w, 10, "EN with PD high, then PD low");

        // Gain codes: accepted at the second equal sample, no recalibration
        for (int code = 0; code < 8; code++) begin
            old_n = n;
            #30 gain = 3'(code);
            p = falls;
            after_fall(p + 1);
            check(n == old_n, $sformatf("gain %0d: taken after one sample", code));
            after_fall(p + 2);
            check(n == expected_n(3'(code)), $sformatf("gain %0d: n = %0d, expected %0d", code, n, expected_n(3'(code))));
            check(track && !connect, $sformatf("gain %0d: calibration disturbed", code));
            check(ready == (n == old_n), $sformatf("gain %0d: ready %0b in the cycle the code changes n from %0d to %0d",
                                                    code, ready, old_n, n));
            after_fall(p + 3);
            check(ready, $sformatf("gain %0d: ready not back one cycle after the change", code));
        end

        // Skewed code change 001 to 110 across a fall never shows the mixed code 101
        gain = 3'b001;
        after_fall(falls + 3);
        check(n == 3'd1, "gain 1 before the skewed change");
        #179 gain[2] = 1'b1;
        #40 gain[1:0] = 2'b10;
        p = falls;
        while (falls < p + 4) begin
            @(negedge clk) #1;
            check(n == 3'd1 || n == 3'd3, $sformatf("skewed gain change: n = %0d", n));
        end
        check(n == 3'd3, "skewed gain change: new code not accepted");

        // EN low after everything
        en = 1'b0;
        #1 check_reset_values("final EN low");
        after_fall(falls + 2);

        $display("failures = %0d", failures);
        $finish_and_return(failures > 0);
    end

endmodule
