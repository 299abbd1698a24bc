`timescale 1ns / 1ps

module reset_tb;

    logic        ref_clk;
    logic        fb;
    logic        rst_n;
    logic        near;
    logic        miss;
    logic        late;
    logic        bus_wr;
    logic [2:0]  bus_addr;
    logic [7:0]  bus_wdata;
    logic [7:0]  rdata [2];
    logic [3:0]  band [2];
    logic [4:0]  n [2];
    logic [3:0]  coarse [2];
    logic [5:0]  fine [2];
    logic [2:0]  state [2];
    logic [7:0]  flags [2];

    // product reset and the simulation start in TRACK
    lowland_ctrl product (
        .ref_clk (ref_clk), .fb (fb), .rst_n (rst_n), .near (near), .miss (miss), .late (late),
        .bus_wr (bus_wr), .bus_addr (bus_addr), .bus_wdata (bus_wdata), .bus_rdata (rdata[0]),
        .band (band[0]), .n (n[0]), .coarse (coarse[0]), .fine (fine[0]),
        .pump_en (flags[0][0]), .preset (flags[0][1]), .inj_en (flags[0][2]), .pd (flags[0][3]),
        .locked (flags[0][4]), .ref_lost (flags[0][5]), .cal_fail (flags[0][6]), .pump_low (flags[0][7]),
        .state (state[0])
    );

    lowland_ctrl #(
        .START_TRACK (1'b1), .START_N (5'd12), .START_BAND (4'd11),
        .START_COARSE (4'd11), .START_FINE (6'd9), .START_STEPS (6'd27)
    ) tracking (
        .ref_clk (ref_clk), .fb (fb), .rst_n (rst_n), .near (near), .miss (miss), .late (late),
        .bus_wr (bus_wr), .bus_addr (bus_addr), .bus_wdata (bus_wdata), .bus_rdata (rdata[1]),
        .band (band[1]), .n (n[1]), .coarse (coarse[1]), .fine (fine[1]),
        .pump_en (flags[1][0]), .preset (flags[1][1]), .inj_en (flags[1][2]), .pd (flags[1][3]),
        .locked (flags[1][4]), .ref_lost (flags[1][5]), .cal_fail (flags[1][6]), .pump_low (flags[1][7]),
        .state (state[1])
    );

    int failures;
    int unknown_samples;
    int fb_edges;
    int band_cycle;

    // fb edges after the release
    always @(posedge fb)
        if (rst_n === 1'b1)
            fb_edges++;

    task automatic sample_outputs(input string when);
        for (int k = 0; k < 2; k++)
            // each output is tested on its own, because Icarus 13 finds some wide concatenations of
            // known vectors unknown
            if ($isunknown(rdata[k]) || $isunknown(band[k]) || $isunknown(n[k]) || $isunknown(coarse[k])
                    || $isunknown(fine[k]) || $isunknown(state[k]) || $isunknown(flags[k])) begin
                unknown_samples++;
                if (unknown_samples <= 5)
                    $display("  miss: unknown output on instance %0d %s at %0.1f ns", k, when, $realtime);
            end
    endtask

    logic clocks_on;

    initial begin
        ref_clk = 1'b0;
        wait (clocks_on);
        forever #8 ref_clk = ~ref_clk;
    end

    initial begin
        fb = 1'b0;
        wait (clocks_on);
        forever #7.3 fb = ~fb;
    end

    initial begin
        failures = 0;
        unknown_samples = 0;
        fb_edges = 0;
        band_cycle = -1;
        clocks_on = 1'b0;
        rst_n = 1'b0;
        near = 1'b0;
        miss = 1'b0;
        late = 1'b0;
        bus_wr = 1'b0;
        bus_addr = 3'd0;
        bus_wdata = 8'd0;

        // reset with no clock
        #5;
        for (int address = 0; address < 8; address++) begin
            bus_addr = 3'(address);
            #1 sample_outputs("in reset before any clock");
        end
        if (state[0] != 3'd0 || flags[0] != 8'b00000010)
            begin failures++; $display("  miss: product reset state %0d flags %b", state[0], flags[0]); end
        if (state[1] != 3'd4 || flags[1] != 8'b10010101 || coarse[1] != 4'd11 || fine[1] != 6'd9 || n[1] != 5'd12)
            begin failures++; $display("  miss: TRACK start state %0d flags %b", state[1], flags[1]); end

        // clocks in reset, then released
        clocks_on = 1'b1;
        repeat (8) @(negedge ref_clk) sample_outputs("in reset with clocks");
        #3 rst_n = 1'b1;
        for (int cycle = 0; cycle < 400; cycle++) begin
            @(negedge ref_clk);
            if (band_cycle < 0 && state[0] == 3'd1)
                band_cycle = cycle;
            bus_addr = 3'(cycle % 8);
            near = cycle > 200;
            late = cycle[2];
            #1 sample_outputs("after reset");
        end

        // the release passes two flops in each domain: BAND after 66 reference edges, 64 of them in RESET,
        // and the fb counter two edges behind fb
        $display("BAND after %0d reference edges, fb counter %0d after %0d fb edges",
                 band_cycle + 1, product.counter.edges, fb_edges);
        if (band_cycle + 1 != 66)
            begin failures++; $display("  miss: BAND after %0d reference edges, not 66", band_cycle + 1); end
        for (int k = 0; k < 2; k++)
            if ((k == 0 ? product.counter.edges : tracking.counter.edges) != 9'(fb_edges - 2))
                begin failures++; $display("  miss: fb counter of instance %0d not two edges behind fb", k); end

        if (unknown_samples != 0)
            failures++;
        $display("unknown_samples = %0d", unknown_samples);
        $display("checks_failed = %0d", failures);
        $finish;
    end

endmodule
