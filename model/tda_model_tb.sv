`timescale 1ns/1fs

// Model bench: gain at setting 2.5 from lock, the +-250 ps sweep at every code, and the
// start-up and wake records. Prints one result a line for model/bench.py:
//   model_gain G, linearity_pct P (worst setting), record_failures N, and a FAIL line
//   for each failed record.
module tda_model_tb;

    localparam real PERIOD = 200.0;
    localparam int RECORDS = 200;
    localparam real STARTUP_LIMIT_NS = 10000.0;
    localparam real WAKE_LIMIT_NS = 2000.0;
    localparam real GAIN_LIMIT_PCT = 3.0;
    localparam int SLEEP_LIMIT = 1024;

    logic       clk = 1'b0;
    logic       en = 1'b0, pd = 1'b0, ina = 1'b0, inb = 1'b0;
    logic [2:0] gain = 3'd3;
    wire        outa, outb, ready;

    tda_model model (.vdd(1'b1), .vss(1'b0), .ibias(1'b1), .clk, .en, .pd, .gain, .ina, .inb,
                     .outa, .outb, .ready);

    // 5 MHz, rising at 100 ns and every period after
    always #(PERIOD / 2) clk = !clk;

    real time_outa = -1.0, time_outb = -1.0;
    always @(posedge outa) time_outa = $realtime;
    always @(posedge outb) time_outb = $realtime;

    // Fixed-seed generator (xorshift32)
    int unsigned state = 32'd20261221;

    function automatic int unsigned draw();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic int pick(input int low, input int high);
        return low + int'(draw() % (high - low + 1));
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * real'(draw() % 1000001) / 1.0e6;
    endfunction

    // Input pair 20 ns after the next CLK rise; A leads for positive input
    task automatic pair(input real input_ps, output real output_ps, output bit fired);
        real shift;
        shift = (input_ps < 0.0 ? -input_ps : input_ps) * 1.0e-3;
        @(posedge clk);
        #20.0;
        time_outa = -1.0;
        time_outb = -1.0;
        if (input_ps >= 0.0) begin
            ina = 1'b1;
            #(shift) inb = 1'b1;
        end else begin
            inb = 1'b1;
            #(shift) ina = 1'b1;
        end
        #(40.0 - shift);
        fired = (time_outa > 0.0) && (time_outb > 0.0);
        output_ps = fired ? (time_outb - time_outa) * 1.0e3 : 0.0;
        ina = 1'b0;
        inb = 1'b0;
    endtask

    // Least-squares slope and the largest deviation from the line
    task automatic fit(input real x [], input real y [], output real slope, output real deviation);
        real mean_x, mean_y, sxx, sxy, intercept, residual;
        int count;
        count = x.size();
        mean_x = 0.0;
        mean_y = 0.0;
        for (int i = 0; i < count; i++) begin
            mean_x += x[i] / count;
            mean_y += y[i] / count;
        end
        sxx = 0.0;
        sxy = 0.0;
        for (int i = 0; i < count; i++) begin
            sxx += (x[i] - mean_x) * (x[i] - mean_x);
            sxy += (x[i] - mean_x) * (y[i] - mean_y);
        end
        slope = sxy / sxx;
        intercept = mean_y - slope * mean_x;
        deviation = 0.0;
        for (int i = 0; i < count; i++) begin
            residual = y[i] - (intercept + slope * x[i]);
            if (residual < 0.0)
                residual = -residual;
            if (residual > deviation)
                deviation = residual;
        end
    endtask

    // Gain of the pairs over a range, at the present code
    task automatic sweep(input int count, input real span_ps, output real slope, output real deviation_pct,
                         output bit complete);
        real x [], y [];
        real output_ps, low, high;
        bit fired;
        x = new[count];
        y = new[count];
        complete = 1'b1;
        for (int i = 0; i < count; i++) begin
            x[i] = -span_ps + 2.0 * span_ps * i / (count - 1);
            pair(x[i], output_ps, fired);
            complete &= fired;
            y[i] = output_ps;
        end
        fit(x, y, slope, deviation_pct);
        low = y[0];
        high = y[count - 1];
        deviation_pct = 100.0 * deviation_pct / (high - low);
    endtask

    function automatic int decoded(input logic [2:0] code);
        return (code >= 3'd1 && code <= 3'd5) ? int'(code) : 3;
    endfunction

    // Start-up and wake records: a record fails once, however many of its checks fail
    int failures = 0;
    int last_failed = -1;

    task automatic fail(input int index, input string message);
        if (index != last_failed)
            failures++;
        last_failed = index;
        $display("FAIL record %0d: %s", index, message);
    endtask

    // READY within the limit from the reference time, then the gain of the next two pairs
    task automatic judge(input int index, input real reference, input real limit_ns, input string what);
        real plus_ps, minus_ps, gain_pct, expected;
        bit fired_plus, fired_minus;
        while (ready !== 1'b1 && $realtime - reference <= limit_ns + PERIOD)
            @(negedge clk) #1;
        if (ready !== 1'b1) begin
            fail(index, $sformatf("%s: no READY within %0.1f us", what, limit_ns * 1.0e-3));
            return;
        end
        if ($realtime - 1.0 - reference > limit_ns) begin
            fail(index, $sformatf("%s: READY after %0.3f us", what, ($realtime - 1.0 - reference) * 1.0e-3));
            return;
        end
        pair(50.0, plus_ps, fired_plus);
        pair(-50.0, minus_ps, fired_minus);
        if (!fired_plus || !fired_minus) begin
            fail(index, $sformatf("%s: an output did not fire after READY", what));
            return;
        end
        expected = 1.0 + decoded(gain) / 2.0;
        gain_pct = 100.0 * ((plus_ps - minus_ps) / 100.0 / expected - 1.0);
        if (gain_pct > GAIN_LIMIT_PCT || gain_pct < -GAIN_LIMIT_PCT)
            fail(index, $sformatf("%s: gain %0.2f%% off at code %0d", what, gain_pct, gain));
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    task automatic record(input int index);
        int kind, cycles;
        real reference, nominal_offset;
        string what;

        kind = index % 5;
        gain = 3'(pick(0, 7));
        nominal_offset = model.value_of("cmp_offset_ps");
        model.cmp_offset_ps = nominal_offset + uniform(-3.0, 3.0) * model.cmp_sigma_ps;

        // from reset
        en = 1'b0;
        pd = 1'b0;
        wait_cycles(3);
        #(uniform(0.0, PERIOD - 0.01));

        case (kind)
            // start-up
            0: begin
                en = 1'b1;
                judge(index, $realtime, STARTUP_LIMIT_NS, "start-up");
            end

            // calibrate, sleep at any phase against CLK, wake
            1: begin
                en = 1'b1;
                judge(index, $realtime, STARTUP_LIMIT_NS, "start-up before sleep");
                cycles = (index % 4 == 1) ? pick(SLEEP_LIMIT + 1, SLEEP_LIMIT + 80) : pick(3, SLEEP_LIMIT - 24);
                #(uniform(0.0, PERIOD - 0.01));
                pd = 1'b1;
                wait_cycles(cycles);
                #(uniform(0.0, PERIOD - 0.01));
                pd = 1'b0;
                what = $sformatf("wake after %0d cycles", cycles);
                // past the limit the wake runs the whole calibration, judged as a start-up
                judge(index, $realtime, cycles > SLEEP_LIMIT ? STARTUP_LIMIT_NS : WAKE_LIMIT_NS, what);
            end

            // search interrupted by PD high (kind 2) or by EN low (kind 3)
            2, 3: begin
                en = 1'b1;
                cycles = pick(1, 8);
                wait_cycles(cycles);
                #(uniform(0.0, PERIOD - 0.01));
                if (kind == 2) pd = 1'b1;
                else en = 1'b0;
                wait_cycles(kind == 2 ? pick(3, 40) : pick(1, 4));
                #(uniform(0.0, PERIOD - 0.01));
                if (kind == 2) pd = 1'b0;
                else en = 1'b1;
                what = (kind == 2) ? "PD" : "EN low";
                judge(index, $realtime, STARTUP_LIMIT_NS, $sformatf("%s in search after %0d cycles", what, cycles));
            end

            // EN while PD is high
            default: begin
                pd = 1'b1;
                en = 1'b1;
                wait_cycles(pick(2, 30));
                #(uniform(0.0, PERIOD - 0.01));
                pd = 1'b0;
                judge(index, $realtime, STARTUP_LIMIT_NS, "EN with PD high");
            end
        endcase
        model.cmp_offset_ps = nominal_offset;
    endtask

    initial begin
        real slope, deviation, worst;
        bit complete;

        wait (model.loaded);

        // gain at setting 2.5 from lock: eight pairs over +-100 ps
        gain = 3'd3;
        #(PERIOD * 2 + 30.0) en = 1'b1;
        wait (ready === 1'b1);
        wait_cycles(20);
        sweep(8, 100.0, slope, deviation, complete);
        if (!complete)
            $fatal(1, "model bench: an output did not fire in the gain sweep");
        $display("model_gain %0.6f", slope);

        // +-250 ps at every code
        worst = 0.0;
        for (int code = 1; code <= 5; code++) begin
            gain = 3'(code);
            wait_cycles(4);
            sweep(21, 250.0, slope, deviation, complete);
            if (!complete)
                $fatal(1, "model bench: an output did not fire in the +-250 ps sweep at code %0d", code);
            $display("linearity code %0d gain %0.5f deviation %0.4f%%", code, slope, deviation);
            if (deviation > worst)
                worst = deviation;
        end
        $display("linearity_pct %0.6f", worst);

        // records
        for (int index = 0; index < RECORDS; index++)
            record(index);
        $display("record_failures %0d", failures);
        $finish;
    end

endmodule
