`timescale 1ps / 1fs

module tb_step;

    localparam real REF_PERIOD_PS = 16000.0;

    logic        ref_clk;
    logic [3:0]  band;
    logic [4:0]  n;
    logic        fb, near, miss, late;
    real         vctrl, ring_hz, phase_error_ps, timing_error_ps;
    int          band_code, divide, held, stepped;
    real         step_ps, first_ps;

    pll_model analog (
        .ref_clk, .band, .n, .coarse(4'd0), .fine(6'd0), .pump_en(1'b1), .pump_low(n <= 5'd14), .preset(1'b0),
        .inj_en(1'b0), .pd(1'b0), .fb, .near, .miss, .late, .vctrl, .ring_hz, .phase_error_ps,
        .timing_error_ps
    );

    initial begin
        if (!$value$plusargs("band=%d", band_code)) $fatal(1, "tb_step: no +band");
        if (!$value$plusargs("divide=%d", divide)) $fatal(1, "tb_step: no +divide");
        if (!$value$plusargs("step_ps=%f", step_ps)) $fatal(1, "tb_step: no +step_ps");
        if (!$value$plusargs("held=%d", held)) $fatal(1, "tb_step: no +held");
        if (!$value$plusargs("stepped=%d", stepped)) $fatal(1, "tb_step: no +stepped");
        if (!$value$plusargs("first_ps=%f", first_ps)) $fatal(1, "tb_step: no +first_ps");
        band = band_code[3:0];
        n = divide[4:0];
        ref_clk = 1'b0;
        for (int edge_index = 0; edge_index < held + stepped; edge_index++) begin
            #(first_ps + edge_index * REF_PERIOD_PS + (edge_index >= held ? step_ps : 0.0) - $realtime);
            ref_clk = 1'b1;
            #(REF_PERIOD_PS / 2.0);
            ref_clk = 1'b0;
        end
        #(REF_PERIOD_PS);
        $finish;
    end

    always @(posedge ref_clk) $display("ref %0.4f", $realtime);
    always @(posedge fb) $display("fb %0.4f", $realtime);

endmodule
