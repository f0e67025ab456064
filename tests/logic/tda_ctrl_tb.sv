`timescale 1ns/1fs

// Self-checking bench of tda_ctrl around the real-number model at nominal parameters
// (+model_params=FILE). The model's comparator decides the search: for each target code
// the bench sets the comparator's offset halfway between the replica timing errors of
// that code and the next, so that the search must end on the target.
module tda_ctrl_tb;

    localparam real PERIOD = 200.0;

    logic       clk = 1'b1;
    logic       en, pd;
    logic [2:0] gain;
    logic       ina = 1'b0, inb = 1'b0;
    wire        outa, outb, ready;

    int failures = 0;
    int falls = 0;
    int target = 0;
    bit watch_unknown = 1'b0;

    tda_model model (.vdd(1'b1), .vss(1'b0), .ibias(1'b1), .clk, .en, .pd, .gain, .ina, .inb,
                     .outa, .outb, .ready);

    // control outputs inside the model
    wire [2:0] n = model.n;
    wire [3:0] preset = model.preset;
    wire       connect = model.connect, clear = model.clear, track = model.track;
    wire       discharge = model.discharge, sleep = model.sleep, on = model.on, launch = model.launch;

    // A second copy whose EN starts low with no falling edge, as d_cosim starts it: its
    // outputs must equal the first copy's once the first CLK falls have passed.
    logic quiet_en = 1'b0;
    wire  quiet_outa, quiet_outb, quiet_ready;

    always @(en) if ($time > 0) quiet_en = en;

    tda_model quiet (.vdd(1'b1), .vss(1'b0), .ibias(1'b1), .clk, .en(quiet_en), .pd, .gain, .ina, .inb,
                     .outa(quiet_outa), .outb(quiet_outb), .ready(quiet_ready));

    // 5 MHz clock, rising at multiples of the period
    always #(PERIOD / 2) clk = !clk;
    always @(negedge clk) falls++;

    // Replica C minus D at the preset's level for code k, in ps
    function automatic real replica_error_ps(input int k);
        return (model.replica_c_ns(model.preset_v[k]) - model.t_fixed_ns - model.ramp_ns(model.iref_ua)) * 1.0e3;
    endfunction

    // Comparator offset that ends the search on code t
    task automatic aim(input int t);
        real offset;
        target = t;
        if (t < 15)
            offset = (replica_error_ps(t) + replica_error_ps(t + 1)) / 2.0;
        else
            offset = replica_error_ps(15) - (replica_error_ps(14) - replica_error_ps(15)) / 2.0;
        model.cmp_offset_ps = offset;
        quiet.cmp_offset_ps = offset;
    endtask

    // Unknown outputs
    wire [20:0] outputs = {n, preset, connect, clear, track, discharge, sleep, on, launch, ready, outa, outb};

    // copy with EN low from the start
    wire [20:0] quiet_outputs = {quiet.n, quiet.preset, quiet.connect, quiet.clear, quiet.track,
                                 quiet.discharge, quiet.sleep, quiet.on, quiet.launch, quiet_ready,
                                 quiet_outa, quiet_outb};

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
        aim(t);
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
        logic [20:0] held;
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
                forever @(negedge model.ctrl.gated_clk) gated_falls++;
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
        aim(new_target);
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
        check(model.ctrl.calibrated, "calibrated flag not set after ready");
        #37 en = 1'b0;
        #1 check_reset_values("EN low during tracking");
        check(!model.ctrl.calibrated, "EN low keeps the calibrated flag");

        // Power-down after ready and wake without a search
        enable(9, 50.0, "enable before power-down");
        after_fall(falls + 5);
        sleep_and_wake(500, 1'b0, 2, "power-down 100 us");
        sleep_and_wake(1000, 1'b0, 2, "power-down 1000 cycles");

        // Power-down past the sleep limit: full calibration
        sleep_and_wake(1100, 1'b1, 14, "power-down past the limit");

        // Power-down at each search step: preset off at once, full calibration
        for (int k = 2; k <= 6; k++) begin
            string name;
            name = $sformatf("PD %0d falls after EN", k);
            en = 1'b0;
            pd = 1'b0;
            aim(5);
            after_fall(falls + 2);
            #30 p = falls;
            en = 1'b1;
            after_fall(p + k);
            #50 pd = 1'b1;
            after_fall(p + k + 2);
            // the search hands over at fall 8
            if (k + 2 < 8)
                check(connect, {name, ": preset dropped before PD was synchronised"});
            after_fall(p + k + 3);
            check(!connect && clear && !launch && !track && !sleep && !ready, {name, ": preset not disconnected at once"});
            after_fall(p + k + 4);
            check(sleep && !on && !connect, {name, ": bias not cut"});
            after_fall(p + 60);
            check(sleep && !connect && !model.ctrl.calibrated, {name, ": state in power-down"});
            aim(12 - k);
            #30 w = falls;
            pd = 1'b0;
            check_calibration(w, 12 - k, {name, ", then wake"});
        end

        // EN falling at each search step: reset at once, then a new calibration
        for (int k = 2; k <= 7; k++) begin
            string name;
            name = $sformatf("EN low %0d falls after EN", k);
            en = 1'b0;
            pd = 1'b0;
            aim(3);
            after_fall(falls + 2);
            #30 p = falls;
            en = 1'b1;
            after_fall(p + k);
            #50 en = 1'b0;
            #1 check_reset_values(name);
            model.advance($realtime);
            check(!model.ctrl.calibrated && model.vctrl == 0.0, {name, ": calibrated flag kept or Cloop not discharged"});
            enable(k + 7, 40.0, {name, ", then EN again"});
        end

        // PD before ready (during tracking) also needs a full calibration
        en = 1'b0;
        after_fall(falls + 2);
        #30 p = falls;
        en = 1'b1;
        after_fall(p + 12);
        #30 pd = 1'b1;
        after_fall(p + 30);
        aim(6);
        #30 w = falls;
        pd = 1'b0;
        check_calibration(w, 6, "wake after PD in tracking");

        // EN rising while PD is high waits for PD low
        en = 1'b0;
        pd = 1'b1;
        aim(10);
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
        $finish;
    end

endmodule
