`timescale 1ns / 1ps

module logic_tb #(
    parameter bit       START_TRACK  = 1'b0,
    parameter bit [4:0] START_N      = 5'd16,
    parameter bit [3:0] START_BAND   = 4'd8,
    parameter bit [3:0] START_COARSE = 4'd8,
    parameter bit [5:0] START_FINE   = 6'd32,
    parameter bit [5:0] START_STEPS  = 6'd31
);

    localparam real REF_PERIOD = 16.0;
    // two fine steps and the 20 ps by which injection moves the vote balance off the a/b null in the model at tt
    localparam real TIMING_LIMIT_PS = 30.0;

    typedef enum int {RESET = 0, BAND = 1, LOCK = 2, CAL = 3, TRACK = 4, HOLD = 5, RELOCK = 6} state_t;

    logic        ref_clk;
    logic        rst_n;
    logic        bus_wr;
    logic [2:0]  bus_addr;
    logic [7:0]  bus_wdata;
    logic [7:0]  bus_rdata;
    logic [3:0]  band;
    logic [4:0]  n;
    logic [3:0]  coarse;
    logic [5:0]  fine;
    logic        pump_en;
    logic        pump_low;
    logic        preset;
    logic        inj_en;
    logic        pd;
    logic        locked;
    logic        ref_lost;
    logic        cal_fail;
    logic [2:0]  state;
    logic        fb;
    logic        near;
    logic        miss;
    logic        late_loop;
    logic        stuck_late;
    logic        hide_miss;

    lowland_ctrl #(
        .START_TRACK  (START_TRACK),
        .START_N      (START_N),
        .START_BAND   (START_BAND),
        .START_COARSE (START_COARSE),
        .START_FINE   (START_FINE),
        .START_STEPS  (START_STEPS)
    ) dut (
        .ref_clk   (ref_clk),
        .fb        (fb),
        .rst_n     (rst_n),
        .near      (near),
        .miss      (miss && !hide_miss),
        .late      (stuck_late ? 1'b1 : late_loop),
        .bus_wr    (bus_wr),
        .bus_addr  (bus_addr),
        .bus_wdata (bus_wdata),
        .bus_rdata (bus_rdata),
        .band      (band),
        .n         (n),
        .coarse    (coarse),
        .fine      (fine),
        .pump_en   (pump_en),
        .pump_low  (pump_low),
        .preset    (preset),
        .inj_en    (inj_en),
        .pd        (pd),
        .locked    (locked),
        .ref_lost  (ref_lost),
        .cal_fail  (cal_fail),
        .state     (state)
    );

    real vctrl;
    real ring_hz;
    real phase_error_ps;
    real timing_error_ps;

    pll_model loop (
        .ref_clk (ref_clk),
        .band    (band),
        .n       (n),
        .coarse  (coarse),
        .fine    (fine),
        .pump_en (pump_en),
        .pump_low(pump_low),
        .preset  (preset),
        .inj_en  (inj_en),
        .pd      (pd),
        .fb      (fb),
        .near    (near),
        .miss    (miss),
        .late    (late_loop),
        .vctrl           (vctrl),
        .ring_hz         (ring_hz),
        .phase_error_ps  (phase_error_ps),
        .timing_error_ps (timing_error_ps)
    );

    // reference
    logic ref_running;
    logic ref_was_stopped;

    initial begin
        ref_clk = 1'b0;
        ref_running = 1'b1;
        ref_was_stopped = 1'b0;
        forever begin
            if (!ref_running)
                wait (ref_running);
            #(REF_PERIOD / 2) ref_clk = 1'b1;
            #(REF_PERIOD / 2) ref_clk = 1'b0;
        end
    end

    // checks
    int    failures;
    string case_name;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("  miss: %s at %0.3f us", what, $realtime / 1000.0);
        end
    endtask

    // monitors for every case
    int code_moves_high;
    int false_ref_lost;
    int false_hold;
    int state_changes;
    int hold_entries;
    int injection_drops;

    initial begin
        code_moves_high = 0;
        false_ref_lost = 0;
        false_hold = 0;
        state_changes = 0;
        hold_entries = 0;
        injection_drops = 0;
    end

    always @(state) begin
        state_changes++;
        if (state == 3'(HOLD) || state == 3'(RELOCK))
            hold_entries++;
    end

    always @(negedge inj_en)
        injection_drops++;

    int band_windows;
    initial band_windows = 0;

    always @(posedge ref_clk)
        if (state == 3'(BAND) && dut.band_counting && dut.count_done)
            band_windows++;

    always @(coarse or fine)
        if (rst_n === 1'b1 && ref_clk !== 1'b0)
            code_moves_high++;

    always @(posedge ref_lost)
        if (state == 3'(RESET) || state == 3'(BAND))
            false_ref_lost++;

    always @(state)
        if (state == 3'(HOLD) && !ref_was_stopped)
            false_hold++;

    // state trace
    bit trace;
    initial trace = $test$plusargs("trace");

    always @(state)
        if (trace)
            $display("  %0.3f us: state %0d band %0d coarse %0d fine %0d", $realtime / 1000.0, state, band, coarse, fine);

    always @(posedge dut.count_done)
        if (trace)
            $display("  %0.3f us: count %0d in state %0d band %0d", $realtime / 1000.0, dut.count, state, band);

    // bus
    task automatic bus_write(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        bus_wr = 1'b1;
        bus_addr = address;
        bus_wdata = data;
        @(negedge ref_clk);
        bus_wr = 1'b0;
    endtask

    task automatic bus_read(input logic [2:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        bus_addr = address;
        #1 data = bus_rdata;
    endtask

    // waits
    task automatic wait_locked(input real limit_us, output bit ok, output real took_us);
        real start;
        start = $realtime;
        ok = 1'b0;
        while (!ok && $realtime - start < limit_us * 1000.0) begin
            @(posedge ref_clk);
            ok = locked === 1'b1;
        end
        took_us = ($realtime - start) / 1000.0;
    endtask

    task automatic wait_state(input state_t wanted, input int cycles, output bit ok);
        ok = 1'b0;
        for (int k = 0; k < cycles && !ok; k++) begin
            @(posedge ref_clk);
            ok = state == 3'(wanted);
        end
    endtask

    task automatic run_cycles(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    // locked held high over a span, in the state given
    task automatic hold_check(input int cycles, input string what);
        int drops;
        drops = 0;
        repeat (cycles) begin
            @(posedge ref_clk);
            if (locked !== 1'b1 || state != 3'(TRACK))
                drops++;
        end
        check(drops == 0, $sformatf("%s: lock or TRACK lost in %0d of %0d cycles", what, drops, cycles));
    endtask

    task automatic report_codes(input string what);
        $display("  %s: state %0d band %0d n %0d coarse %0d fine %0d steps %0d cal_fail %0d inj_en %0d vctrl %0.4f",
                 what, state, band, n, coarse, fine, dut.steps_per_tap, cal_fail, inj_en, vctrl);
    endtask

    // pulse against the a/b null in the model, over a span after lock
    task automatic timing_check(input int cycles, input string what);
        real total;
        real worst;
        real error;
        total = 0.0;
        worst = 0.0;
        repeat (cycles) begin
            @(posedge ref_clk);
            error = timing_error_ps < 0.0 ? -timing_error_ps : timing_error_ps;
            total += error;
            if (error > worst)
                worst = error;
        end
        $display("  %s: timing error mean %0.1f ps, largest %0.1f ps", what, total / cycles, worst);
        check(total / cycles <= TIMING_LIMIT_PS,
              $sformatf("%s: mean timing error %0.1f ps, limit %0.0f", what, total / cycles, TIMING_LIMIT_PS));
    endtask

    real released_at;

    task automatic start(input logic [4:0] divide);
        rst_n = 1'b0;
        bus_wr = 1'b0;
        bus_addr = 3'd0;
        bus_wdata = 8'd0;
        #(3 * REF_PERIOD + 3.0) rst_n = 1'b1;
        released_at = $realtime;

        // the bus works once the reset has passed its two synchroniser flops
        run_cycles(2);
        if (divide != 5'd16)
            bus_write(3'd1, {3'd0, divide});
    endtask

    task automatic cold_lock(input logic [4:0] divide, output bit ok, output real took_us);
        start(divide);
        wait_locked(25.0, ok, took_us);
        took_us = ($realtime - released_at) / 1000.0;
        check(ok, $sformatf("no lock within 25 us at N = %0d", divide));
        if (ok) begin
            $display("  lock_time_us = %0.3f", took_us);
            report_codes("locked");
        end
    endtask

    // reference stopped for a gap, then back shifted by a phase
    task automatic lose_reference(input real gap_ns, input real phase_ns, output real returned_at);
        @(negedge ref_clk);
        ref_was_stopped = 1'b1;
        ref_running = 1'b0;
        #(100.0);
        check(preset === 1'b1 && pump_en === 1'b0 && inj_en === 1'b0,
              "pump not preset and disabled 100 ns into the loss");
        check(locked === 1'b0 && ref_lost === 1'b1, "locked still high or ref_lost low 100 ns into the loss");
        #(gap_ns - 100.0 - REF_PERIOD / 2 + phase_ns);
        check(preset === 1'b1 && pump_en === 1'b0 && inj_en === 1'b0 && locked === 1'b0 && ref_lost === 1'b1,
              "hold outputs not kept to the end of the loss");
        ref_running = 1'b1;
        returned_at = $realtime + REF_PERIOD / 2;
    endtask

    // reference stopped for a gap in BAND, where the loss must neither show nor reach HOLD
    task automatic stop_reference(input real gap_ns, output real returned_at);
        @(negedge ref_clk);
        ref_was_stopped = 1'b1;
        ref_running = 1'b0;
        #(gap_ns / 2.0);
        check(state == 3'(BAND) && preset === 1'b1 && pump_en === 1'b0 && inj_en === 1'b0 && ref_lost === 1'b0,
              "BAND outputs not kept during the loss");
        #(gap_ns / 2.0 - REF_PERIOD / 2);
        ref_running = 1'b1;
        returned_at = $realtime + REF_PERIOD / 2;
    endtask

    // cases
    bit  ok;
    real took;
    real returned;
    int  value;
    logic [7:0] data;
    logic [3:0] band_before;
    logic [3:0] coarse_before;
    int  fine_before;
    real phases [4];

    initial begin
        failures = 0;
        stuck_late = 1'b0;
        hide_miss = $test$plusargs("hide_miss");
        rst_n = 1'b0;
        bus_wr = 1'b0;
        bus_addr = 3'd0;
        bus_wdata = 8'd0;
        if (!$value$plusargs("case=%s", case_name))
            case_name = "none";

        if (case_name == "cold") begin
            if (!$value$plusargs("n=%d", value))
                value = 16;
            cold_lock(5'(value), ok, took);
            check(took <= 20.0, $sformatf("lock took %0.2f us, over 20", took));
            check(cal_fail === 1'b0 && inj_en === 1'b1, "calibration failed or injection off after lock");
            check(n == 5'(value), "N not taken");
            check(pump_low === (value <= 14), $sformatf("pump_low %b at N = %0d", pump_low, value));
            timing_check(64, "after lock");
            hold_check(320, "after lock");
        end

        else if (case_name == "nwrite") begin
            if (!$value$plusargs("to=%d", value))
                value = 12;
            cold_lock(5'd16, ok, took);
            check(pump_low === 1'b0, "pump_low set at N = 16");
            bus_write(3'd1, 8'(value));
            wait_state(BAND, 3, ok);
            check(ok, "an accepted N write did not go to BAND at once");
            check(inj_en === 1'b0 && locked === 1'b0, "injection or locked still on after the N write");
            wait_locked(25.0, ok, took);
            check(ok && took <= 20.0, $sformatf("no relock at N = %0d within 20 us (%0.2f us)", value, took));
            check(n == 5'(value), "new N not in use");
            check(pump_low === (value <= 14), $sformatf("pump_low %b at the new N = %0d", pump_low, value));
            check(cal_fail === 1'b0 && inj_en === 1'b1, "calibration failed or injection off after the N change");
            report_codes("relocked");
            timing_check(64, "after the N change");
            hold_check(320, "after the N change");
        end

        else if (case_name == "samen") begin
            int changes;
            int injection_off;
            cold_lock(5'd16, ok, took);
            run_cycles(16);
            changes = state_changes;
            injection_off = injection_drops;
            bus_write(3'd1, 8'd16);
            hold_check(320, "after N = 16 written again");
            check(state_changes == changes, $sformatf("%0d state changes after N = 16 written again",
                                                      state_changes - changes));
            check(injection_drops == injection_off && inj_en === 1'b1, "injection dropped after N = 16 written again");
            check(n == 5'd16 && cal_fail === 1'b0, "N or calibration changed by the write");
        end

        else if (case_name == "release") begin
            string moment;
            int    bands;
            real   released;
            if (!$value$plusargs("band=%d", value))
                value = 0;
            if (!$value$plusargs("at=%s", moment))
                moment = "lock";
            if (!$value$plusargs("bands=%d", bands))
                bands = 0;
            start(5'd16);
            bus_write(3'd2, 8'(value));
            bus_write(3'd0, 8'b1011);
            if (moment == "track") begin
                wait_locked(25.0, ok, took);
                check(ok && state == 3'(TRACK) && band == 4'(value), "no lock in the forced band");
                run_cycles(64);
            end else begin
                wait_state(LOCK, 200, ok);
                check(ok && band == 4'(value), "LOCK not reached in the forced band");
                run_cycles(100);
                check(state == 3'(LOCK), "LOCK left before the release");
            end
            report_codes("forced");
            bus_write(3'd0, 8'b1001);
            released = $realtime;
            wait_state(BAND, 3, ok);
            check(ok, "releasing the forced band did not go to BAND");
            wait_locked(25.0, ok, took);
            took = ($realtime - released) / 1000.0;
            $display("  lock_time_us = %0.3f after the release", took);
            check(ok && took <= 20.0, $sformatf("no lock within 20 us of the release (%0.2f us)", took));
            check(bands[band], $sformatf("locked in band %0d, outside the cold searches' bands (mask %0h)", band, bands));
            check(cal_fail === 1'b0 && inj_en === 1'b1, "calibration failed or injection off after the release");
            report_codes("locked");
            hold_check(64, "after the release");
        end

        else if (case_name == "bandloss") begin
            // cycles into each step's count window at which the reference stops, the last inside the handshake
            int  offsets [4];
            int  bands;
            int  relocks;
            int  windows;
            real gap;
            offsets = '{32, 60, 2, 66};
            if (!$value$plusargs("bands=%d", bands))
                bands = 0;
            if (!$value$plusargs("gap=%f", gap))
                gap = 2000.0;
            foreach (offsets[k]) begin
                start(5'd16);
                ref_was_stopped = 1'b0;
                ok = 1'b0;
                for (int cycle = 0; cycle < 1000 && !ok; cycle++) begin
                    @(posedge ref_clk);
                    ok = state == 3'(BAND) && dut.band_counting && dut.band_bit == 2'(3 - k);
                end
                check(ok, $sformatf("search step %0d not reached", k));
                run_cycles(offsets[k]);
                stop_reference(gap, returned);
                relocks = hold_entries;
                windows = band_windows;
                wait_locked(25.0, ok, took);
                took = ($realtime - returned) / 1000.0;
                windows = band_windows - windows - (4 - k);
                $display("  lock_time_us = %0.3f after a %0.0f ns loss in step %0d, band %0d, windows thrown away %0d",
                         took, gap, k, band, windows);
                if (offsets[k] < 64)
                    check(windows > 0, $sformatf("loss in step %0d: the window that spans it was kept", k));
                check(ok && took <= 20.0, $sformatf("loss in step %0d: no lock within 20 us of the return (%0.2f us)",
                                                    k, took));
                check(bands[band], $sformatf("loss in step %0d: band %0d, outside the undisturbed searches' bands (mask %0h)",
                                             k, band, bands));
                check(cal_fail === 1'b0 && inj_en === 1'b1,
                      $sformatf("loss in step %0d: calibration failed or injection off", k));
                check(hold_entries == relocks, $sformatf("loss in step %0d: HOLD or RELOCK entered", k));
                ref_was_stopped = 1'b0;
            end
        end

        else if (case_name == "refused") begin
            cold_lock(5'd16, ok, took);
            foreach (phases[k]) begin
                value = k == 0 ? 0 : (k == 1 ? 11 : (k == 2 ? 19 : 31));
                bus_write(3'd1, 8'(value));
                bus_read(3'd1, data);
                check(data == 8'd16 && n == 5'd16, $sformatf("N = %0d was not refused (reads %0d)", value, data));
                hold_check(64, $sformatf("after refused N = %0d", value));
            end
        end

        else if (case_name == "reflost") begin
            real gap;
            int  phase_count;
            if (!$value$plusargs("gap=%f", gap))
                gap = 2000.0;
            if (!$value$plusargs("phases=%d", phase_count))
                phase_count = 4;
            phases = '{0.0, 8.1, 4.3, 12.7};
            cold_lock(5'd16, ok, took);
            run_cycles(200);
            for (int k = 0; k < phase_count && k < 4; k++) begin
                band_before = band;
                coarse_before = coarse;
                fine_before = fine;
                lose_reference(gap, phases[k], returned);
                wait_locked(8.0, ok, took);
                took = ($realtime - returned) / 1000.0;
                $display("  relock_time_us = %0.3f (gap %0.0f ns, phase %0.1f ns)", took, gap, phases[k]);
                check(ok && took <= 3.0, $sformatf("no relock within 3 us after a %0.0f ns loss, phase %0.1f ns", gap, phases[k]));
                check(band == band_before, "band changed over the loss");
                check(coarse == coarse_before && int'(fine) - fine_before >= -3 && int'(fine) - fine_before <= 3,
                      "delay codes moved over the loss");
                ref_was_stopped = 1'b0;
                timing_check(64, "after relock");
                hold_check(136, "after relock");
            end
        end

        else if (case_name == "pumplow") begin
            int divides [6];
            divides = '{15, 14, 15, 12, 18, 13};
            start(5'd16);
            bus_write(3'd0, 8'b1000);
            check(pump_low === 1'b0, "pump_low set at the reset N of 16");
            foreach (divides[k]) begin
                bus_write(3'd1, 8'(divides[k]));
                run_cycles(2);
                check(n == 5'(divides[k]) && pump_low === (divides[k] <= 14),
                      $sformatf("pump_low %b at N = %0d", pump_low, n));
            end
            bus_write(3'd1, 8'd11);
            run_cycles(2);
            check(n == 5'd13 && pump_low === 1'b1, "a refused N moved pump_low");
        end

        else if (case_name == "stuck") begin
            stuck_late = 1'b1;
            cold_lock(5'd16, ok, took);
            check(cal_fail === 1'b1, "cal_fail not set with a detector that never changes sign");
            check(inj_en === 1'b0, "injection on although calibration failed");
            hold_check(320, "locked without injection");
            check(inj_en === 1'b0, "injection came on later");
        end

        else if (case_name == "forced") begin
            if (!$value$plusargs("band=%d", value))
                value = 8;
            start(5'd16);
            bus_write(3'd2, 8'(value));
            bus_write(3'd3, 8'd11);
            bus_write(3'd4, 8'd200);
            bus_write(3'd0, 8'b1111);
            run_cycles(2);
            check(band == 4'(value) && coarse == 4'd11 && fine == 6'd63, "forced band or codes not at the outputs");
            bus_read(3'd4, data);
            check(data == 8'd63, $sformatf("a forced fine code of 200 reads back %0d, not 63", data));
            bus_write(3'd4, 8'd41);
            run_cycles(2);
            bus_read(3'd2, data);
            check(data == 8'(value), "band in use does not read back the forced band");
            bus_read(3'd3, data);
            check(data == 8'd11, "coarse in use does not read back the forced code");
            bus_read(3'd4, data);
            check(data == 8'd41, "fine in use does not read back the forced code");
            wait_locked(25.0, ok, took);
            check(ok, "no lock with forced band and codes");
            check(band == 4'(value) && coarse == 4'd11 && fine == 6'd41, "forced band or codes overridden");
            bus_write(3'd0, 8'b1001);
            run_cycles(2);
            check(coarse == dut.coarse_code && fine == dut.fine_code, "codes still forced after release");
        end

        else if (case_name == "carry") begin
            int expected;
            int carries;
            int wrong;
            int reload;
            if (!$value$plusargs("expect=%d", expected))
                expected = 1;
            reload = expected > 0 ? 64 - int'(START_STEPS) : int'(START_STEPS) - 1;
            carries = 0;
            wrong = 0;
            rst_n = 1'b0;
            #(3 * REF_PERIOD + 3.0) rst_n = 1'b1;
            check(state == 3'(TRACK) && locked === 1'b1 && inj_en === 1'b1, "did not start in TRACK");

            // every tap change must be one tap the expected way, with fine reloaded from the steps per tap
            coarse_before = coarse;
            repeat (1200) begin
                @(posedge ref_clk);
                if (coarse != coarse_before) begin
                    if (int'(coarse) - int'(coarse_before) == expected && int'(fine) == reload)
                        carries++;
                    else
                        wrong++;
                    $display("  carry from tap %0d to %0d, fine %0d", coarse_before, coarse, fine);
                    coarse_before = coarse;
                end
                if (locked !== 1'b1 || state != 3'(TRACK))
                    wrong++;
            end
            check(carries > 0, "no carry");
            check(wrong == 0, $sformatf("%0d wrong tap changes or cycles out of lock", wrong));
            timing_check(64, "after the carry");
            report_codes("settled");
        end

        else if (case_name == "reset") begin
            state_t order [7];
            order = '{RESET, BAND, LOCK, CAL, TRACK, HOLD, RELOCK};
            foreach (order[k]) begin
                start(5'd16);
                ref_was_stopped = 1'b0;
                if (order[k] == HOLD || order[k] == RELOCK) begin
                    wait_locked(25.0, ok, took);
                    @(negedge ref_clk);
                    ref_was_stopped = 1'b1;
                    ref_running = 1'b0;
                    #(200.0);
                    ref_running = 1'b1;
                    wait_state(order[k], 200, ok);
                end else begin
                    wait_state(order[k], 2000, ok);
                end
                check(ok && state == 3'(order[k]), $sformatf("state %0d not reached", order[k]));
                #(3.7) rst_n = 1'b0;
                #(0.5);
                check(state == 3'(RESET) && pump_en === 1'b0 && preset === 1'b1 && inj_en === 1'b0
                      && locked === 1'b0 && ref_lost === 1'b0 && cal_fail === 1'b0 && pd === 1'b0 && pump_low === 1'b0,
                      $sformatf("controls not at reset values after a reset in state %0d", order[k]));
                check(band == 4'd8 && n == 5'd16 && coarse == 4'd8 && fine == 6'd32,
                      $sformatf("codes not at reset values after a reset in state %0d", order[k]));
                ref_running = 1'b1;
                #(2 * REF_PERIOD) rst_n = 1'b1;
                ref_was_stopped = 1'b0;
                wait_state(BAND, 80, ok);
                check(ok, $sformatf("no BAND after the reset in state %0d", order[k]));
            end
        end

        else check(1'b0, $sformatf("unknown case %s", case_name));

        check(code_moves_high == 0, $sformatf("delay codes changed %0d times while the reference was high", code_moves_high));
        check(false_ref_lost == 0, $sformatf("ref_lost rose %0d times in RESET or BAND", false_ref_lost));
        check(false_hold == 0, $sformatf("HOLD entered %0d times with the reference present", false_hold));
        $display("checks_failed = %0d", failures);
        $finish;
    end

    // overall limit
    initial begin
        #(2_000_000.0);
        $display("  miss: simulation limit reached");
        $display("checks_failed = %0d", failures + 1);
        $finish;
    end

endmodule
