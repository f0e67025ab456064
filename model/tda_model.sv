`timescale 1ns/1fs

// Real-number model of the maiden-stretch time-difference amplifier.
//
// Each half integrates its node X down from VDD with the starve currents that its own
// input edge steers onto it: Ic from its edge until it fires, In = n units from its edge
// until the both-high edge, t_both after the later input. It fires where X crosses VM,
// that is once the charge cx*(VDD - VM) has been taken, and its output rises t_fixed
// later. In the linear range this gives dTout = (1 + In/Ic)*dTin.
//
// At each launch the replicas fire after Ic (replica C) and after Iref (replica D) have
// taken the same charge. While tracking, the charge pump moves Vctrl once a cycle so
// that a share alpha of the replica timing error goes. While searching, the preset
// drives Vctrl towards its level at the trial code with time constant preset_tau, and
// the comparator says "Vctrl too low" when C fires more than cmp_offset after D. With
// the hold switch open, Vctrl moves at the droop rate; EN low discharges it.
//
// tda_ctrl runs unchanged inside. Parameters come from a file, +model_params=FILE,
// in the format that model/extract.py writes; a missing, garbled or incomplete file
// stops the simulation.
module tda_model (
    input  wire       vdd,
    input  wire       vss,
    input  wire       ibias,
    input  wire       clk,
    input  wire       en,
    input  wire       pd,
    input  wire [2:0] gain,
    input  wire       ina,
    input  wire       inb,
    output logic      outa,
    output logic      outb,
    output logic      ready
);

    // Parameter file
    localparam int KEYS = 57;
    localparam real NEVER = 1.0e30;
    localparam real REPLICA_WINDOW_NS = 95.0;

    string key_names [KEYS];
    real   key_values [KEYS];
    bit    key_seen [KEYS];
    bit    loaded = 1'b0;

    real vdd_v, vm_v, t_fixed_ns, cx_ff, t_both_ns;
    real vctrl_v [8];
    real ic_ua [8];
    real tc_ns [8];
    real in_ua [1:5];
    real iref_ua, lock_offset_ps, alpha, droop_mv_per_us, preset_tau_ns;
    real preset_v [16];
    real cmp_offset_ps, cmp_sigma_ps;

    function automatic void name_keys();
        int k;
        k = 0;
        key_names[k++] = "vdd_v";
        key_names[k++] = "vm_v";
        key_names[k++] = "t_fixed_ns";
        key_names[k++] = "cx_ff";
        key_names[k++] = "t_both_ns";
        for (int i = 0; i < 8; i++) key_names[k++] = $sformatf("vctrl_v_%0d", i);
        for (int i = 0; i < 8; i++) key_names[k++] = $sformatf("ic_ua_%0d", i);
        for (int i = 0; i < 8; i++) key_names[k++] = $sformatf("tc_ns_%0d", i);
        for (int i = 1; i <= 5; i++) key_names[k++] = $sformatf("in_ua_%0d", i);
        key_names[k++] = "iref_ua";
        key_names[k++] = "lock_offset_ps";
        key_names[k++] = "alpha";
        key_names[k++] = "droop_mv_per_us";
        for (int i = 0; i < 16; i++) key_names[k++] = $sformatf("preset_v_%0d", i);
        key_names[k++] = "preset_tau_ns";
        key_names[k++] = "cmp_offset_ps";
        key_names[k++] = "cmp_sigma_ps";
        if (k != KEYS)
            $fatal(1, "tda_model: %0d parameter names for %0d keys", k, KEYS);
    endfunction

    function automatic real value_of(input string name);
        for (int k = 0; k < KEYS; k++)
            if (key_names[k] == name)
                return key_values[k];
        $fatal(1, "tda_model: no parameter %s", name);
        return 0.0;
    endfunction

    task automatic load_parameters();
        string path, line, name, rest;
        int file, count, number, index;
        real value;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "tda_model: no parameter file: give +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tda_model: cannot open parameter file %s", path);
        name_keys();
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            // blank lines and comments
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.substr(0, 0) == "#")
                continue;
            count = $sscanf(line, "%s %f%s", name, value, rest);
            if (count != 2) begin
                if (line.len() > 0 && line[line.len() - 1] == "\n")
                    line = line.substr(0, line.len() - 2);
                $fatal(1, "tda_model: %s line %0d is not 'name value': %s", path, number, line);
            end
            index = -1;
            for (int k = 0; k < KEYS; k++)
                if (key_names[k] == name)
                    index = k;
            if (index < 0)
                $fatal(1, "tda_model: %s line %0d: unknown parameter %s", path, number, name);
            if (key_seen[index])
                $fatal(1, "tda_model: %s line %0d: parameter %s given twice", path, number, name);
            key_seen[index] = 1'b1;
            key_values[index] = value;
        end
        $fclose(file);
        for (int k = 0; k < KEYS; k++)
            if (!key_seen[k])
                $fatal(1, "tda_model: %s has no parameter %s", path, key_names[k]);

        vdd_v = value_of("vdd_v");
        vm_v = value_of("vm_v");
        t_fixed_ns = value_of("t_fixed_ns");
        cx_ff = value_of("cx_ff");
        t_both_ns = value_of("t_both_ns");
        for (int i = 0; i < 8; i++) begin
            vctrl_v[i] = value_of($sformatf("vctrl_v_%0d", i));
            ic_ua[i] = value_of($sformatf("ic_ua_%0d", i));
            tc_ns[i] = value_of($sformatf("tc_ns_%0d", i));
        end
        for (int i = 1; i <= 5; i++)
            in_ua[i] = value_of($sformatf("in_ua_%0d", i));
        iref_ua = value_of("iref_ua");
        lock_offset_ps = value_of("lock_offset_ps");
        alpha = value_of("alpha");
        droop_mv_per_us = value_of("droop_mv_per_us");
        for (int i = 0; i < 16; i++)
            preset_v[i] = value_of($sformatf("preset_v_%0d", i));
        preset_tau_ns = value_of("preset_tau_ns");
        cmp_offset_ps = value_of("cmp_offset_ps");
        cmp_sigma_ps = value_of("cmp_sigma_ps");

        // values the equations cannot use
        if (vm_v <= 0.0 || vm_v >= vdd_v || cx_ff <= 0.0 || iref_ua <= 0.0 || preset_tau_ns <= 0.0)
            $fatal(1, "tda_model: %s: vm_v, cx_ff, iref_ua or preset_tau_ns out of range", path);
        if (alpha <= 0.0 || alpha >= 2.0)
            $fatal(1, "tda_model: %s: alpha %f outside (0, 2)", path, alpha);
        for (int i = 1; i < 8; i++)
            if (vctrl_v[i] <= vctrl_v[i - 1] || ic_ua[i] <= ic_ua[i - 1])
                $fatal(1, "tda_model: %s: the Ic table must rise with Vctrl", path);
        for (int i = 1; i <= 5; i++)
            if (in_ua[i] <= 0.0)
                $fatal(1, "tda_model: %s: in_ua_%0d is not positive", path, i);
        loaded = 1'b1;
    endtask

    initial load_parameters();

    // Control logic
    logic       cmp = 1'b0;
    logic [2:0] n;
    logic [3:0] preset;
    logic       connect, clear, track, discharge, sleep, on, launch, ready_logic;

    tda_ctrl ctrl (
        .clk, .en, .pd, .gain, .cmp, .n, .preset, .connect, .clear, .track,
        .discharge, .sleep, .on, .launch, .ready(ready_logic)
    );

    wire powered = (vdd === 1'b1) && (vss === 1'b0);
    wire biased = powered && (ibias === 1'b1) && (on === 1'b1);

    // Currents and the time to take X's charge
    function automatic real ic_at(input real v);
        int i;
        real value;
        i = 0;
        while (i < 6 && v > vctrl_v[i + 1])
            i++;
        value = ic_ua[i] + (ic_ua[i + 1] - ic_ua[i]) * (v - vctrl_v[i]) / (vctrl_v[i + 1] - vctrl_v[i]);
        return (value > 1.0e-3) ? value : 1.0e-3;
    endfunction

    function automatic real charge_fc();
        return cx_ff * (vdd_v - vm_v);
    endfunction

    // fC over uA is ns
    function automatic real ramp_ns(input real current_ua);
        return charge_fc() / current_ua;
    endfunction

    // Half cell: X crosses VM, Ic and In from its own edge, In off at the both-high edge
    function automatic real crossing(input real own_edge, input real both_edge, input real ic, input real in);
        real full, left;
        full = ramp_ns(ic + in);
        if (both_edge - own_edge >= full)
            return own_edge + full;
        left = charge_fc() - (ic + in) * (both_edge - own_edge);
        return both_edge + left / ic;
    endfunction

    // Loop capacitor
    real vctrl = 0.0;
    real vctrl_time = 0.0;
    logic connect_was = 1'b0, discharge_was = 1'b1, track_was = 1'b0, sleep_was = 1'b1;
    logic [3:0] preset_was = 4'b1000;

    function automatic void advance(input real now);
        real span, target;
        span = now - vctrl_time;
        if (discharge_was === 1'b1 || !powered)
            vctrl = 0.0;
        else if (connect_was === 1'b1) begin
            target = preset_v[preset_was];
            vctrl = target + (vctrl - target) * $exp(-span / preset_tau_ns);
        end else if (track_was !== 1'b1 || sleep_was === 1'b1)
            // hold switch open: droop, mV/us is uV/ns
            vctrl = vctrl + droop_mv_per_us * 1.0e-6 * span;
        vctrl_time = now;
    endfunction

    always @(connect or discharge or track or sleep or preset) begin
        advance($realtime);
        connect_was = connect;
        discharge_was = discharge;
        track_was = track;
        sleep_was = sleep;
        preset_was = preset;
    end

    // Replica loop, once a cycle
    real tc_last, td_last;
    logic cmp_next;

    function automatic real replica_c_ns(input real v);
        return t_fixed_ns + ramp_ns(ic_at(v));
    endfunction

    always @(posedge clk)
        if (loaded && biased && launch === 1'b1) begin
            real error_ps, slope;
            advance($realtime);
            tc_last = replica_c_ns(vctrl);
            td_last = t_fixed_ns + ramp_ns(iref_ua);
            error_ps = (tc_last - td_last) * 1.0e3;
            // comparator: clocked by C, decides a few ns after the later replica. A replica
            // that has not fired when CLK falls is precharged again: no decision, no pump.
            if (tc_last > REPLICA_WINDOW_NS || td_last > REPLICA_WINDOW_NS)
                ;
            else begin
                cmp_next = (error_ps > cmp_offset_ps);
                cmp <= #((tc_last > td_last ? tc_last : td_last) + 2.0) cmp_next;
            end
            // pump: a share alpha of the timing error, through the local slope of tc
            if (track === 1'b1 && clear === 1'b0 && tc_last <= REPLICA_WINDOW_NS && td_last <= REPLICA_WINDOW_NS) begin
                slope = (replica_c_ns(vctrl + 1.0e-3) - replica_c_ns(vctrl - 1.0e-3)) / 2.0e-3;
                vctrl = vctrl - alpha * (error_ps - lock_offset_ps) * 1.0e-3 / slope;
            end
        end

    // Amplifying halves
    real edge_a = 0.0, edge_b = 0.0;
    logic high_a = 1'b0, high_b = 1'b0;
    int token_a = 0, token_b = 0, fired_a = 0, fired_b = 0;

    task automatic schedule_halves(input real now);
        real both_edge, ic, in;
        if (!loaded || !biased)
            return;
        advance(now);
        ic = ic_at(vctrl);
        in = (n >= 3'd1 && n <= 3'd5) ? in_ua[n] : in_ua[3];
        both_edge = (high_a && high_b) ? ((edge_a > edge_b ? edge_a : edge_b) + t_both_ns) : NEVER;
        if (high_a && outa !== 1'b1) begin
            token_a++;
            fired_a <= #(crossing(edge_a, both_edge, ic, in) + t_fixed_ns - now) token_a;
        end
        if (high_b && outb !== 1'b1) begin
            token_b++;
            fired_b <= #(crossing(edge_b, both_edge, ic, in) + t_fixed_ns - now) token_b;
        end
    endtask

    always @(posedge ina) begin
        edge_a = $realtime;
        high_a = 1'b1;
        schedule_halves($realtime);
    end

    always @(posedge inb) begin
        edge_b = $realtime;
        high_b = 1'b1;
        schedule_halves($realtime);
    end

    // precharge: input low cancels a pending edge and resets the output
    always @(negedge ina) begin
        high_a = 1'b0;
        token_a++;
        outa <= #(t_fixed_ns) 1'b0;
    end

    always @(negedge inb) begin
        high_b = 1'b0;
        token_b++;
        outb <= #(t_fixed_ns) 1'b0;
    end

    always @(fired_a) if (fired_a == token_a && high_a) outa = 1'b1;
    always @(fired_b) if (fired_b == token_b && high_b) outb = 1'b1;

    initial begin
        outa = 1'b0;
        outb = 1'b0;
    end

    // Supply
    always @* ready = powered ? ready_logic : 1'bx;

    always @(vdd or vss)
        if (!powered) begin
            outa = 1'bx;
            outb = 1'bx;
        end else begin
            outa = 1'b0;
            outb = 1'b0;
        end

endmodule
