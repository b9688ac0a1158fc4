// Self-checking testbench of lobrin_ctrl closed around the loop model, one run a +run=NAME.
`timescale 1ps/1fs

module lobrin_logic_tb;
    // SEQUENCER STATE CODES (STATE register)
    localparam logic [3:0] PRESET_WAIT = 4'd1;
    localparam logic [3:0] BAND_SEARCH = 4'd2;
    localparam logic [3:0] LOOP_SETTLE = 4'd3;
    localparam logic [3:0] CAL_SCAN    = 4'd4;
    localparam logic [3:0] CAL_PICK    = 4'd5;
    localparam logic [3:0] CAL_BISECT  = 4'd6;
    localparam logic [3:0] LOCK_DETECT = 4'd7;
    localparam logic [3:0] LOCKED      = 4'd8;

    // REGISTERS
    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] BAND    = 3'd1;
    localparam logic [2:0] DELAY   = 3'd2;
    localparam logic [2:0] STATUS  = 3'd3;
    localparam logic [2:0] IN_USE  = 3'd4;
    localparam logic [2:0] CODE    = 3'd5;

    localparam real FREF        = 125e6;
    localparam real US          = 1e6;     // ps
    localparam real LIMIT_PS    = 60.0;    // calibrated pulse against the window centre
    localparam real LOCK_WAIT   = 40.0;    // us
    localparam real RESET_HOLD  = 1.0;     // us

    // The dly bench prints no temperature coefficient. We assume the delay falls 0.42 % a degree, about
    // the 0.77 scale from 27 to 85 C of the starved delay, so a quarter of the delay is 60 C, which the
    // thermal bound of 165 C in 1 ms covers in 360 us.
    localparam real DELAY_TC     = 0.0042;  // per C
    localparam real THERMAL_RATE = 165.0;   // C per ms

    // REFERENCE
    logic ref_clk = 1'b0;
    logic ref_running = 1'b1;

    initial forever begin
        wait (ref_running);
        ref_clk = 1'b1;
        #4000;
        ref_clk = 1'b0;
        #4000;
    end

    // DEVICE AND PLANT
    logic       rst_n;
    logic [2:0] reg_sel = STATUS;
    logic       reg_wr = 1'b0;
    logic [7:0] reg_wdata = '0;
    logic       det_stuck = 1'b0;
    logic       det_flip = 1'b0;
    wire        fb, det_model, vlow, vhigh, clk_out;
    wire  [2:0] band;
    wire  [7:0] dly, reg_rdata;
    wire  [1:0] div;
    wire        inj_en, preset, pd, ctl_clk, locked;
    wire        det = det_stuck | (det_model ^ det_flip);

    lobrin_ctrl ctrl (
        .ref_clk(ref_clk), .rst_n(rst_n), .fb_clk(fb), .det(det), .vlow(vlow), .vhigh(vhigh),
        .band(band), .dly(dly), .inj_en(inj_en), .preset(preset), .pd(pd), .div(div),
        .ctl_clk(ctl_clk), .locked(locked),
        .reg_sel(reg_sel), .reg_wr(reg_wr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata));

    lobrin_pll_model #(
`include `MODEL_SET
    ) plant (
        .ref_in(ref_clk), .clk_out(clk_out), .fb(fb), .det(det_model), .vlow(vlow), .vhigh(vhigh),
        .band(band), .dly(dly), .inj_en(inj_en), .div(div), .preset(preset), .pd(pd));

    // REPORTING
    string run_name;
    string case_name = "none";
    int    case_failures;

    task begin_case(input string name);
        case_name = name;
        case_failures = 0;
    endtask

    task check(input string figure, input logic ok, input real value);
        if (!ok) case_failures++;
        $display("check %s %s %s %0.6g", case_name, ok ? "PASS" : "FAIL", figure, value);
    endtask

    task end_case();
        $display("case %s %s", case_name, case_failures == 0 ? "PASS" : "FAIL");
    endtask

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real wrap(input real t, input real period);
        return t - period * $floor(t / period + 0.5);
    endfunction

    // UNKNOWN OUTPUTS
    wire [25:0] outputs = {band, dly, inj_en, preset, pd, div, ctl_clk, locked, reg_rdata};
    logic [25:0] unknown_seen = '0;
    logic watch_unknown = 1'b0;

    task look_for_unknowns();
        for (int i = 0; i < 26; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;
    endtask

    always @(outputs or ref_clk or posedge watch_unknown)
        if (watch_unknown) look_for_unknowns();

    // CODE SLOT
    // Every change of dly must come after the end of the pulse that the last rising edge of ref started
    // (pulse inside the model) and before the next rising edge.
    logic    pulse_done = 1'b0;
    logic    watch_slot = 1'b0;
    realtime last_rise = 0.0;
    int      slot_violations = 0;
    int      code_changes = 0;
    int      tracked_changes = 0;
    int      largest_track_step = 0;
    int      code_last = 0;

    always @(posedge ref_clk) begin
        pulse_done = 1'b0;
        last_rise = $realtime;
    end

    always @(negedge plant.pulse) pulse_done = 1'b1;

    always @(dly) begin
        if (watch_slot) begin
            code_changes++;
            if (!pulse_done || plant.pulse !== 1'b0 || $realtime == last_rise || $realtime - last_rise >= 8000.0)
                slot_violations++;
            if (ctrl.tracking && (ctrl.state == LOCK_DETECT || ctrl.state == LOCKED)) begin
                tracked_changes++;
                if (int'(dly) - code_last > largest_track_step) largest_track_step = int'(dly) - code_last;
                if (code_last - int'(dly) > largest_track_step) largest_track_step = code_last - int'(dly);
            end
        end
        code_last = int'(dly);
    end

    // PULSE POSITION
    // Pulse error is taken against the zero of the injection's push curve. Calibration lands on the
    // detector's own zero, which det_offset_s moves, so landings are taken against that.
    real  worst_error_s = 0.0;
    logic watch_error = 1'b0;
    real  deviation_s;

    function automatic real push_error();
        return wrap(plant.pulse_push_err_s, 1.0 / plant.freq_hz);
    endfunction

    function automatic real detector_position();
        return wrap(plant.pulse_push_err_s + (plant.push_zero_cycles - plant.det_zero_cycles) / plant.freq_hz,
                    1.0 / plant.freq_hz);
    endfunction

    function automatic real detector_error();
        return wrap(detector_position() + plant.det_offset_s, 1.0 / plant.freq_hz);
    endfunction

    always @(plant.centre)
        if (watch_error) begin
            #1;
            if (inj_en === 1'b1 && plant.freq_hz > 0.0) begin
                deviation_s = magnitude(push_error());
                if (deviation_s > worst_error_s) worst_error_s = deviation_s;
            end
        end

    task watch_pulses(input real span_us, output real worst_ps);
        worst_error_s = 0.0;
        watch_error = 1'b1;
        #(span_us * US);
        watch_error = 1'b0;
        worst_ps = worst_error_s * 1e12;
    endtask

    // Position of each code as the calibration saw it, with injection off. Once injection is on, the
    // pulses move the ring, so the landing is read from here.
    real  error_at_code [256];
    real  deviation_at_code [256];
    logic seen_at_code [256];
    logic [7:0] code_at_edge = '0;

    always @(posedge ref_clk) code_at_edge = dly;

    always @(plant.centre) begin
        #1;
        if (inj_en === 1'b0 && (ctrl.state == CAL_SCAN || ctrl.state == CAL_BISECT)) begin
            error_at_code[code_at_edge] = detector_position();
            deviation_at_code[code_at_edge] = detector_error();
            seen_at_code[code_at_edge] = 1'b1;
        end
    end

    task landing(output logic seen, output real deviation_ps);
        seen = seen_at_code[ctrl.code_q] === 1'b1;
        deviation_ps = seen ? deviation_at_code[ctrl.code_q] * 1e12 : 0.0;
    endtask

    // DETECTOR NOISE
    // Each decision of the detector is turned over with a set chance, from a fixed seed.
    int noise_permille = 0;
    int noise_seed = 13;
    int decisions = 0;
    int flips = 0;

    always @(plant.centre) begin
        #1;
        det_flip = noise_permille > 0 && $dist_uniform(noise_seed, 0, 999) < noise_permille;
        if (noise_permille > 0) begin
            decisions++;
            if (det_flip) flips++;
        end
    end

    // SEQUENCER EVENTS
    logic [15:0] states_seen = '0;
    int   rejected = 0;
    int   end_code = -1;
    logic injection_seen = 1'b0;
    logic [3:0] state_last = '0;
    int   searched = -1;                    // band the last search picked
    int   lost_count = -1;                  // window count that set lost
    int   detect_windows = 0;               // windows counted in lock detect

    always @(ctrl.state) begin
        states_seen[ctrl.state] = 1'b1;
        if (state_last == BAND_SEARCH && ctrl.state == LOOP_SETTLE)
            fork
                begin
                    #1;
                    searched = band;
                end
            join_none
        if (state_last == CAL_BISECT && ctrl.state == CAL_PICK) rejected++;
        if ((state_last == LOCK_DETECT || state_last == LOCKED) && ctrl.state == CAL_SCAN) end_code = dly;
        state_last = ctrl.state;
    end

    always @(posedge inj_en) injection_seen = 1'b1;

    always @(posedge ctrl.lost) lost_count = ctrl.count;

    always @(posedge ctl_clk)
        if (ctrl.count_ready && ctrl.state == LOCK_DETECT) detect_windows++;

    // REGISTER PORT
    task write_register(input logic [2:0] select, input logic [7:0] data);
        @(negedge ctl_clk);
        reg_sel   = select;
        reg_wdata = data;
        reg_wr    = 1'b1;
        @(negedge ctl_clk);
        reg_wr    = 1'b0;
        reg_sel   = STATUS;
    endtask

    task read_register(input logic [2:0] select, output logic [7:0] data);
        @(negedge ctl_clk);
        reg_sel = select;
        #1000;
        data = reg_rdata;
        reg_sel = STATUS;
    endtask

    // WAITS
    localparam real POLL = 16000.0;
    int fb_edges = 0;
    int clk_edges = 0;

    always @(posedge fb) fb_edges++;
    always @(posedge clk_out) clk_edges++;

    task wait_locked(input real timeout_us, output logic ok, output real waited_us);
        realtime start;
        start = $realtime;
        while (locked !== 1'b1 && $realtime - start < timeout_us * US) #(POLL);
        ok = locked === 1'b1;
        waited_us = ($realtime - start) / US;
    endtask

    task wait_state(input logic [3:0] target, input real timeout_us, output logic ok);
        realtime start;
        start = $realtime;
        while (ctrl.state != target && $realtime - start < timeout_us * US) #(POLL);
        ok = ctrl.state == target;
    endtask

    task wait_calibrated(input real timeout_us, output logic ok);
        realtime start;
        start = $realtime;
        while (ctrl.tracking && $realtime - start < timeout_us * US) #(POLL);
        while (!ctrl.tracking && $realtime - start < timeout_us * US) #(POLL);
        ok = ctrl.tracking;
    endtask

    task pulses_and_edges(input real span_us, output real worst_ps, output int edges, output int clocks);
        int start, clock_start;
        start = fb_edges;
        clock_start = clk_edges;
        watch_pulses(span_us, worst_ps);
        edges = fb_edges - start;
        clocks = clk_edges - clock_start;
    endtask

    // POWER-UP
    // rst_n goes from unknown to low so that every asynchronous reset sees its edge. Every register
    // is read while reset is held.
    realtime release_time;
    logic    reset_values;
    int      unknowns_held;

    task power_up(input logic [1:0] div_code);
        rst_n = 1'bx;
        #100;
        rst_n = 1'b0;
        #1000;
        watch_unknown = 1'b1;
        reset_values = pd === 1'b1 && preset === 1'b1 && inj_en === 1'b0 && locked === 1'b0
                       && div === 2'd2 && ctl_clk === 1'b0 && band === 3'd4 && dly === 8'd128;
        for (int i = 0; i < 8; i++) begin
            reg_sel = 3'(i);
            #((RESET_HOLD * US - 1100.0) / 8.0);
        end
        reg_sel = STATUS;
        unknowns_held = $countones(unknown_seen);
        rst_n = 1'b1;
        release_time = $realtime;
        watch_slot = 1'b1;
        if (div_code != 2'd2) begin
            #500000;
            write_register(CONTROL, {6'd0, div_code});
        end
    endtask

    // MODEL BANDS
    real low_v, high_v;

    initial begin
        low_v  = plant.window_low_v + plant.vmon_low_share * (plant.window_high_v - plant.window_low_v);
        high_v = plant.window_low_v + plant.vmon_high_share * (plant.window_high_v - plant.window_low_v);
    end

    function automatic real band_hz(input int number, input real v);
        return plant.ring.band_hz(3'(number), v);
    endfunction

    // highest band whose preset frequency is at or below the target, as the search picks
    function automatic int searched_band(input real target_hz, input real scale);
        int picked = 0;
        for (int b = 0; b < 8; b++)
            if (scale * band_hz(b, plant.preset_v) <= target_hz) picked = b;
        return picked;
    endfunction

    function automatic logic band_holds(input int number, input real target_hz, input real scale);
        return scale * band_hz(number, high_v) < target_hz && scale * band_hz(number, low_v) > target_hz;
    endfunction

    function automatic real target_hz(input int ratio);
        return FREF * ratio;
    endfunction

    // CASES
    task lock_case(input string name, input int ratio);
        logic ok;
        real waited, worst;
        int edges, clocks;
        begin_case(name);
        wait_locked(LOCK_WAIT, ok, waited);
        check("lock_time_us", ok, ($realtime - release_time) / US);
        if (ok) begin
            check("injection_on", inj_en === 1'b1 && !ctrl.cal_fail, inj_en);
            pulses_and_edges(2.0, worst, edges, clocks);
            check("fb_edges_2us", edges >= 249 && edges <= 251, edges);
            check("clk_edges_2us", clocks >= 250 * ratio - ratio && clocks <= 250 * ratio + ratio, clocks);
            check("pulse_error_ps", worst <= LIMIT_PS && worst > 0.0, worst);
        end
        end_case();
    endtask

    // reported at the end of its run, so that the unknowns cover every case after the release
    task reset_case();
        begin_case("reset");
        check("reset_outputs", reset_values, reset_values);
        check("unknowns_held", unknowns_held == 0, unknowns_held);
        for (int i = 0; i < 8; i++) begin
            @(negedge ctl_clk);
            reg_sel = 3'(i);
            #1000;
        end
        reg_sel = STATUS;
        check("unknowns_released", unknown_seen == '0, $countones(unknown_seen));
        end_case();
    endtask

    // The delay shrinks by a quarter while locked, as when the die warms. Lock may drop only for a
    // calibration at a code end.
    task drift_case(input string name, input real span_us);
        real worst, unlocked_us;
        int steps, recalibrations, changes_before, violations_before;
        logic held;
        begin_case(name);
        #(1.0 * US);
        worst_error_s = 0.0;
        watch_error = 1'b1;
        held = 1'b1;
        unlocked_us = 0.0;
        recalibrations = 0;
        end_code = -1;
        changes_before = tracked_changes;
        violations_before = slot_violations;
        steps = int'(span_us * 10.0);
        for (int step = 1; step <= steps; step++) begin
            plant.delay_scale = 1.0 - 0.25 * step / steps;
            #(0.1 * US);
            if (locked !== 1'b1) begin
                held = 1'b0;
                unlocked_us += 0.1;
            end
            if (end_code >= 0) begin
                recalibrations++;
                end_code = -1;
            end
        end
        #(2.0 * US);
        watch_error = 1'b0;
        worst = worst_error_s * 1e12;
        check("pulse_error_ps", worst <= LIMIT_PS && worst > 0.0, worst);
        if (recalibrations == 0) check("locked_through", held, locked);
        else check("unlocked_us", unlocked_us <= 15.0 * recalibrations && locked === 1'b1, unlocked_us);
        check("code_moved", tracked_changes - changes_before >= 20, tracked_changes - changes_before);
        check("slot_violations", slot_violations == violations_before, slot_violations - violations_before);
        end_case();
    endtask

    task slot_case();
        begin_case("code_slot");
        check("slot_violations", slot_violations == 0, slot_violations);
        check("code_changes", code_changes >= 40, code_changes);
        end_case();
    endtask

    task ref_stop_case();
        logic ok, held;
        logic [7:0] status;
        real stop_time, waited, worst;
        begin_case("ref_stop");
        #(1.0 * US);
        @(negedge ref_clk);
        ref_running = 1'b0;
        stop_time = $realtime;
        states_seen = '0;
        while (!(locked === 1'b0 && inj_en === 1'b0 && preset === 1'b1) && $realtime - stop_time < 2.0 * US)
            #1000;
        ok = locked === 1'b0 && inj_en === 1'b0 && preset === 1'b1;
        check("drop_ns", ok, ($realtime - stop_time) / 1000.0);
        held = 1'b1;
        while ($realtime < stop_time + 5.0 * US) begin
            #1000;
            if (!(preset === 1'b1 && inj_en === 1'b0 && locked === 1'b0)) held = 1'b0;
        end
        check("held_while_stopped", held, held);
        ref_running = 1'b1;
        #(1.0 * US);
        read_register(STATUS, status);
        check("ref_lost", status[4], status);
        wait_locked(30.0, ok, waited);
        check("relock_us", ok, waited);
        check("from_settle", states_seen[LOOP_SETTLE] && !states_seen[BAND_SEARCH], states_seen);
        watch_pulses(1.0, worst);
        check("pulse_error_ps", worst <= LIMIT_PS && worst > 0.0, worst);
        end_case();
    endtask

    task ref_runt_case();
        logic ok, held;
        logic [7:0] status;
        real stop_time, waited;
        begin_case("ref_runt");
        write_register(STATUS, 8'h12);

        // runt in a running reference
        @(negedge ref_clk);
        #2000;
        ref_clk = 1'b1;
        #500;
        ref_clk = 1'b0;
        #(3.0 * US);
        wait_locked(30.0, ok, waited);
        check("locked_after_runt", ok, waited);

        // runt while the reference is stopped
        @(negedge ref_clk);
        ref_running = 1'b0;
        stop_time = $realtime;
        held = 1'b1;
        #(1.5 * US);
        ref_clk = 1'b1;
        #500;
        ref_clk = 1'b0;
        while ($realtime < stop_time + 3.0 * US) begin
            #1000;
            if ($realtime > stop_time + 1.0 * US && !(preset === 1'b1 && inj_en === 1'b0 && locked === 1'b0))
                held = 1'b0;
        end
        check("held_through_runt", held, held);
        ref_running = 1'b1;
        #(1.0 * US);
        read_register(STATUS, status);
        check("ref_lost", status[4], status);
        wait_locked(30.0, ok, waited);
        check("relock_us", ok, waited);
        end_case();
    endtask

    task div_change_case();
        logic ok, restarted;
        real waited, worst;
        int edges, clocks;
        begin_case("div_change");
        #(1.0 * US);
        states_seen = '0;
        write_register(CONTROL, 8'd1);
        #(0.2 * US);
        restarted = locked === 1'b0 && inj_en === 1'b0 && preset === 1'b1;
        check("restart", restarted, restarted);
        wait_locked(LOCK_WAIT, ok, waited);
        check("relock_us", ok, waited);
        check("searched", states_seen[BAND_SEARCH], states_seen);
        if (ok) begin
            pulses_and_edges(2.0, worst, edges, clocks);
            check("fb_edges_2us", edges >= 249 && edges <= 251, edges);
            check("clk_edges_2us", clocks >= 1743 && clocks <= 1757, clocks);
            check("pulse_error_ps", worst <= LIMIT_PS && worst > 0.0, worst);
        end
        end_case();
    endtask

    task unused_state_case();
        logic ok;
        logic [2:0] band_before;
        real waited;
        begin_case("unused_state");
        band_before = band;
        states_seen = '0;
        @(negedge ctl_clk);
        force ctrl.state = 4'd13;
        @(negedge ctl_clk);
        release ctrl.state;
        wait_state(LOOP_SETTLE, 0.1, ok);
        check("to_settle", ok && !states_seen[BAND_SEARCH], states_seen);
        check("band_kept", band === band_before, band);
        wait_locked(LOCK_WAIT, ok, waited);
        check("relock_us", ok, waited);
        end_case();
    endtask

    task register_case();
        logic ok;
        logic [7:0] value;
        begin_case("register_restart");
        read_register(CONTROL, value);
        check("control", value == 8'd1, value);
        write_register(BAND, 8'd5);
        wait_state(PRESET_WAIT, 0.1, ok);
        check("band_write_restarts", ok && inj_en === 1'b0 && locked === 1'b0 && preset === 1'b1, ok);
        read_register(BAND, value);
        check("band_manual", value == 8'd5, value);
        wait_state(BAND_SEARCH, 3.0, ok);
        write_register(DELAY, 8'd77);
        wait_state(PRESET_WAIT, 0.1, ok);
        check("delay_write_restarts", ok && inj_en === 1'b0 && preset === 1'b1, ok);
        read_register(DELAY, value);
        check("delay_manual", value == 8'd77, value);
        read_register(CODE, value);
        check("code_in_use", value == ctrl.code_q, value);
        states_seen = '0;
        write_register(CONTROL, 8'h0d);
        wait_state(LOOP_SETTLE, 3.0, ok);
        check("band_override", ok && band === 3'd5 && !states_seen[BAND_SEARCH], band);
        #(0.1 * US);
        check("delay_override", dly === 8'd77, dly);
        end_case();
    endtask

    task cal_fail_case();
        logic ok;
        logic [7:0] status;
        real waited, worst;
        int edges, clocks;
        begin_case("cal_fail");
        det_stuck = 1'b1;
        power_up(2'd2);
        wait_locked(LOCK_WAIT, ok, waited);
        check("plain_lock_us", ok, waited);
        read_register(STATUS, status);
        check("cal_fail", status[3], status);
        check("injection_seen", !injection_seen, injection_seen);
        pulses_and_edges(2.0, worst, edges, clocks);
        check("fb_edges_2us", edges >= 249 && edges <= 251, edges);
        check("clk_edges_2us", clocks >= 1992 && clocks <= 2008, clocks);
        end_case();
    endtask

    // The R4 case of the design review: the search picks the band whose preset lies below the target
    // and the next band's above it, and the ring then moves so that the picked band runs out 1 % short
    // at the vlow trip. The fitted bands overlap too far for a target to do this at the preset alone.
    task band_edge_case(input int ratio);
        logic ok;
        real search_scale, scale, waited;
        int picked, lock_band;
        logic [7:0] in_use;
        begin_case($sformatf("band_edge_n%0d", ratio));
        picked = searched_band(target_hz(ratio), 1.0);
        search_scale = target_hz(ratio) / (band_hz(picked + 1, plant.preset_v) * 0.97);
        scale = target_hz(ratio) / (band_hz(picked, low_v) * 1.01);
        plant.ring_scale = search_scale;
        power_up(2'(ratio - 6));
        wait_state(LOOP_SETTLE, 20.0, ok);
        plant.ring_scale = scale;
        check("searched", ok && searched == picked && searched_band(target_hz(ratio), search_scale) == picked, searched);
        check("needs_step", !band_holds(picked, target_hz(ratio), scale)
                            && band_holds(picked + 1, target_hz(ratio), scale), scale);
        wait_locked(LOCK_WAIT, ok, waited);
        check("lock_time_us", ok, ($realtime - release_time) / US);
        read_register(IN_USE, in_use);
        lock_band = in_use[2:0];
        check("band", lock_band == picked + 1, lock_band);
        check("steps", in_use[5:4] == 2'd1, in_use[5:4]);
        check("band_fail", !ctrl.band_fail, ctrl.band_fail);
        end_case();
    endtask

    task band_step_case(input string name, input logic upward);
        logic ok;
        real scale, waited;
        int picked;
        logic [7:0] in_use;
        begin_case(name);
        wait_state(LOOP_SETTLE, 30.0, ok);
        check("settle", ok, ok);
        picked = band;
        // the ring moves after the search so that the searched band can't hold the target
        if (upward) scale = 0.97 * target_hz(8) / band_hz(picked, low_v);
        else        scale = 1.03 * target_hz(8) / band_hz(picked, high_v);
        plant.ring_scale = scale;
        check("needs_step", !band_holds(picked, target_hz(8), scale)
                            && band_holds(upward ? picked + 1 : picked - 1, target_hz(8), scale), scale);
        wait_locked(LOCK_WAIT, ok, waited);
        check("settle_to_lock_us", ok, waited);
        read_register(IN_USE, in_use);
        check("band", in_use[2:0] == (upward ? picked + 1 : picked - 1), in_use[2:0]);
        check("steps", in_use[5:4] == 2'd1, in_use[5:4]);
        end_case();
    endtask

    task band_fail_case();
        logic ok;
        real waited;
        logic [7:0] status, in_use;
        begin_case("band_fail");
        plant.ring_scale = 0.9 * target_hz(8) / band_hz(7, low_v);
        power_up(2'd2);
        check("no_band_holds", !band_holds(7, target_hz(8), plant.ring_scale), plant.ring_scale);
        #(20.0 * US);
        read_register(STATUS, status);
        check("band_fail", status[2], status);
        read_register(IN_USE, in_use);
        check("searched", searched == 7 && in_use[2:0] == 3'd7, searched);
        check("steps", in_use[5:4] == 2'd0, in_use[5:4]);
        check("never_locked", !states_seen[LOCKED] && !injection_seen, states_seen);
        check("preset_parked", preset === 1'b1 && ctrl.state == ctrl.HOLD, ctrl.state);
        end_case();
    endtask

    // The ring moves after the search so that the target lies three bands up from the searched one
    // and the two steps run out one band short.
    task band_fail_steps_case();
        logic ok;
        real scale;
        int picked;
        logic [7:0] status, in_use;
        begin_case("band_fail_steps");
        power_up(2'd2);
        wait_state(LOOP_SETTLE, 20.0, ok);
        picked = searched;
        scale = target_hz(8) / (band_hz(picked + 2, low_v) * 1.02);
        plant.ring_scale = scale;
        check("needs_three", ok && picked + 3 <= 7 && !band_holds(picked, target_hz(8), scale)
                             && !band_holds(picked + 1, target_hz(8), scale) && !band_holds(picked + 2, target_hz(8), scale)
                             && band_holds(picked + 3, target_hz(8), scale), picked);
        wait_state(ctrl.HOLD, 20.0, ok);
        read_register(STATUS, status);
        check("band_fail", ok && status[2], status);
        read_register(IN_USE, in_use);
        check("band", in_use[2:0] == picked + 2, in_use[2:0]);
        check("steps", in_use[5:4] == 2'd2, in_use[5:4]);
        check("never_locked", !states_seen[LOCKED] && !injection_seen, states_seen);
        check("preset_parked", preset === 1'b1, preset);
        end_case();
    endtask

    // Delay at code 0 counted in steps, from the delay line's fit. The whole delay follows delay_scale,
    // so this count is the same at every scale.
    function automatic real delay_codes();
        return plant.dly_fixed_s / plant.dly_step_s;
    endfunction

    task scan_step(output real period, output real step);
        wait (dly == 8'd64);
        #1;
        period = 1.0 / plant.freq_hz;
        step = wrap(error_at_code[32] - error_at_code[0], period) / 32.0;
    endtask

    task code_end_case();
        localparam real CROSSING = 3.5;     // codes, inside the rejected end
        logic ok, seen;
        real period, step, codes, unit_delay, zero_delay, smallest_scale, start, crossing, change, shrink, ramp_us;
        real offset, deviation, waited, worst;

        begin_case("code_end_reject");
        // The delay is scaled so that the detector's own zero falls between codes 3 and 4. A large
        // detector offset would do the same, but it would also put the calibrated pulse far from the
        // injection's zero-push point. The smallest such scale whose next change is still inside the
        // range is taken, so that change lies as high as it can.
        power_up(2'd2);
        wait_state(CAL_SCAN, 20.0, ok);
        scan_step(period, step);
        codes = delay_codes();
        unit_delay = (codes + CROSSING) * step / plant.delay_scale;
        zero_delay = codes * step - error_at_code[0];
        smallest_scale = plant.delay_scale * period / (step * (ctrl.CODE_HIGH - CROSSING));
        start = (zero_delay + period * $ceil((smallest_scale * unit_delay - zero_delay) / period)) / unit_delay;
        plant.delay_scale = start;
        write_register(BAND, {5'd0, band});
        write_register(CONTROL, 8'h06);
        wait_state(CAL_SCAN, 15.0, ok);
        wait (dly == 8'd0);
        scan_step(period, step);
        crossing = (-error_at_code[0] - period * $floor(-error_at_code[0] / period)) / step;
        check("crossing_code", crossing > CROSSING - 0.5 && crossing < CROSSING + 0.5, crossing);
        check("codes_a_period", period / step > ctrl.CODE_LOW - CROSSING && period / step < ctrl.CODE_HIGH - CROSSING,
              period / step);

        // detector zero between codes 3 and 4, then calibrate again
        offset = wrap(-(error_at_code[0] + CROSSING * step), period);
        plant.det_offset_s = offset;
        write_register(CONTROL, 8'h06);
        rejected = 0;
        wait_state(CAL_SCAN, 15.0, ok);
        wait_calibrated(10.0, ok);
        check("cal_fail", ok && !ctrl.cal_fail, ctrl.cal_fail);
        check("rejected_changes", rejected >= 1, rejected);
        check("picked_code", ctrl.code_q >= 8 && ctrl.code_q <= 247, ctrl.code_q);
        landing(seen, deviation);
        check("landing_ps", seen && magnitude(deviation) <= LIMIT_PS, deviation);
        end_case();

        // The delay shrinks until tracking reaches the top code. The ramp would carry the picked change
        // to code 255 at about the rate tracking steps, so tracking stays on the change.
        begin_case("code_end_track");
        wait_locked(10.0, ok, waited);
        check("locked", ok, waited);
        change = CROSSING + period / step;
        shrink = (255.0 + codes) / (change + codes);
        ramp_us = (255.0 - change) * (ctrl.VOTE_WAIT + ctrl.TRACK_SAMPLES) * 2.0 / FREF * 1e6;
        end_code = -1;
        largest_track_step = 0;
        for (int i = 1; i <= 100 && end_code < 0; i++) begin
            plant.delay_scale = start * (1.0 - (1.0 - 1.0 / shrink) * i / 100.0);
            #(ramp_us / 100.0 * US);
        end
        for (int poll = 0; poll < 400 && end_code < 0; poll++) #(0.1 * US);
        check("end_code", end_code == 247, end_code);
        check("largest_track_step", largest_track_step == 1, largest_track_step);
        wait_locked(15.0, ok, waited);
        check("relock_us", ok, waited);
        watch_pulses(1.0, worst);
        check("pulse_error_ps", worst <= LIMIT_PS && worst > 0.0, worst);
        end_case();
    endtask

    task sweep_case(input string set_name, input int index);
        logic ok, seen;
        real period, deviation;
        begin_case($sformatf("sweep_%s_%0d", set_name, index));
        period = 1.0 / target_hz(6);
        plant.det_offset_s = period * index / 8.0;
        power_up(2'd0);
        wait_calibrated(25.0, ok);
        check("cal_fail", ok && !ctrl.cal_fail, ctrl.cal_fail);
        if (ok) begin
            landing(seen, deviation);
            check("landing_ps", seen && magnitude(deviation) <= LIMIT_PS, deviation);
        end
        end_case();
    endtask

    // A ring that speeds up by 60 % at once puts the next window well off while vctrl slews, which sets
    // lost and restarts the band search.
    task lost_case();
        logic ok;
        real waited, worst, scale, start;
        int lost_band;
        logic [7:0] status, in_use;
        begin_case("lost");
        power_up(2'd2);
        wait_locked(LOCK_WAIT, ok, waited);
        check("locked", ok, waited);
        #(1.0 * US);
        lost_band = band;
        // the band still holds the target within the trips, so no monitor flag comes first
        scale = 1.6;
        check("band_holds", band_holds(lost_band, target_hz(8), scale), scale);
        states_seen = '0;
        lost_count = -1;
        plant.ring_scale = scale;
        start = $realtime;
        while (ctrl.lost !== 1'b1 && $realtime - start < 3.0 * US) #(POLL);
        check("lost_us", ctrl.lost === 1'b1, ($realtime - start) / US);
        check("lost_count", lost_count >= 0 && (lost_count <= 125 || lost_count >= 131), lost_count);
        read_register(STATUS, status);
        check("lost_status", status[1], status);
        wait_locked(LOCK_WAIT, ok, waited);
        check("relock_us", ok, waited);
        read_register(IN_USE, in_use);
        check("searched", states_seen[BAND_SEARCH] && searched == searched_band(target_hz(8), scale)
                          && band_holds(in_use[2:0], target_hz(8), scale), searched);
        watch_pulses(1.0, worst);
        check("pulse_error_ps", worst <= LIMIT_PS && worst > 0.0, worst);
        write_register(STATUS, 8'h02);
        read_register(STATUS, status);
        check("lost_clears", !status[1] && status[0], status);
        end_case();
    endtask

    // A monitor flag held for two windows while the count is good drops lock and holds it off. Lock
    // returns within the lock detect's windows once the flag clears, without a band step.
    task flag_block_case();
        logic ok, blocked;
        real waited, start;
        int count_low, count_high;
        logic [7:0] in_use;
        begin_case("flag_block");
        wait_locked(30.0, ok, waited);
        check("locked_before", ok, waited);
        states_seen = '0;
        force vhigh = 1'b1;
        start = $realtime;
        while (locked === 1'b1 && $realtime - start < 3.0 * US) #(POLL);
        check("drop_us", locked === 1'b0, ($realtime - start) / US);
        start = $realtime;
        blocked = 1'b1;
        count_low = 1023;
        count_high = 0;
        while ($realtime - start < 2.0 * US) begin
            @(posedge ctl_clk);
            if (locked !== 1'b0) blocked = 1'b0;
            if (ctrl.count_ready) begin
                if (ctrl.count < count_low) count_low = ctrl.count;
                if (ctrl.count > count_high) count_high = ctrl.count;
            end
        end
        release vhigh;
        check("held_off", blocked, locked);
        check("count_while_flagged", count_low >= 127 && count_high <= 129 && count_high > 0,
              count_high - 128 > 128 - count_low ? count_high - 128 : 128 - count_low);
        wait_locked(6.0, ok, waited);
        check("relock_us", ok, waited);
        read_register(IN_USE, in_use);
        check("no_step", !states_seen[PRESET_WAIT] && !states_seen[LOOP_SETTLE] && in_use[5:4] == 2'd0, states_seen);
        end_case();
    endtask

    // The count is held 2 off 128, neither good nor lost, so lock detect runs out after its 8 windows
    // and the band search starts again.
    task lock_timeout_case();
        logic ok;
        real waited, start;
        begin_case("lock_timeout");
        wait_locked(30.0, ok, waited);
        check("locked_before", ok, waited);
        states_seen = '0;
        detect_windows = 0;
        @(negedge ctl_clk);
        force ctrl.count = 10'd130;
        start = $realtime;
        wait_state(PRESET_WAIT, 12.0, ok);
        release ctrl.count;
        check("timeout_us", ok && states_seen[LOCK_DETECT], ($realtime - start) / US);
        check("windows", detect_windows == 8, detect_windows);
        check("never_locked", locked === 1'b0 && !states_seen[LOCKED], states_seen);
        check("not_lost", ctrl.lost === 1'b0, ctrl.lost);
        wait_locked(LOCK_WAIT, ok, waited);
        check("relock_us", ok && states_seen[BAND_SEARCH], waited);
        end_case();
    endtask

    // A seeded share of the detector's decisions is turned over. Calibration and tracking still have to
    // land inside the limit.
    task noisy_case(input int percent);
        logic ok, seen;
        real waited, worst, deviation, share;
        begin_case($sformatf("noisy_%0d", percent));
        noise_permille = 10 * percent;
        power_up(2'd2);
        wait_calibrated(25.0, ok);
        check("cal_fail", ok && !ctrl.cal_fail, ctrl.cal_fail);
        landing(seen, deviation);
        check("landing_ps", seen && magnitude(deviation) <= LIMIT_PS, deviation);
        wait_locked(LOCK_WAIT, ok, waited);
        check("lock_time_us", ok, ($realtime - release_time) / US);
        watch_pulses(10.0, worst);
        check("pulse_error_ps", worst <= LIMIT_PS && worst > 0.0, worst);
        share = decisions > 0 ? 100.0 * flips / decisions : 0.0;
        check("wrong_pct", decisions >= 1000 && share > percent - 2.0 && share < percent + 2.0, share);
        end_case();
    endtask

    // WATCHDOG
    int limit_us = 0;

    initial begin
        if (!$value$plusargs("limit_us=%d", limit_us) || limit_us <= 0) begin
            $display("error no +limit_us given");
            $finish;
        end
        #(limit_us * US);
        $display("watchdog %s %0d %s", run_name, limit_us, case_name);
        $finish;
    end

    // RUNS
    int sweep_index, ratio, share;
    string set_name, index_text;
    logic lock_ok;
    real lock_waited;

    initial begin
        if (!$value$plusargs("run=%s", run_name)) begin
            $display("error no +run given");
            $finish;
        end
        $display("run %s", run_name);
        if (run_name.len() > 9 && run_name.substr(0, 5) == "sweep_") begin
            set_name = run_name.substr(6, 7);
            index_text = run_name.substr(9, run_name.len() - 1);
            sweep_index = index_text.atoi();
        end

        if (run_name == "lock_n8") begin
            power_up(2'd2);
            lock_case("lock_n8", 8);
            drift_case("drift_fast", 80.0);
            slot_case();
            reset_case();
        end else if (run_name == "drift") begin
            power_up(2'd2);
            wait_locked(LOCK_WAIT, lock_ok, lock_waited);
            drift_case("drift", 0.25 / DELAY_TC / THERMAL_RATE * 1e3);
        end else if (run_name == "lock_n7") begin
            power_up(2'd1);
            lock_case("lock_n7", 7);
            ref_stop_case();
            ref_runt_case();
            flag_block_case();
            lock_timeout_case();
        end else if (run_name == "lock_n6") begin
            power_up(2'd0);
            lock_case("lock_n6", 6);
            div_change_case();
            unused_state_case();
            register_case();
        end else if (run_name == "cal_fail") begin
            cal_fail_case();
        end else if ($sscanf(run_name, "band_edge_n%d", ratio) == 1 && ratio >= 6 && ratio <= 8) begin
            band_edge_case(ratio);
        end else if (run_name == "band_step") begin
            power_up(2'd2);
            band_step_case("band_step_up", 1'b1);
            write_register(CONTROL, 8'd2);
            band_step_case("band_step_down", 1'b0);
        end else if (run_name == "band_fail") begin
            band_fail_case();
        end else if (run_name == "band_fail_steps") begin
            band_fail_steps_case();
        end else if (run_name == "lost") begin
            lost_case();
        end else if ($sscanf(run_name, "noisy_%d", share) == 1 && share > 0 && share < 50) begin
            noisy_case(share);
        end else if (run_name == "code_end") begin
            code_end_case();
        end else if (set_name == `MODEL_SET_NAME && run_name == $sformatf("sweep_%s_%0d", set_name, sweep_index)
                     && sweep_index >= 0 && sweep_index < 8) begin
            sweep_case(set_name, sweep_index);
        end else begin
            $display("error unknown run %s", run_name);
        end

        $display("unknowns %s %0d", run_name, $countones(unknown_seen));
        $display("done %s", run_name);
        $finish;
    end
endmodule
