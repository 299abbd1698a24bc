`timescale 1ps / 1fs

module tb_lock;

    localparam real REF_PERIOD_PS = 16000.0;

    logic        ref_clk, rst_n;
    logic        bus_wr;
    logic [2:0]  bus_addr;
    logic [7:0]  bus_wdata, bus_rdata;
    logic [3:0]  band;
    logic [4:0]  n;
    logic [3:0]  coarse;
    logic [5:0]  fine;
    logic        pump_en, pump_low, preset, inj_en, pd, locked, ref_lost, cal_fail;
    logic [2:0]  state;
    logic        fb, near, miss, late;
    real         vctrl, ring_hz, phase_error_ps, timing_error_ps;

    lowland_ctrl logic_block (
        .ref_clk, .fb, .rst_n, .near, .miss, .late, .bus_wr, .bus_addr, .bus_wdata, .bus_rdata,
        .band, .n, .coarse, .fine, .pump_en, .pump_low, .preset, .inj_en, .pd, .locked, .ref_lost, .cal_fail, .state
    );

    pll_model analog (
        .ref_clk, .band, .n, .coarse, .fine, .pump_en, .pump_low, .preset, .inj_en, .pd,
        .fb, .near, .miss, .late, .vctrl, .ring_hz, .phase_error_ps, .timing_error_ps
    );

    int  divide, lock_limit_us, dwell_cycles, phases;
    real absence_ns, return_ps, stop_at;
    bit  stopped;

    // reference: stops after the dwell once locked and comes back at the return phase
    initial begin
        real next_edge;
        ref_clk = 1'b0;
        stopped = 1'b0;
        next_edge = 1000.0;
        forever begin
            #(next_edge - $realtime);
            if (stopped) begin
                wait (!stopped);
                next_edge = $realtime;
                continue;
            end
            ref_clk = 1'b1;
            #(REF_PERIOD_PS / 2.0);
            ref_clk = 1'b0;
            next_edge += REF_PERIOD_PS;
        end
    end

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        bus_addr = address;
        bus_wdata = data;
        bus_wr = 1'b1;
        @(negedge ref_clk);
        bus_wr = 1'b0;
    endtask

    // the lock event, or the end of the run after lock_limit_us
    task automatic wait_locked(input string name);
        fork
            begin
                @(posedge locked);
                $display("event %s %0.3f", name, $realtime);
            end
            begin
                #(lock_limit_us * 1e6);
                $display("event timeout %0.3f", $realtime);
                $finish;
            end
        join_any
        disable fork;
    endtask

    initial begin
        real release_at;
        if (!$value$plusargs("divide=%d", divide)) divide = 16;
        if (!$value$plusargs("absence_ns=%f", absence_ns)) absence_ns = 0.0;
        if (!$value$plusargs("return_ps=%f", return_ps)) return_ps = 0.0;
        if (!$value$plusargs("limit_us=%d", lock_limit_us)) lock_limit_us = 60;
        if (!$value$plusargs("dwell=%d", dwell_cycles)) dwell_cycles = 64;
        if (!$value$plusargs("phases=%d", phases)) phases = 1;
        bus_wr = 1'b0;
        bus_addr = 3'd0;
        bus_wdata = 8'd0;
        rst_n = 1'b0;
        #(5.0 * REF_PERIOD_PS + 3000.0);
        rst_n = 1'b1;
        release_at = $realtime;
        $display("event release %0.3f", release_at);

        // the bus takes writes once the reset has passed its two synchroniser flops
        repeat (2) @(posedge ref_clk);
        if (divide != 16) write_register(3'd1, divide[7:0]);

        wait_locked("locked");
        repeat (dwell_cycles) @(posedge ref_clk);
        #(REF_PERIOD_PS / 2.0);
        $display("event settled %0.3f band %0d coarse %0d fine %0d vctrl %0.5f phase_error_ps %0.2f timing_error_ps %0.2f ring_hz %0.6e",
                 $realtime, band, coarse, fine, vctrl, phase_error_ps, timing_error_ps, ring_hz);
        if (absence_ns <= 0.0) $finish;

        // absences, each returning a further share of a period later, from lock each time
        for (int phase = 0; phase < phases; phase++) begin
            real back_at, shift_ps;
            shift_ps = return_ps + phase * REF_PERIOD_PS / phases;
            if (phase > 0) repeat (dwell_cycles) @(posedge ref_clk);
            @(posedge ref_clk);
            #(REF_PERIOD_PS / 4.0);
            stopped = 1'b1;
            stop_at = $realtime;
            $display("event stop %0.3f", stop_at);
            #(absence_ns * 1000.0 + REF_PERIOD_PS * 0.75 + shift_ps);
            back_at = $realtime;
            $display("event return %0.3f absence_ns %0.1f return_ps %0.1f vctrl %0.5f locked %0d",
                     back_at, absence_ns, shift_ps, vctrl, locked);
            stopped = 1'b0;
            wait_locked("relocked");
        end
        $finish;
    end

    // state trace
    always @(state) $display("event state %0d %0.3f", state, $realtime);
    always @(posedge miss) $display("event miss %0.3f", $realtime);

endmodule
